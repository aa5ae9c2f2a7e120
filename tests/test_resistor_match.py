# ----------------------------------------------------------------------
# test_resistor_match.py
# Resistor pair values on own netlists and built cells
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from nagphasecells.checks import CheckError, resistor_match
from nagphasecells.kits import load_kit

CASES = Path(__file__).parent / "cases" / "resistor_match"
ROOT  = Path(__file__).resolve().parent.parent

MODEL    = "sky130_fd_pr__res_high_po_2p85"
WIDTH    = 2.85
LENGTH   = 7.51
SEGMENTS = ("a_0", "a_1", "b_0", "b_1")

SCHEMATIC_LIMIT = 0.01
PAIR_LIMIT      = 0.001


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------
def pair(lengths=None, extra=""):
    """A SKY130 resistor pair of two segments a side; a length of None leaves that segment out."""
    lengths = {port: LENGTH for port in SEGMENTS} | (lengths or {})
    lines = ["* resistor_pair", ".subckt resistor_pair a_0 a_1 b_0 b_1 vss",
             f"Xdummy vss vss vss {MODEL} l={LENGTH}"]
    for port in SEGMENTS:
        if lengths[port] is not None:
            lines.append(f"X{port} {port[0]}_mid {port} vss {MODEL} l={lengths[port]!r}")
    lines += [extra, "Cw0 a_0 b_0 1.2e-15", ".ends resistor_pair", ""]
    return "\n".join(lines)


def length_for(kit, ohm):
    """The segment length of a value, the kit's formula turned round."""
    resistor = kit.resistor()
    body = ohm - resistor.head_ohm_um / (WIDTH + resistor.head_width_offset_um)
    return body * (WIDTH + resistor.width_offset_um) / resistor.sheet_ohm - resistor.length_offset_um


def fails(extracted, schematic, kit):
    try:
        faults, _ = resistor_match.check(extracted, schematic, kit)
    except CheckError:
        return True
    return bool(faults)


# ----------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------
def test_segment_matches_hand_calculation(sky130):
    hand = 325.0 * (7.51 + 0.247) / (2.85 - 0.001) + 345.8312 / (2.85 + 0.1548)
    assert round(hand, 2) == 999.97

    text = f".subckt one a b vss\nX0 a b vss {MODEL} l=7.51\n.ends one\n"
    ports, segments = resistor_match.parse(text, sky130)
    assert ports == ("a", "b", "vss")
    assert abs(segments[0].ohm / hand - 1) <= 1e-4


@pytest.mark.parametrize("share, passes", [(1.001, False), (1.0, True), (0.999, True),
                                           (-0.999, True), (-1.001, False)])
def test_limit_against_schematic(sky130, share, passes):
    segment = sky130.resistor().ohm(WIDTH, LENGTH)
    length = length_for(sky130, segment * (1 + share * SCHEMATIC_LIMIT))
    extracted = pair({port: length for port in SEGMENTS})
    assert fails(extracted, pair(), sky130) != passes


def test_limit_itself_passes():
    assert resistor_match.within(SCHEMATIC_LIMIT * (1 + 1e-12), SCHEMATIC_LIMIT)
    assert resistor_match.within(-SCHEMATIC_LIMIT, SCHEMATIC_LIMIT)
    assert not resistor_match.within(SCHEMATIC_LIMIT * (1 + 1e-6), SCHEMATIC_LIMIT)


@pytest.mark.parametrize("share, passes", [(1.001, False), (1.0, True), (0.999, True)])
def test_limit_between_the_two(sky130, share, passes):
    segment = sky130.resistor().ohm(WIDTH, LENGTH)
    length = length_for(sky130, 2 * segment * (1 + share * PAIR_LIMIT) - segment)
    assert fails(pair({"b_1": length}), pair(), sky130) != passes


def test_either_side_higher(sky130):
    segment = sky130.resistor().ohm(WIDTH, LENGTH)
    longer = length_for(sky130, segment * 1.01)
    found = {}
    for side, other in (("a", "b"), ("b", "a")):
        faults, figures = resistor_match.check(pair({f"{side}_1": longer}), pair(), sky130)
        assert figures["pair"]["higher"] == f"{side}_0-{side}_1"
        assert figures["schematic"]["worst"] == f"{side}_0-{side}_1"
        assert faults == [f"{side}_0-{side}_1 is 0.500% above {other}_0-{other}_1 (limit 0.1%)"]
        found[side] = figures

    assert found["a"]["pair"]["difference"] == pytest.approx(found["b"]["pair"]["difference"], rel=1e-12)
    assert found["a"]["pair"]["difference"] == pytest.approx(0.005, rel=1e-9)
    assert found["a"]["schematic"]["difference"] == pytest.approx(0.005, rel=1e-9)


# ----------------------------------------------------------------------
# Faulty chains and inputs
# ----------------------------------------------------------------------
@pytest.mark.parametrize("extracted, message", [
    (pair(extra=f"Xthird a_mid vss vss {MODEL} l={LENGTH}"), "a_mid joins 3 segments"),
    (pair({"b_1": None}),                                    "ends on b_mid, which is no port"),
])
def test_broken_chain(sky130, extracted, message):
    with pytest.raises(CheckError, match=message):
        resistor_match.check(extracted, pair(), sky130)


def test_resistor_on_one_side(sky130):
    one_side = pair({"b_0": None, "b_1": None})
    faults, _ = resistor_match.check(one_side, pair(), sky130)
    assert faults == ["b_0-b_1: in the schematic but not in the layout", "the cell holds 1 resistor, not a pair"]
    faults, _ = resistor_match.check(pair(), one_side, sky130)
    assert faults == ["b_0-b_1: in the layout but not in the schematic"]


def test_garbled_netlist(sky130):
    with pytest.raises(CheckError, match="line 4"):
        resistor_match.check(CASES / "garbled.spice", pair(), sky130)


def test_missing_netlist(sky130, tmp_path):
    with pytest.raises(CheckError, match="no netlist"):
        resistor_match.check(tmp_path / "resistor_pair.spice", pair(), sky130)


@pytest.mark.parametrize("kit_name, line, message", [
    ("sg13g2",  "X0 a b vss rppd l=5.78u",                  "no w"),
    ("sky130", f"X0 a b vss {MODEL} l=7.51 w=1.41",         "2.85 um wide"),
    ("sky130", f"X0 a b vss {MODEL} l=0",                   "positive"),
    ("sg13g2",  "X0 a b vss rppd l=5.78u w=-2u",            "positive"),
    ("sg13g2",  "X0 a b vss rppd l=5.78m w=2u",             "not a length"),
    ("sky130",  "R0 a b 100",                               "floating-net tie"),
])
def test_bad_segment(kit_name, line, message):
    with pytest.raises(CheckError, match=message):
        resistor_match.parse(f".subckt one a b vss\n{line}\n.ends one\n", load_kit(kit_name))


def test_other_devices_passed_over():
    text = "\n".join(["* mixed cell", ".subckt mixed a b vss",
                      "X0 a m vss rppd l=5.78e0u",
                      "+ w=2E0",
                      "X1 m b vss rppd w=2u l=0.578e1 b=0",
                      "X2 a b vss vss sg13_lv_nmos w=1u l=0.13u",
                      "M3 a b vss vss nmos w=1u l=0.13u",
                      "Cw0 a vss 1e-15",
                      "Rfloat0 net_0_0 0 1e15",
                      ".ends mixed", ".end", ""])
    kit = load_kit("sg13g2")
    values = resistor_match.chains(*resistor_match.parse(text, kit))
    assert values == pytest.approx({"a-b": 2 * kit.resistor().ohm(2.0, 5.78)}, rel=1e-12)


def test_command_reports(tmp_path, capsys):
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text(pair())
    bad.write_text(pair({"b_1": 8.0}))

    assert resistor_match.command("sky130", good, good) == 0
    assert "a_0-a_1" in capsys.readouterr().out
    assert resistor_match.command("sky130", bad, good) == 1
    assert "check-resistors: b_0-b_1 is" in capsys.readouterr().err
    assert resistor_match.command("nokit", good, good) == 1
    assert "check-resistors: unknown kit 'nokit'" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------
def test_built_pairs():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH: the extracted resistor pair cannot be written")
    extracted = ROOT / "build" / "extracted" / "resistor_pair.spice"

    # Both kits write the same extracted file, so they run in turn.
    for kit_name in ("sky130", "sg13g2"):
        schematic = ROOT / "build" / kit_name / "netlist" / "resistor_pair.spice"
        if not schematic.is_file():
            pytest.fail(f"{schematic} is missing: run 'make build' first")
        run = subprocess.run(["signoff", "extract", f"signoff/interpolator_{kit_name}.toml", "resistor_pair"],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            pytest.fail(f"signoff extract failed for {kit_name}: {run.stdout}{run.stderr}")

        faults, figures = resistor_match.check(extracted, schematic, load_kit(kit_name))
        assert faults == [], kit_name
        assert sorted(figures["resistors"]) == ["a_0-a_1", "b_0-b_1"]
