# ----------------------------------------------------------------------
# test_converter.py
# Converter schematic, size table and testbench values
# ----------------------------------------------------------------------

import copy
import re
from pathlib import Path

import pytest

from nagphasecells.blocks import converter
from nagphasecells.kits import load_kit
from nagphasecells.sizes import SizeError, load_sizes

ROOT  = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sky130" / "converter.sp"
PERIOD_S = 2.5e-9


@pytest.fixture(scope="module")
def netlist(sky130, sky130_sizes):
    return converter.schematic(sky130, sky130_sizes)


def instances(text, cell):
    body = text.split(f".subckt {cell} ")[1].split(f".ends {cell}")[0]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


def bench_params():
    return {name: value.strip() for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*(.+)$", BENCH.read_text(), flags=re.MULTILINE)}


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def test_ports_and_no_multiplier(netlist):
    assert ".subckt converter vdd vss inp inn ibias out\n" in netlist
    assert not re.search(r"\bm\s*=", netlist, flags=re.IGNORECASE)


def test_only_the_kit_devices_and_own_subcircuits(netlist, sky130):
    models = {[word for word in line if "=" not in word][-1]
              for cell in ("converter", "converter_stage", "converter_inv", "converter_nand2", "converter_pulse")
              for line in instances(netlist, cell)}
    kit_devices = {sky130.device("nmos"), sky130.device("pmos"), sky130.device("capacitor"),
                   "sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__res_high_po_0p35"}
    own = {"converter_stage", "converter_inv", "converter_nand2", "converter_pulse"}
    assert models <= kit_devices | own
    assert not re.search(r"^[RCLVIEGFHB]", netlist, flags=re.MULTILINE)


def test_both_phases_use_the_same_stage_and_pulse(netlist):
    lines = {line[0]: line for line in instances(netlist, "converter")}
    assert lines["Xstage_set"][1:3] == ["couple_p", "couple_n"]
    assert lines["Xstage_reset"][1:3] == ["couple_n", "couple_p"]
    assert lines["Xstage_set"][-1] == lines["Xstage_reset"][-1] == "converter_stage"
    assert lines["Xpulse_set"][-1] == lines["Xpulse_reset"][-1] == "converter_pulse"


def test_gain_chain_follows_the_size_table(netlist, sky130_sizes):
    stages = sky130_sizes["converter"]["gain"]["stages"]
    lines = {line[0]: line for line in instances(netlist, "converter")}
    assert [name for name in lines if name.endswith("_tail") and name.startswith("Xgain")] == \
        [f"Xgain{index}_tail" for index in range(stages)]
    assert lines["XCcouple_p"][1] == f"gain{stages - 1}_p"


def test_pulse_chain_is_odd(netlist, sky130_sizes):
    inverters = sky130_sizes["converter"]["logic"]["pulse_inverters"]
    assert len(instances(netlist, "converter_pulse")) == inverters + 1
    sizes = copy.deepcopy(sky130_sizes)
    sizes["converter"]["logic"]["pulse_inverters"] = inverters + 1
    with pytest.raises(SizeError, match="must be odd"):
        converter.groups(sizes)


@pytest.mark.parametrize("group, key, value, message", [
    ("gain", "input_w_um", 0, "positive length"),
    ("gain", "stages", 0, "at least 1"),
    ("stage", "tail_w_um", "wide", "positive length"),
    ("logic", "buffer_n_um", [0.84], "equal, even length"),
    ("coupling", "resistor_w_um", 1.0, "no resistor model"),
], ids=["zero width", "no gain stage", "text width", "odd buffer", "resistor without model"])
def test_garbled_size_table_fails(sky130, sky130_sizes, group, key, value, message):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["converter"][group][key] = value
    with pytest.raises(SizeError, match=message):
        converter.schematic(sky130, sizes)


def test_missing_group_fails(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    del sizes["converter"]["replica"]
    with pytest.raises(SizeError, match=r"no \[converter.replica\]"):
        converter.schematic(sky130, sizes)


def test_coupling_holds_ten_periods(sky130, sky130_sizes):
    # A shorter coupling time constant bends the delay over the codes
    assert converter.coupling_time_constant_s(sky130, sky130_sizes) >= 10 * PERIOD_S


def test_coupling_time_constant_by_hand(sky130, sky130_sizes):
    coupling = sky130_sizes["converter"]["coupling"]
    ohm = 325.0 * (coupling["resistor_l_um"] + 0.247) / (0.35 - 0.001) + 345.8312 / (0.35 + 0.1548)
    farad = 2.0e-15 * coupling["cap_w_um"] * coupling["cap_l_um"]
    assert converter.coupling_time_constant_s(sky130, sky130_sizes) == pytest.approx(ohm * farad, rel=1e-6)


def test_converter_has_no_layout_yet(sky130, sky130_sizes):
    assert converter.layout_view(sky130, sky130_sizes, "converter") is None


# ----------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------
def test_bench_core_follows_the_size_table(sky130_sizes):
    params = bench_params()
    core = sky130_sizes["core"]
    assert float(params["core_cap"].rstrip("p")) == pytest.approx(core["integrating_cap_pf"])
    assert float(params["unit"].rstrip("u")) == pytest.approx(core["peak_current_ua"] / 16)
    assert "resistor_pair" in BENCH.read_text()


def test_bench_setup_line_matches_its_parameters():
    params = bench_params()
    line = re.search(r'echo "converter_setup ([^"]*)"', BENCH.read_text()).group(1)
    setup = dict(word.split("=") for word in line.split())
    period = float(params["period"].rstrip("n")) * 1e-9
    assert float(setup["period_s"]) == pytest.approx(period)

    # codes change an eighth of a period after the I edge, a quarter period before the start
    assert params["i_edge"] == "{start - period / 4}" and params["origin"] == "{i_edge + period / 8}"
    start = float(params["start"].rstrip("n")) * 1e-9
    assert float(setup["start_s"]) == pytest.approx(start - period / 4 + period / 8)
    for key, name in (("warm_periods", "warm"), ("hold_periods", "hold"), ("settle_periods", "settle")):
        assert int(setup[key]) == int(params[name])

    # the transient ends where code 15 ends
    stop = float(re.search(r"^\.tran\s+\S+\s+(\S+)n", BENCH.read_text(), flags=re.MULTILINE).group(1)) * 1e-9
    warm, hold = int(params["warm"]), int(params["hold"])
    assert stop == pytest.approx(float(setup["start_s"]) + (warm + 16 * hold) * float(setup["period_s"]))


def test_bench_states_a_slowest_time_constant_past_the_coupling(sky130, sky130_sizes):
    # The settling check bounds what is still to come by this time constant
    line = re.search(r'echo "converter_setup ([^"]*)"', BENCH.read_text()).group(1)
    slowest = float(dict(word.split("=") for word in line.split())["slowest_tau_periods"]) * PERIOD_S
    assert slowest >= 2 * converter.coupling_time_constant_s(sky130, sky130_sizes)


# ----------------------------------------------------------------------
# Offset loop
# ----------------------------------------------------------------------
def test_offset_loop_feeds_back_with_the_right_sense(netlist, sky130_sizes):
    # The filtered positive output must pull the first stage's positive output down
    last = sky130_sizes["converter"]["gain"]["stages"] - 1
    lines = {line[0]: line for line in instances(netlist, "converter")}
    assert lines["XRfilter_p"][1:3] == [f"gain{last}_p", "filter_p"]
    assert lines["XRfilter_n"][1:3] == [f"gain{last}_n", "filter_n"]
    assert lines["Xoffset_p"][1:3] == ["gain0_p", "filter_p"]
    assert lines["Xoffset_n"][1:3] == ["gain0_n", "filter_n"]
    assert lines["Xgain0_n"][1:3] == ["gain0_p", "inn"]


def test_offset_loop_is_left_out_without_its_table(sky130, sky130_sizes):
    # the duty loop needs the offset loop, so both go
    sizes = copy.deepcopy(sky130_sizes)
    del sizes["converter"]["offset"]
    del sizes["converter"]["duty_loop"]
    assert "filter_p" not in converter.schematic(sky130, sizes)


@pytest.mark.parametrize("key, value, message", [
    ("filter_cap_w_um", 0, "positive length"),
    ("input_l_um", None, "positive length"),
    ("filter_resistor_w_um", 1.0, "no resistor model"),
], ids=["zero cap", "missing length", "resistor without model"])
def test_garbled_offset_table_fails(sky130, sky130_sizes, key, value, message):
    sizes = copy.deepcopy(sky130_sizes)
    if value is None:
        del sizes["converter"]["offset"][key]
    else:
        sizes["converter"]["offset"][key] = value
    with pytest.raises(SizeError, match=message):
        converter.schematic(sky130, sizes)


def test_offset_table_that_is_no_table_fails(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["converter"]["offset"] = 3
    with pytest.raises(SizeError, match="must be a table"):
        converter.schematic(sky130, sizes)


# ----------------------------------------------------------------------
# Duty loop
# ----------------------------------------------------------------------
def test_duty_loop_feeds_back_with_the_right_sense(netlist, sky130_sizes):
    # More duty raises sense_p, so duty_p rises and the trim pair draws more
    # from filter_n: the offset loop then pulls the first stage's negative
    # output up and the duty down
    lines = {line[0]: line for line in instances(netlist, "converter")}
    assert lines["XRsense_p"][1:3] == ["out", "sense_p"]
    assert lines["Xduty_in_p"][1:3] == ["duty_n", "sense_p"]
    assert lines["Xduty_in_n"][1:3] == ["duty_p", "sense_n"]
    assert lines["Xtrim_p"][1:3] == ["filter_n", "duty_p"]
    assert lines["Xtrim_n"][1:3] == ["filter_p", "duty_n"]
    assert lines["XCduty"][1:3] == ["duty_p", "duty_zero"]
    assert lines["XRduty_zero"][1:3] == ["duty_zero", "duty_n"]


def test_duty_loop_senses_out_not_the_latch(netlist):
    # finding BB3: the latch's two outputs overlap, so neither is sensed
    loop = [line for line in instances(netlist, "converter") if line[0].startswith(("Xduty", "XRsense", "Xsense"))]
    assert loop and not any(node.startswith("latch_") for line in loop for node in line[1:5])


def test_duty_loop_hold_ties_the_amplifier_outputs_and_inputs(netlist):
    lines = {line[0]: line for line in instances(netlist, "converter")}
    assert lines["Xhold_n"][1:4] == ["duty_p", "idle", "duty_n"]
    assert lines["Xhold_p"][1:4] == ["duty_p", "active", "duty_n"]
    assert lines["Xbalance_n"][1:4] == ["sense_p", "idle", "sense_n"]
    assert lines["Xactive_set"][1:3] == ["active", "set_pulse"]
    assert lines["Xactive_reset"][1:3] == ["active", "reset_n"]


def test_duty_loop_is_left_out_without_its_table(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    del sizes["converter"]["duty_loop"]
    assert "duty_p" not in converter.schematic(sky130, sizes)


def test_duty_loop_needs_the_offset_loop(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    del sizes["converter"]["offset"]
    with pytest.raises(SizeError, match="needs the offset loop"):
        converter.schematic(sky130, sizes)


@pytest.mark.parametrize("key, value, message", [
    ("sense", "latch", "sense must be one of half, copy"),
    ("integrator", None, "integrator must be one of amplifier, pump"),
    ("load_cap_w_um", 0, "positive length"),
    ("trim_tail_l_um", None, "positive length"),
    ("resistor_w_um", 1.0, "no resistor model"),
], ids=["unknown sense", "missing integrator", "zero cap", "missing length", "resistor without model"])
def test_garbled_duty_loop_table_fails(sky130, sky130_sizes, key, value, message):
    sizes = copy.deepcopy(sky130_sizes)
    if value is None:
        del sizes["converter"]["duty_loop"][key]
    else:
        sizes["converter"]["duty_loop"][key] = value
    with pytest.raises(SizeError, match=message):
        converter.schematic(sky130, sizes)


def test_copy_sense_needs_its_inverter_widths(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["converter"]["duty_loop"]["sense"] = "copy"
    sizes["converter"]["duty_loop"].pop("copy_n_um", None)
    with pytest.raises(SizeError, match="copy_n_um"):
        converter.schematic(sky130, sizes)


def test_pump_needs_its_mirror_and_gate(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["converter"]["duty_loop"]["integrator"] = "pump"
    with pytest.raises(SizeError, match="mirror_w_um"):
        converter.schematic(sky130, sizes)
