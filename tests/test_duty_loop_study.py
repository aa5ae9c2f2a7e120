# ----------------------------------------------------------------------
# test_duty_loop_study.py
# Duty loop study files against their generator
# ----------------------------------------------------------------------

import copy
import tomllib
from pathlib import Path

import pytest

from conftest import load_script

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "duty_loop" / "variants.py"


@pytest.fixture(scope="module")
def variants():
    return load_script(SCRIPT, "duty_loop_variants")


@pytest.fixture(scope="module")
def main_bench():
    return (ROOT / "benches" / "sky130" / "converter.sp").read_text()


def startup(variants, name):
    return next(each for each in variants.STARTUPS if each.name == name)


def variant(variants, name):
    return next(each for each in variants.VARIANTS if each.name == name)


# ----------------------------------------------------------------------
# Committed files
# ----------------------------------------------------------------------
def test_committed_files_are_what_the_script_writes(variants, capsys):
    assert variants.main(["--check"]) == 0, capsys.readouterr().err


def test_every_deck_and_cell_is_configured(variants):
    config = tomllib.loads((ROOT / "studies" / "duty_loop" / "sky130.toml").read_text())
    decks = {bench["deck"] for bench in config["bench"]}
    for path in (ROOT / "studies" / "duty_loop").glob("*.sp"):
        assert f"studies/duty_loop/{path.name}" in decks
    cells = {cell["name"] for cell in config["cell"]}
    assert {each.cell for each in variants.VARIANTS} <= cells


def test_changed_size_table_makes_the_netlists_stale(variants, sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["converter"]["duty_loop"]["trim_tail_l_um"] = 7.0
    for each in variants.VARIANTS:
        if each.drop_loop:
            continue
        assert variants.netlist(sky130, sizes, each) != variants.netlist(sky130, sky130_sizes, each)


# ----------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------
def test_inner_variant_has_no_duty_loop(variants, sky130, sky130_sizes):
    text = variants.netlist(sky130, sky130_sizes, variant(variants, "inner"))
    assert "Xtrim_p" not in text and "Xoffset_p" in text


def test_pump_variant_switches_out_against_half_the_supply(variants, sky130, sky130_sizes):
    text = variants.netlist(sky130, sky130_sizes, variant(variants, "half_pump"))
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["Xduty_in_p"][1:3] == ["duty_mirror", "out"]
    assert lines["Xduty_in_n"][1:3] == ["duty_int", "duty_half"]


def test_unknown_override_fails(variants, sky130_sizes):
    bad = variants.Variant("bad", "A key the size table lacks", {"nokey_um": 1.0})
    with pytest.raises(variants.StudyError, match="nokey_um"):
        variants.apply(sky130_sizes, bad)


# ----------------------------------------------------------------------
# Start-up decks
# ----------------------------------------------------------------------
@pytest.mark.parametrize("name, node", [("startup_low", "latch_q"), ("startup_high", "latch_qn")])
def test_latch_decks_ground_one_latch_output(variants, main_bench, name, node):
    text = variants.startup_deck(main_bench, startup(variants, name))
    assert f".ic v(xdut.{node})=0\n" in text
    assert "bcode code 0 v = 8\n" in text
    assert 'echo "startup_setup period_s=2.5e-09 ready_s=1e-09 warm_periods=' in text


def test_ramp_deck_ramps_every_supply_and_source(variants, main_bench):
    text = variants.startup_deck(main_bench, startup(variants, "ramp"))
    for line in ("vsupply vdd  0 pwl(0 0 {ramp} {vdd})", "vcore   vddc 0 pwl(0 0 {ramp} {vdd})",
                 "vload   vddl 0 pwl(0 0 {ramp} {vdd})", "ireference vddc ibias pwl(0 0 {ramp} 20u)"):
        assert line in text
    assert text.count("unit * min(1, time / ramp) *") == 4
    assert "ready_s=100e-09" in text


def test_warm_up_follows_the_main_bench(variants, main_bench):
    warm = next(line for line in main_bench.splitlines() if line.startswith(".param warm"))
    assert int(warm.split("=")[1]) == variants.WARM_PERIODS


@pytest.mark.parametrize("old", ["bcode code 0 v = min(15", "ireference vddc ibias 20u", ".tran 5p "])
def test_garbled_main_bench_fails(variants, main_bench, old):
    text = main_bench.replace(old, "garbled")
    with pytest.raises(variants.StudyError):
        variants.startup_deck(text, startup(variants, "ramp"))
