# ----------------------------------------------------------------------
# test_phase_interpolator.py
# Phase interpolator schematic, size table and core study variants
# ----------------------------------------------------------------------

import copy
import re
import shutil
from pathlib import Path

import pytest

from nagphasecells import blocks
from nagphasecells.blocks import converter, cross_quad_pair, phase_interpolator, resistor_pair, weight_dac
from nagphasecells.sizes import SizeError
from nagphasecells.waveforms.sweep import read_sweep_setup

from conftest import load_script

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "core" / "variants.py"
CELL   = phase_interpolator.CELL
PAIR   = "cross_quad_nmos"
PORTS  = "vdd vss ip in qp qn code_3 code_2 code_1 code_0 ibias out".split()


# Schedule of the sweep bench
BENCH_START_NS  = 0.6875
BENCH_WARM      = 64
BENCH_PERIOD_NS = 2.5

DELETE = object()


@pytest.fixture(scope="module")
def netlist(sky130, sky130_sizes):
    return phase_interpolator.schematic(sky130, sky130_sizes)


@pytest.fixture(scope="module")
def variants():
    return load_script(SCRIPT, "core_study_variants")


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------
def elements(text):
    """Every element line, split into words."""
    return [line.split() for line in text.splitlines() if line.strip() and line.lstrip()[0] not in "*."]


def instances(text, cell):
    """The element lines of one subcircuit, by instance name."""
    body = text.split(f".subckt {cell} ")[1].split(f".ends {cell}\n")[0]
    return {words[0]: words for words in elements(body.split("\n", 1)[1])}


def subcircuit_ports(text):
    return {words[1]: words[2:] for words in (line.split() for line in text.splitlines())
            if words[:1] == [".subckt"]}


def model(words):
    return [word for word in words if "=" not in word][-1]


def nodes(words):
    return [word for word in words if "=" not in word][1:-1]


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def nm(value_um):
    """A printed size in um as whole nm; a fraction of a nm fails."""
    exact = float(value_um) * 1000
    assert abs(exact - round(exact)) < 1e-6, f"{value_um} um is not a whole number of nm"
    return round(exact)


def edited(sizes, path, value):
    """A copy of the size table with one dotted entry set, or deleted with DELETE."""
    changed = copy.deepcopy(sizes)
    *tables, key = path.split(".")
    table = changed
    for name in tables:
        table = table[name]
    if value is DELETE:
        del table[key]
    else:
        table[key] = value
    return changed


# ----------------------------------------------------------------------
# Ports and elements
# ----------------------------------------------------------------------
def test_ports_are_the_block_pins_in_order(netlist):
    assert subcircuit_ports(netlist)[CELL] == PORTS
    assert phase_interpolator.PORTS == PORTS


def test_no_instance_carries_a_multiplier(netlist):
    for words in elements(netlist):
        assert not {"m", "mult"} & parameters(words).keys(), words[0]
    assert not re.search(r"\b(m|mult)\s*=", netlist, flags=re.IGNORECASE)


def test_every_element_is_a_kit_device_or_an_own_cell(netlist, sky130):
    assert not re.search(r"^\s*[RCLVIEFGHB]", netlist, flags=re.IGNORECASE | re.MULTILINE)
    assert all(words[0][0] in "Xx" for words in elements(netlist))

    devices = {sky130.device(key) for key in ("nmos", "pmos", "capacitor")}
    own = {weight_dac.CELL, PAIR, resistor_pair.CELL, converter.CELL, f"{CELL}_inv", f"{CELL}_buffer"}
    assert {model(words) for words in elements(netlist)} <= devices | own
    assert set(subcircuit_ports(netlist)) == {CELL, f"{CELL}_inv", f"{CELL}_buffer"}


def test_each_own_cell_instance_fills_its_ports(netlist, sky130, sky130_sizes):
    ports = subcircuit_ports(netlist)
    for text in (weight_dac.schematic(sky130, sky130_sizes), cross_quad_pair.schematic(sky130, sky130_sizes, PAIR),
                 resistor_pair.schematic(sky130, sky130_sizes), converter.schematic(sky130, sky130_sizes)):
        ports.update(subcircuit_ports(text))
    ports[sky130.device("capacitor")] = ["top", "bottom"]
    for name in ("nmos", "pmos"):
        ports[sky130.device(name)] = ["drain", "gate", "source", "bulk"]
    for words in elements(netlist):
        assert len(nodes(words)) == len(ports[model(words)]), words[0]


def test_mos_sizes_on_the_grid_and_at_least_the_minimum_width(netlist, sky130):
    mos = [words for words in elements(netlist) if model(words) in (sky130.device("nmos"), sky130.device("pmos"))]
    assert mos
    for words in mos:
        width, length = nm(parameters(words)["w"]), nm(parameters(words)["l"])
        assert sky130.on_grid(width) and sky130.on_grid(length), words
        assert width >= nm(sky130.rule_um("transistor_width")), words


@pytest.mark.parametrize("path, value", [
    ("phase_interpolator.switches.inverter_n_um", 0.415),
    ("phase_interpolator.switches.unit_w_um", 1.001),
], ids=["just under the minimum width", "whole nm off the 5 nm grid"])
def test_width_the_kit_cannot_make_fails(sky130, sky130_sizes, path, value):
    with pytest.raises(SizeError):
        phase_interpolator.schematic(sky130, edited(sky130_sizes, path, value))


# ----------------------------------------------------------------------
# Code switches
# ----------------------------------------------------------------------
def dac_nets(lines):
    return dict(zip(weight_dac.PORTS, nodes(lines["Xdac"])))


@pytest.mark.parametrize("bit", range(phase_interpolator.BITS))
def test_switch_of_each_bit_is_binary_weighted_and_driven_by_its_code(netlist, sky130_sizes, bit):
    switches = sky130_sizes[CELL]["switches"]
    lines = instances(netlist, CELL)
    q, i = lines[f"Xswitch{bit}_q"], lines[f"Xswitch{bit}_i"]
    for words in (q, i):
        assert nm(parameters(words)["w"]) == nm(switches["unit_w_um"]) * 2 ** bit
        assert nm(parameters(words)["l"]) == nm(switches["length_um"])
    assert nodes(q)[:3] == ["tail_q", f"select{bit}", dac_nets(lines)[f"out_b{bit}"]]
    assert nodes(i)[:3] == ["tail_i", f"select_n{bit}", dac_nets(lines)[f"out_b{bit}"]]

    # Code inverters
    assert nodes(lines[f"Xselect_n{bit}"])[:2] == [f"code_{bit}", f"select_n{bit}"]
    assert nodes(lines[f"Xselect{bit}"])[:2] == [f"select_n{bit}", f"select{bit}"]
    assert model(lines[f"Xselect_n{bit}"]) == model(lines[f"Xselect{bit}"]) == f"{CELL}_inv"


def test_code_inverter_drives_its_output_from_its_input(netlist, sky130):
    ports = subcircuit_ports(netlist)[f"{CELL}_inv"]
    lines = instances(netlist, f"{CELL}_inv")
    assert ports[:2] == ["a", "y"]
    assert nodes(lines["Xn"]) == ["y", "a", "vss", "vss"] and model(lines["Xn"]) == sky130.device("nmos")
    assert nodes(lines["Xp"]) == ["y", "a", "vdd", "vdd"] and model(lines["Xp"]) == sky130.device("pmos")


def test_fixed_unit_passes_one_always_on_switch_to_the_i_tail(netlist, sky130_sizes):
    lines = instances(netlist, CELL)
    always_on = [name for name, words in lines.items() if name.startswith("Xswitch") and nodes(words)[1] == "vdd"]
    assert always_on == ["Xswitch_fixed"]
    fixed = lines["Xswitch_fixed"]
    assert nodes(fixed)[:3] == ["tail_i", "vdd", dac_nets(lines)["out_fix"]]
    assert nm(parameters(fixed)["w"]) == nm(sky130_sizes[CELL]["switches"]["unit_w_um"])


# ----------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, phase", [("Xpair_i", "i"), ("Xpair_q", "q")])
def test_both_pairs_pull_core_n_down_in_their_phase(netlist, sky130, sky130_sizes, name, phase):
    pair_ports = subcircuit_ports(cross_quad_pair.schematic(sky130, sky130_sizes, PAIR))[PAIR]
    words = instances(netlist, CELL)[name]
    assert model(words) == PAIR
    connected = dict(zip(pair_ports, nodes(words)))
    assert connected["drain_a"] == "core_n" and connected["drain_b"] == "core_p"
    assert connected["gate_a"] == f"drive_{phase}_p" and connected["source"] == f"tail_{phase}"


def plates(netlist):
    lines = instances(netlist, CELL)
    return {side: lines[f"XCcore_{side}"] for side in ("p", "n")}


def test_integrating_plates_follow_the_size_table(netlist, sky130, sky130_sizes):
    core = sky130_sizes["core"]
    for side, words in plates(netlist).items():
        assert nodes(words) == [f"core_{side}", "vss"] and model(words) == sky130.device("capacitor")
        assert nm(parameters(words)["w"]) == nm(core["cap_w_um"])
        assert nm(parameters(words)["l"]) == nm(core["cap_l_um"])


@pytest.mark.xfail(strict=True, reason="listed miss converter_bench_core_cap: the converter bench's core keeps "
                                       "integrating_cap_pf = 2.06 pF, under the chosen plates' 2.35 pF")
def test_integrating_plates_give_the_size_table_capacitance(netlist, sky130, sky130_sizes):
    for words in plates(netlist).values():
        farad = sky130.capacitance_f(float(parameters(words)["w"]), float(parameters(words)["l"]))
        assert farad == pytest.approx(sky130_sizes["core"]["integrating_cap_pf"] * 1e-12, rel=0.02, abs=0)


@pytest.mark.parametrize("width, found", [(0, []), (DELETE, []), (0.77, ["Xkeep_i", "Xkeep_q"])],
                         ids=["zero", "absent", "0.77 um"])
def test_keep_alive_devices_only_when_sized(sky130, sky130_sizes, width, found):
    text = phase_interpolator.schematic(sky130, edited(sky130_sizes, "core.keep_alive_w_um", width))
    lines = instances(text, CELL)
    assert [name for name in lines if name.startswith("Xkeep")] == found
    assert "Xkeep" not in text or found
    for name in found:
        words = lines[name]
        assert nodes(words)[:2] == [f"tail_{name[-1]}", dac_nets(lines)["ibias"]]
        assert nm(parameters(words)["w"]) == nm(width)
        assert nm(parameters(words)["l"]) == nm(sky130_sizes[weight_dac.CELL]["length_um"])


@pytest.mark.parametrize("width, found", [(0, []), (DELETE, []), (3.0, ["Xedge_p", "Xedge_n"])],
                         ids=["zero", "absent", "3 um"])
def test_edge_capacitors_only_when_sized(sky130, sky130_sizes, width, found):
    sizes = edited(sky130_sizes, "phase_interpolator.buffer.load_cap_w_um", width)
    sizes[CELL]["buffer"]["load_cap_l_um"] = 2.0
    text = phase_interpolator.schematic(sky130, sizes)
    lines = instances(text, f"{CELL}_buffer")
    assert [name for name in lines if name.startswith("Xedge")] == found
    assert "Xedge" not in text or found
    for name in found:
        words = lines[name]
        assert nodes(words) == ["vss", f"out{name[-1]}", "vss", "vss"]
        assert nm(parameters(words)["w"]) == nm(width)
        assert nm(parameters(words)["l"]) == 2000


# ----------------------------------------------------------------------
# Size table
# ----------------------------------------------------------------------
@pytest.mark.parametrize("path, value, message", [
    ("phase_interpolator.buffer", DELETE, r"no \[phase_interpolator\.buffer\] section"),
    ("phase_interpolator.buffer", 3, r"no \[phase_interpolator\.buffer\] section"),
    ("phase_interpolator", DELETE, r"no \[phase_interpolator\] section"),
    ("core", DELETE, r"no \[core\] section"),
    ("phase_interpolator.switches.length_um", -0.15, "switches.length_um must be a positive length"),
    ("phase_interpolator.bias.diode_w_um", "2.0", "bias.diode_w_um must be a positive length"),
    ("phase_interpolator.buffer.input_l_um", 0.1505, "input_l_um = 0.1505 um is not a whole number of nm"),
    ("phase_interpolator.buffer.tail_w_um", DELETE, "buffer.tail_w_um must be a positive length"),
    ("core.keep_alive_w_um", True, "core.keep_alive_w_um must be a positive length"),
    ("core.keep_alive_w_um", -0.001, "core.keep_alive_w_um must be a positive length"),
    ("core.cap_w_um", DELETE, "core.cap_w_um must be a positive length"),
    ("phase_interpolator.buffer.load_cap_l_um", DELETE, "buffer.load_cap_l_um must be a positive length"),
    ("weight_dac.length_um", DELETE, "weight_dac.length_um must be a positive length"),
], ids=["no buffer section", "buffer not a table", "no block section", "no core section", "negative length",
        "text width", "length off the nm grid", "missing width", "keep-alive of true", "keep-alive just under zero",
        "missing plate", "edge capacitor without length", "no unit length"])
def test_garbled_size_table_fails(sky130, sky130_sizes, path, value, message):
    with pytest.raises(SizeError, match=message):
        phase_interpolator.schematic(sky130, edited(sky130_sizes, path, value))


def test_time_constant_by_hand(sky130, sky130_sizes):
    # 2000 Ohm x 2 fF/um2 x 34.3 um x 34.3 um = 2000 Ohm x 2.35298 pF = 4.70596 ns
    sizes = edited(sky130_sizes, "core.load_ohm", 2000.0)
    sizes["core"].update(cap_w_um=34.3, cap_l_um=34.3)
    assert phase_interpolator.core_time_constant_s(sky130, sizes) == pytest.approx(4.70596e-9, rel=1e-6, abs=0)


def test_time_constant_is_the_load_on_the_drawn_plates(netlist, sky130, sky130_sizes):
    words = plates(netlist)["p"]
    farad = sky130.capacitance_f(float(parameters(words)["w"]), float(parameters(words)["l"]))
    assert phase_interpolator.core_time_constant_s(sky130, sky130_sizes) == \
        pytest.approx(sky130_sizes["core"]["load_ohm"] * farad, rel=1e-6, abs=0)


@pytest.mark.parametrize("value", [DELETE, "2k"], ids=["missing load", "text load"])
def test_garbled_load_fails_the_time_constant(sky130, sky130_sizes, value):
    with pytest.raises(SizeError, match="load_ohm"):
        phase_interpolator.core_time_constant_s(sky130, edited(sky130_sizes, "core.load_ohm", value))


# ----------------------------------------------------------------------
# Views of the build
# ----------------------------------------------------------------------
def test_build_lists_the_block_as_a_schematic(netlist, sky130, sky130_sizes):
    assert (CELL, phase_interpolator) in blocks.cells(sky130_sizes)
    assert phase_interpolator.layout_view(sky130, sky130_sizes, CELL) is None
    assert phase_interpolator.schematic_view(sky130, sky130_sizes, CELL) == netlist


# ----------------------------------------------------------------------
# Core study variants
# ----------------------------------------------------------------------
def test_override_replaces_an_existing_key_on_a_copy(variants, sky130_sizes):
    changed = variants.apply(sky130_sizes, {"core.cap_w_um": 41.0})
    assert changed["core"]["cap_w_um"] == 41.0
    assert sky130_sizes["core"]["cap_w_um"] == 34.3
    assert edited(changed, "core.cap_w_um", 34.3) == sky130_sizes


@pytest.mark.parametrize("key, message", [
    ("nosuch.cap_w_um", r"no \[nosuch\] for nosuch.cap_w_um"),
    ("phase_interpolator.nosuch.unit_w_um", r"no \[phase_interpolator\.nosuch\]"),
    ("core.cap_w_um.value", r"no \[core\.cap_w_um\]"),
], ids=["missing section", "missing group", "value taken for a section"])
def test_override_of_a_missing_section_fails(variants, sky130_sizes, key, message):
    with pytest.raises(variants.StudyError, match=message):
        variants.apply(sky130_sizes, {key: 1.0})


def test_override_of_a_misspelled_key_fails(variants, sky130_sizes):
    with pytest.raises(variants.StudyError):
        variants.apply(sky130_sizes, {"core.cap_w_mu": 41.0})


def variant(variants, name):
    return next(each for each in variants.VARIANTS if each.name == name)


def test_held_deck_holds_every_code_100_periods(variants, tmp_path):
    # 0.6875 ns + (64 + 16 x 100) x 2.5 ns = 4160.6875 ns
    deck = variants.own_deck(variant(variants, "coupling_2p_hold100"))
    lines = deck.splitlines()
    assert [line.split("=")[1].strip() for line in lines if line.startswith(".param hold ")] == ["100"]
    assert [line.split()[1:] for line in lines if line.startswith(".tran ")] == [["5p", "4160.6875n"]]
    assert "each code held 100 periods" in lines[1]

    echoed = [line for line in lines if line.startswith('echo "sweep_setup ')]
    assert len(echoed) == 1
    (tmp_path / "run.log").write_text(echoed[0][len('echo "'):].rstrip('"') + "\n")
    setup = read_sweep_setup(tmp_path / "run.log")
    assert setup.hold_periods == 100
    assert setup.warm_periods == BENCH_WARM
    assert setup.period_s == pytest.approx(BENCH_PERIOD_NS * 1e-9, rel=1e-12, abs=0)
    assert setup.start_s == pytest.approx(BENCH_START_NS * 1e-9, rel=1e-12, abs=0)
    assert setup.code_end(15) == pytest.approx(4160.6875e-9, abs=1e-15)


def test_held_deck_of_a_changed_bench_fails(variants, tmp_path, monkeypatch):
    bench = tmp_path / variants.MAIN_BENCH
    bench.parent.mkdir(parents=True)
    bench.write_text((ROOT / variants.MAIN_BENCH).read_text().replace(".param hold       = 40",
                                                                      ".param hold       = 41"))
    monkeypatch.setattr(variants, "ROOT", tmp_path)
    with pytest.raises(variants.StudyError, match=r"does not hold '\.param hold       = 40' exactly once"):
        variants.own_deck(variant(variants, "coupling_2p_hold100"))


@pytest.mark.parametrize("name, step", [("step_5p", "5p"), ("step_15p", "15p"), ("step_20p", "20p")])
def test_step_deck_keeps_the_bench_and_changes_its_step(variants, name, step):
    deck = variants.own_deck(variant(variants, name)).splitlines()
    bench = (ROOT / variants.MAIN_BENCH).read_text().splitlines()
    assert [line.split()[1:] for line in deck if line.startswith(".tran ")] == [[step, variants.BENCH_STOP]]
    assert f"the step held to {step}" in deck[1]
    changed = [line for line in deck if line not in bench and not line.startswith("* Written by")]
    expected = [f"* The step is held to {step[:-1]} ps, because the figures are differences of a few",
                f".tran {step} {variants.BENCH_STOP}"]
    assert changed == ([] if step == variants.BENCH_STEP else expected)


def test_step_deck_of_a_bench_with_another_step_fails(variants, tmp_path, monkeypatch):
    bench = tmp_path / variants.MAIN_BENCH
    bench.parent.mkdir(parents=True)
    text = (ROOT / variants.MAIN_BENCH).read_text()
    bench.write_text(text.replace(f".tran {variants.BENCH_STEP} ", ".tran 7p "))
    monkeypatch.setattr(variants, "ROOT", tmp_path)
    with pytest.raises(variants.StudyError, match=r"does not hold '\.tran "):
        variants.own_deck(variant(variants, "step_20p"))


def written_variants(variants, kit, sizes, folder, monkeypatch):
    """Every file that the script writes from the size table, written under folder, by path from the root."""
    bench = folder / variants.MAIN_BENCH
    bench.parent.mkdir(parents=True)
    shutil.copy(ROOT / variants.MAIN_BENCH, bench)
    monkeypatch.setattr(variants, "ROOT", folder)
    for each in variants.VARIANTS:
        variants.write_variant(kit, sizes, each)
    return {path.relative_to(folder): path.read_text() for path in (folder / variants.STUDY).rglob("*")
            if path.is_file()}


def stale(written):
    return [str(path) for path, text in sorted(written.items()) if (ROOT / path).read_text() != text]


def test_committed_variant_files_are_what_the_script_writes(variants, sky130, sky130_sizes, tmp_path, monkeypatch):
    written = written_variants(variants, sky130, sky130_sizes, tmp_path, monkeypatch)
    committed = {path.relative_to(ROOT) for path in (ROOT / variants.STUDY).rglob("*")
                 if path.is_file() and "__pycache__" not in path.parts}
    others = {variants.SCRIPT, variants.HEADROOM_BENCH, variants.STUDY / "collect.py",
              variants.STUDY / "results_sky130.md", variants.STUDY / "results_step_sky130.md"}
    assert committed - others == set(written)
    assert stale(written) == []


def test_changed_size_table_leaves_the_committed_netlists_stale(variants, sky130, sky130_sizes, tmp_path,
                                                               monkeypatch):
    # Only the cap_ variants set the plates themselves
    sizes = edited(sky130_sizes, "core.cap_w_um", 34.35)
    written = written_variants(variants, sky130, sizes, tmp_path, monkeypatch)
    assert stale(written) == [f"studies/core/{name}/phase_interpolator.spice" for name in sorted(
        each.name for each in variants.VARIANTS if not each.name.startswith("cap_"))]
