# ----------------------------------------------------------------------
# test_wide_metal.py
# Wide-metal spacing on drawn lines and built cells
# ----------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from nagphasecells.checks import CheckError, wide_metal
from nagphasecells.kits import KIT_FOLDER, load_kit

CASES = Path(__file__).parent / "cases" / "wide_metal"
BUILD = Path(__file__).resolve().parent.parent / "build" / "sg13g2" / "gds"

MARGIN = 2000
CELL   = "lines"

# The layout rules' figures, which the kit table must hold:
# layer, width, run and space in nm.
KINDS = {
    "M1.e":   ("metal1",    300,   1000,  220),
    "M1.f":   ("metal1",    10000, 10000, 600),
    "M2.e":   ("metal2",    390,   1000,  240),
    "TM2.bR": ("topmetal2", 5000,  50000, 5000),
}


@pytest.fixture(scope="module")
def sg13g2():
    return load_kit("sg13g2")


def rule_of(kit, name):
    rules = [rule for rule in wide_metal.wide_rules(kit) if rule.cite.endswith(f", {name}")]
    assert len(rules) == 1
    return rules[0]


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
def add(shapes, key, box):
    shapes.setdefault(key, db.Region()).insert(box)


def line_pair(layer, width, space, run, neighbour_width):
    """A line along x, and above it a neighbour facing it over the run."""
    shapes = {}
    add(shapes, layer, db.Box(0, 0, run + 2 * MARGIN, width))
    add(shapes, layer, db.Box(MARGIN, width + space, MARGIN + run, width + space + neighbour_width))
    return shapes


def cell_of(kit, shapes, name=CELL):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell(name)
    for key, region in shapes.items():
        cell.shapes(layout.layer(*kit.layer(key))).insert(region)
    return layout, cell


def faults_of(kit, shapes):
    layout, cell = cell_of(kit, shapes)
    return wide_metal.check_cell(layout, cell, kit)


def measured(kit, shapes):
    layout, cell = cell_of(kit, shapes)
    return wide_metal.measure(layout, cell, kit)


def build_folder(tmp_path, kit, cells):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name, shapes in cells.items():
        layout, cell = cell_of(kit, shapes, name)
        layout.write(str(folder / f"{name}.gds"))
    return folder


def violating():
    return line_pair("metal2", 500, 230, 2000, 200)


def clean():
    return line_pair("metal2", 500, 240, 2000, 200)


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------
def test_table_holds_the_layout_rules(sg13g2):
    for name, (layer, width, run, space) in KINDS.items():
        rule = rule_of(sg13g2, name)
        assert (rule.layer, rule.width, rule.run, rule.space) == (layer, width, run, space)
    layers = [rule.layer for rule in wide_metal.wide_rules(sg13g2)]
    for layer in ("metal1", "metal2", "metal3", "metal4", "metal5"):
        assert layers.count(layer) == 2
    assert layers.count("topmetal2") == 1


@pytest.mark.parametrize("old, new, message", [
    ("space_um = 0.22\n", 'space_um = "0.22"\n', r"entry 1 \(.*M1\.e\): space_um must be a positive number"),
    ("run_um   = 1.0\nspace_um = 0.22\n", "space_um = 0.22\n", r"entry 1 \(.*M1\.e\) must hold just layer"),
    ('layer    = "metal1"\nwidth_um = 0.3\n', 'layer    = "metal9"\nwidth_um = 0.3\n', "layer 'metal9' is missing"),
    ("width_um = 0.3\n", "width_um = 0.301\n", "not an even number of database units"),
    ("space_um = 0.22\n", "space_um = 0.2205\n", "not a whole number of database units"),
], ids=["text space", "no run", "unknown layer", "odd width", "space off the unit"])
def test_malformed_entry_fails_with_its_name(tmp_path, old, new, message):
    text = (KIT_FOLDER / "sg13g2.toml").read_text()
    assert old in text
    (tmp_path / "sg13g2.toml").write_text(text.replace(old, new, 1))
    kit = load_kit("sg13g2", folder=tmp_path)
    layout, cell = cell_of(kit, clean())
    with pytest.raises(CheckError, match=message):
        wide_metal.check_cell(layout, cell, kit)


def test_kit_without_the_table_fails(tmp_path):
    text = re.sub(r"\[\[wide_metal\]\]\n(?:\w+ *=.*\n)+", "", (KIT_FOLDER / "sg13g2.toml").read_text())
    assert "wide_metal" not in text
    (tmp_path / "sg13g2.toml").write_text(text)
    with pytest.raises(CheckError, match=r"has no \[\[wide_metal\]\] entries"):
        wide_metal.wide_rules(load_kit("sg13g2", folder=tmp_path))


# ----------------------------------------------------------------------
# Bounds of each rule kind
# ----------------------------------------------------------------------
# Each bound exactly passes; one grid step past all three fails.
@pytest.mark.parametrize("name", list(KINDS))
@pytest.mark.parametrize("width_step, space_step, run_step, passes", [
    (1, -1, 1, False),
    (1, 0, 1, True),
    (0, -1, 1, True),
    (1, -1, 0, True),
], ids=["past every bound", "space at", "width at", "run at"])
def test_rule_bounds(sg13g2, name, width_step, space_step, run_step, passes):
    rule = rule_of(sg13g2, name)
    grid = sg13g2.grid_nm
    space = rule.space + space_step * grid
    shapes = line_pair(rule.layer, rule.width + width_step * grid, space, rule.run + run_step * grid, rule.width)
    faults = faults_of(sg13g2, shapes)
    if passes:
        assert faults == []
    else:
        assert len(faults) == 1
        assert faults[0].startswith(f"{CELL}: {rule.layer} space {space * 0.001:.3f} um under {rule.space * 0.001:.3f} um")
        assert faults[0].endswith(f"({rule.cite})")
    nearest = measured(sg13g2, shapes)[rule.cite]
    if width_step and run_step:
        assert nearest == pytest.approx(space * 0.001, abs=1e-9)
    else:
        assert nearest is None


# ----------------------------------------------------------------------
# Measured spaces
# ----------------------------------------------------------------------
def test_measure_matches_hand_calculation(sg13g2):
    # A 0.2 um line, 0.5 um wide over 1.2 um only, its straight top
    # edge faced by a neighbour over 4 um: the run counts only along the
    # wide part.
    rule = rule_of(sg13g2, "M2.e")
    shapes = {}
    add(shapes, "metal2", db.Box(0, 0, 6000, 200))
    add(shapes, "metal2", db.Box(2000, -300, 3200, 200))
    neighbour = db.Box(1000, 430, 5000, 630)
    add(shapes, "metal2", neighbour)
    hand = (neighbour.bottom - 200) * 0.001

    assert measured(sg13g2, shapes)[rule.cite] == pytest.approx(hand, abs=1e-9)
    faults = faults_of(sg13g2, shapes)
    assert len(faults) == 1
    assert f"space {hand:.3f} um under 0.240 um" in faults[0]
    assert "over a run of 1.200 um at (2.000, 0.200; 3.200, 0.430) um" in faults[0]

    # wide part cut to the run bound
    shapes["metal2"] -= db.Region(db.Box(3000, -300, 3200, 0))
    assert measured(sg13g2, shapes)[rule.cite] is None
    assert faults_of(sg13g2, shapes) == []


@pytest.mark.parametrize("above, below", [(230, 215), (215, 230)])
def test_worse_of_two_is_reported_first(sg13g2, above, below):
    shapes = {}
    add(shapes, "metal2", db.Box(0, 0, 6000, 500))
    add(shapes, "metal2", db.Box(1000, 500 + above, 4000, 700 + above))
    add(shapes, "metal2", db.Box(1000, -200 - below, 4000, -below))
    faults = faults_of(sg13g2, shapes)
    assert len(faults) == 2
    assert "space 0.215 um" in faults[0]
    assert "space 0.230 um" in faults[1]
    assert measured(sg13g2, shapes)[rule_of(sg13g2, "M2.e").cite] == pytest.approx(0.215, abs=1e-9)


@pytest.mark.parametrize("metal1, metal2, worse", [(210, 235, "M1.e"), (215, 220, "M2.e")],
                         ids=["worse rule first", "worse rule last"])
def test_larger_shortfall_of_two_rules_is_reported_first(sg13g2, metal1, metal2, worse):
    shapes = {**line_pair("metal1", 500, metal1, 2000, 200), **line_pair("metal2", 500, metal2, 2000, 200)}
    faults = faults_of(sg13g2, shapes)
    assert len(faults) == 2
    assert faults[0].endswith(f"({rule_of(sg13g2, worse).cite})")
    assert faults[1].endswith(f"({rule_of(sg13g2, 'M2.e' if worse == 'M1.e' else 'M1.e').cite})")


def test_two_wide_lines_are_one_violation(sg13g2):
    # The kit's deck finds no fault here when KLayout 0.30 runs it.
    shapes = line_pair("metal1", 400, 200, 3000, 400)
    faults = faults_of(sg13g2, shapes)
    assert len(faults) == 1
    assert faults[0].endswith(f"({rule_of(sg13g2, 'M1.e').cite})")


def test_notch_within_one_shape_is_not_a_space(sg13g2):
    # wide arm and narrow arm of one U
    shapes = {}
    add(shapes, "metal1", db.Box(0, 0, 400, 5000))
    add(shapes, "metal1", db.Box(0, 0, 1000, 400))
    add(shapes, "metal1", db.Box(600, 0, 800, 5000))
    assert faults_of(sg13g2, shapes) == []

    # the same arms apart
    shapes["metal1"] -= db.Region(db.Box(400, 0, 1000, 400))
    assert len(faults_of(sg13g2, shapes)) == 1


# ----------------------------------------------------------------------
# Built folder
# ----------------------------------------------------------------------
def test_clean_folder_passes(tmp_path, sg13g2):
    folder = build_folder(tmp_path, sg13g2, {CELL: clean()})
    assert wide_metal.check_kit("sg13g2", folder) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no build folder"):
        wide_metal.check_kit("sg13g2", tmp_path / "gds")
    (tmp_path / "gds").mkdir()
    with pytest.raises(CheckError, match="no GDS in"):
        wide_metal.check_kit("sg13g2", tmp_path / "gds")


@pytest.mark.parametrize("source, message", [
    (CASES / "garbled_gds.txt", "not a GDS stream"),
    (b"\x00\x06\x00\x02\x02\x58cut short", "cannot read"),
], ids=["text", "cut short"])
def test_garbled_gds_fails(tmp_path, sg13g2, source, message):
    folder = build_folder(tmp_path, sg13g2, {})
    target = folder / f"{CELL}.gds"
    if isinstance(source, Path):
        shutil.copy(source, target)
    else:
        target.write_bytes(source)
    with pytest.raises(CheckError, match=message):
        wide_metal.check_kit("sg13g2", folder)


def test_unknown_kit_fails(tmp_path, sg13g2):
    folder = build_folder(tmp_path, sg13g2, {CELL: clean()})
    with pytest.raises(CheckError, match="unknown kit 'nokit'"):
        wide_metal.check_kit("nokit", folder)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_command_names_the_cell(tmp_path, sg13g2, capsys):
    folder = build_folder(tmp_path, sg13g2, {CELL: violating()})
    assert wide_metal.command("sg13g2", folder) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"check-wide-metal: {CELL}: metal2 space 0.230 um under 0.240 um")
    assert error.count("\n") == 1


def test_command_passes_clean_folder(tmp_path, sg13g2, capsys):
    folder = build_folder(tmp_path, sg13g2, {CELL: clean()})
    assert wide_metal.command("sg13g2", folder) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out == (f"check-wide-metal: sg13g2: 1 cell, 11 rules, closest metal2 space 0.240 um "
                            f"against 0.240 um in {CELL} ({rule_of(sg13g2, 'M2.e').cite})\n")


# The closest space is the one with the least margin over its rule. In
# the last case metal1 has the smaller space but the larger margin.
@pytest.mark.parametrize("cells, closest", [
    ({"lines_a": {"metal2": 245}, "lines_b": {"metal2": 260}}, ("lines_a", "M2.e", 245)),
    ({"lines_a": {"metal2": 260}, "lines_b": {"metal2": 245}}, ("lines_b", "M2.e", 245)),
    ({CELL: {"metal1": 225, "metal2": 250}}, (CELL, "M1.e", 225)),
    ({CELL: {"metal1": 235, "metal2": 245}}, (CELL, "M2.e", 245)),
], ids=["worse cell first", "worse cell last", "worse rule first", "worse rule last"])
def test_command_names_the_closest_cell_and_rule(tmp_path, sg13g2, capsys, cells, closest):
    drawn = {}
    for name, spaces in cells.items():
        drawn[name] = {}
        for layer, space in spaces.items():
            drawn[name].update(line_pair(layer, 500, space, 2000, 200))
    folder = build_folder(tmp_path, sg13g2, drawn)
    assert wide_metal.command("sg13g2", folder) == 0
    captured = capsys.readouterr()
    assert captured.err == ""

    cell_name, rule_name, space = closest
    rule = rule_of(sg13g2, rule_name)
    assert captured.out == (f"check-wide-metal: sg13g2: {wide_metal.plural(len(cells), 'cell')}, 11 rules, "
                            f"closest {rule.layer} space {space * 0.001:.3f} um against {rule.space * 0.001:.3f} um "
                            f"in {cell_name} ({rule.cite})\n")


def test_command_fails_when_check_cannot_run(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    shutil.copy(CASES / "garbled_gds.txt", tmp_path / "gds" / f"{CELL}.gds")
    assert wide_metal.command("sg13g2", tmp_path / "gds") == 1
    assert "check-wide-metal: " in capsys.readouterr().err


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------
def test_built_cells_keep_wide_metal_spaces():
    if not BUILD.is_dir() or not any(BUILD.glob("*.gds")):
        pytest.fail(f"no built SG13G2 cells in {BUILD}: build the sg13g2 kit first")
    assert wide_metal.check_kit("sg13g2", BUILD) == []


def test_inductor_mark_cannot_be_judged(sg13g2):
    shapes = clean()
    add(shapes, "inductor", db.Box(0, 0, 1000, 1000))
    layout, cell = cell_of(sg13g2, shapes)
    with pytest.raises(CheckError, match="draws inductor"):
        wide_metal.check_cell(layout, cell, sg13g2)
