# ----------------------------------------------------------------------
# test_resistor_match.py
# Resistor pair values on own netlists and built cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from nagphasecells.checks import CheckError, resistor_match
from nagphasecells.kits import KIT_FOLDER, load_kit

CASES = Path(__file__).parent / "cases" / "resistor_match"
ROOT  = Path(__file__).resolve().parent.parent

MODEL    = "sky130_fd_pr__res_high_po_2p85"
WIDTH    = 2.85
LENGTH   = 7.51
SEGMENTS = ("a_0", "a_1", "b_0", "b_1")

SCHEMATIC_LIMIT = 0.01
PAIR_LIMIT      = 0.001

# Body of each kit's extracted case (width, length in nm) and its model
KITS   = ["sky130", "sg13g2"]
BODIES = {"sky130": (2850, 7510), "sg13g2": (2000, 5780)}
MODELS = {"sky130": MODEL, "sg13g2": "rppd"}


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


def draw_bodies(path, kit, sizes):
    """A resistor_pair GDS that holds just the kit's exact body mark, one box for each (width, length) in nm."""
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell("resistor_pair")
    index = layout.layer(*kit.layer("poly_resistor"))
    left = 0
    for width, length in sizes:
        cell.shapes(index).insert(db.Box(left, 0, left + width, length))
        left += width + 1000
    layout.write(str(path))
    return path


def extraction(tmp_path, kit_name, sizes=None, age_ns=0):
    """The kit's extracted case beside a GDS of its six bodies, the netlist age_ns older than the GDS."""
    gds = draw_bodies(tmp_path / "resistor_pair.gds", load_kit(kit_name), sizes or [BODIES[kit_name]] * 6)
    extracted = tmp_path / "resistor_pair.spice"
    shutil.copy(CASES / f"extracted_{kit_name}.spice", extracted)
    written = gds.stat().st_mtime_ns - age_ns
    os.utime(extracted, ns=(written, written))
    return extracted, gds


def kit_copy(folder, kit_name, pattern, replacement):
    """A copy of a kit table with the one match of a pattern replaced, loaded from folder."""
    text = (KIT_FOLDER / f"{kit_name}.toml").read_text()
    assert len(re.findall(pattern, text, flags=re.MULTILINE)) == 1, pattern
    folder.mkdir(exist_ok=True)
    (folder / f"{kit_name}.toml").write_text(re.sub(pattern, replacement, text, flags=re.MULTILINE))
    return load_kit(kit_name, folder=folder)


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


def test_command_reports(tmp_path, sky130, capsys):
    body = BODIES["sky130"]
    good_gds = draw_bodies(tmp_path / "good.gds", sky130, [body] * 5)
    bad_gds = draw_bodies(tmp_path / "bad.gds", sky130, [body] * 4 + [(body[0], 8000)])
    good, bad = tmp_path / "good.spice", tmp_path / "bad.spice"
    good.write_text(pair())
    bad.write_text(pair({"b_1": 8.0}))

    assert resistor_match.command("sky130", good, good, good_gds) == 0
    assert "a_0-a_1" in capsys.readouterr().out
    assert resistor_match.command("sky130", bad, good, bad_gds) == 1
    assert "check-resistors: b_0-b_1 is" in capsys.readouterr().err
    assert resistor_match.command("sky130", bad, good, good_gds) == 1
    assert "not extracted from the layout at hand" in capsys.readouterr().err
    assert resistor_match.command("nokit", good, good, good_gds) == 1
    assert "check-resistors: unknown kit 'nokit'" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Provenance of the extraction
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
def test_fresh_extraction_passes(tmp_path, kit_name):
    extracted, gds = extraction(tmp_path, kit_name)
    faults, figures = resistor_match.check_built(extracted, extracted, gds, load_kit(kit_name))
    assert faults == []
    assert sorted(figures["resistors"]) == ["a_0-a_1", "b_0-b_1"]


@pytest.mark.parametrize("kit_name, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_extraction_for_the_other_kit_fails(tmp_path, kit_name, other):
    own, gds = extraction(tmp_path, kit_name)
    foreign = tmp_path / "foreign.spice"
    shutil.copy(CASES / f"extracted_{other}.spice", foreign)
    kit = load_kit(kit_name)
    message = f"foreign.spice, line 3: {MODELS[other]} is no device of kit '{kit_name}', so the netlist is not"
    with pytest.raises(CheckError, match=message):
        resistor_match.check(foreign, own, kit)
    with pytest.raises(CheckError, match=message):
        resistor_match.check_built(foreign, own, gds, kit)


def test_instance_of_a_subcircuit_fails(sky130):
    extracted = pair(extra="Xhalf a_0 b_0 half")
    with pytest.raises(CheckError, match="half is no device of kit 'sky130'"):
        resistor_match.check(extracted, pair(), sky130)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("age_ns, passes", [(0, True), (1_000_000_000, False)],
                         ids=["as old as the GDS", "a second older"])
def test_extraction_older_than_the_gds_fails(tmp_path, kit_name, age_ns, passes):
    extracted, gds = extraction(tmp_path, kit_name, age_ns=age_ns)
    kit = load_kit(kit_name)
    if passes:
        assert resistor_match.check_built(extracted, extracted, gds, kit)[0] == []
    else:
        with pytest.raises(CheckError, match="resistor_pair.spice is older than .*resistor_pair.gds, "
                                             "so it was not extracted from the layout at hand"):
            resistor_match.check_built(extracted, extracted, gds, kit)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("change", ["one longer", "one narrower", "one fewer", "one more"])
def test_extraction_of_other_bodies_fails(tmp_path, kit_name, change):
    width, length = BODIES[kit_name]
    drawn = {"one longer":   [(width, length)] * 5 + [(width, length + 5)],
             "one narrower": [(width, length)] * 5 + [(width - 5, length)],
             "one fewer":    [(width, length)] * 5,
             "one more":     [(width, length)] * 7}[change]
    extracted, gds = extraction(tmp_path, kit_name, drawn)
    size = f"{width / 1000:.3f} x {length / 1000:.3f} um"
    with pytest.raises(CheckError, match=f"holds 6 bodies of {size} but .*resistor_pair.gds draws .*, "
                                         f"so it was not extracted from the layout at hand"):
        resistor_match.check_built(extracted, extracted, gds, load_kit(kit_name))


@pytest.mark.parametrize("kit_name", KITS)
def test_bodies_drawn_across_pass(tmp_path, kit_name):
    width, length = BODIES[kit_name]
    extracted, gds = extraction(tmp_path, kit_name, [(length, width)] * 3 + [(width, length)] * 3)
    assert resistor_match.check_built(extracted, extracted, gds, load_kit(kit_name))[0] == []


def test_body_of_no_rectangle_fails(tmp_path, sky130):
    extracted, gds = extraction(tmp_path, "sky130")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*sky130.layer("poly_resistor"))).insert(db.Box(0, 0, 3500, 500))
    layout.write(str(gds))
    os.utime(extracted)
    with pytest.raises(CheckError, match="resistor body at \\(0.000, 0.000; 3.500, 7.510\\) um is not a rectangle"):
        resistor_match.check_built(extracted, extracted, gds, sky130)


def test_missing_or_garbled_gds_fails(tmp_path, sky130):
    extracted, gds = extraction(tmp_path, "sky130")
    gds.write_text("resistor_pair\n")
    os.utime(extracted)
    with pytest.raises(CheckError, match="is not a GDS stream"):
        resistor_match.check_built(extracted, extracted, gds, sky130)
    gds.unlink()
    with pytest.raises(CheckError, match="no GDS at"):
        resistor_match.check_built(extracted, extracted, gds, sky130)
    with pytest.raises(CheckError, match="no netlist at"):
        resistor_match.check_built(tmp_path / "absent.spice", extracted, gds, sky130)


def test_kit_without_exact_body_mark_fails(tmp_path):
    kit = kit_copy(tmp_path / "kit", "sky130", r'^(body_marks\s*=\s*)\[\["poly_resistor", ""\]\]',
                   r'\1[["poly_resistor", "mark_width"]]')
    extracted, gds = extraction(tmp_path, "sky130")
    with pytest.raises(CheckError, match="no \\[resistor\\] body mark is drawn exactly over the body"):
        resistor_match.check_built(extracted, extracted, gds, kit)


# ----------------------------------------------------------------------
# Kit tables that cannot be trusted
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\[resistor\]$", "[resistor_spare]", "has no [resistor] table"),
    (r"^sheet_ohm\s*=[^\n]*\n", "", "[resistor] sheet_ohm needs value and cite"),
    (r'^(sheet_ohm\s*=\s*\{ value = )([\d.]+)', r'\1"\2"', "[resistor] sheet_ohm has no numeric value"),
    (r"^(heads\s*=\s*)\d+", r"\g<1>1.5", "[resistor] heads must be a whole number of at least 1"),
    (r'^(body_marks\s*=\s*\[)\["poly_resistor", ""\]', r'\1["poly_resistor"]', "[resistor] body_marks must be"),
], ids=["table missing", "sheet_ohm missing", "sheet_ohm text value", "heads fraction", "body mark of one item"])
def test_kit_of_wrong_shape_fails(tmp_path, monkeypatch, capsys, kit_name, pattern, replacement, message):
    kit = kit_copy(tmp_path / "kit", kit_name, pattern, replacement)
    extracted, gds = extraction(tmp_path, kit_name)
    with pytest.raises(CheckError, match=re.escape(message)):
        resistor_match.check(extracted, extracted, kit)
    with pytest.raises(CheckError, match=re.escape(message)):
        resistor_match.check_built(extracted, extracted, gds, kit)

    # The command loads its kit by name from kits/, so it is handed the copy instead.
    monkeypatch.setattr(resistor_match, "load_kit", lambda name: load_kit(name, folder=tmp_path / "kit"))
    assert resistor_match.command(kit_name, extracted, extracted, gds) == 1
    assert message in capsys.readouterr().err


def test_kit_devices_of_wrong_shape_fail(tmp_path):
    text = (KIT_FOLDER / "sky130.toml").read_text()
    garbled = re.sub(r"(?s)^devices\s*=.*?\]\]\n", "devices = [[0.35]]\n", text, flags=re.MULTILINE)
    assert garbled != text
    (tmp_path / "sky130.toml").write_text(garbled)
    extracted, _ = extraction(tmp_path, "sky130")
    with pytest.raises(CheckError, match="\\[resistor\\] devices"):
        resistor_match.check(extracted, extracted, load_kit("sky130", folder=tmp_path))


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------
def test_built_pairs(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH: the extracted resistor pair cannot be written")
    extracted = ROOT / "build" / "extracted" / "resistor_pair.spice"

    # Both kits write the same extracted file, so they run in turn.
    for kit_name, other in (("sky130", "sg13g2"), ("sg13g2", "sky130")):
        schematic = ROOT / "build" / kit_name / "netlist" / "resistor_pair.spice"
        gds = ROOT / "build" / kit_name / "gds" / "resistor_pair.gds"
        if not schematic.is_file() or not gds.is_file():
            pytest.fail(f"{schematic} or {gds} is missing: run 'make build' first")
        run = subprocess.run(["signoff", "extract", f"signoff/interpolator_{kit_name}.toml", "resistor_pair"],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            pytest.fail(f"signoff extract failed for {kit_name}: {run.stdout}{run.stderr}")

        kit = load_kit(kit_name)
        faults, figures = resistor_match.check_built(extracted, schematic, gds, kit)
        assert faults == [], kit_name
        assert sorted(figures["resistors"]) == ["a_0-a_1", "b_0-b_1"]
        assert resistor_match.command(kit_name) == 0

        # The same extraction against the other kit's build
        with pytest.raises(CheckError, match=f"is no device of kit '{other}'"):
            resistor_match.check_built(extracted, ROOT / "build" / other / "netlist" / "resistor_pair.spice",
                                       ROOT / "build" / other / "gds" / "resistor_pair.gds", load_kit(other))

        # A copy of the GDS written after the extraction
        later = tmp_path / f"{kit_name}.gds"
        shutil.copy(gds, later)
        written = extracted.stat().st_mtime_ns + 1_000_000_000
        os.utime(later, ns=(written, written))
        with pytest.raises(CheckError, match="is older than"):
            resistor_match.check_built(extracted, schematic, later, kit)
