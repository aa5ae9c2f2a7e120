# ----------------------------------------------------------------------
# test_lu_b.py
# Substrate-tie reach on drawn areas and built cells
# ----------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from nagphasecells.checks import CheckError, lu_b
from nagphasecells.kits import KIT_FOLDER, load_kit

CASES = Path(__file__).parent / "cases" / "lu_b"
BUILD = Path(__file__).resolve().parent.parent / "build" / "sg13g2" / "gds"

TIE       = db.Box(0, 0, 1000, 1000)
IMPLANT   = 180
CUT       = 160
NEAR_CUT  = 1500
CELL      = "tied"


@pytest.fixture(scope="module")
def sg13g2():
    return load_kit("sg13g2")


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
def add(shapes, key, box):
    shapes.setdefault(key, db.Region()).insert(box)


def draw_tie(shapes, kit, box=TIE, cut=True):
    implant = kit.tap_kind("substrate").implant
    add(shapes, "tap", box)
    add(shapes, implant, box.enlarged(IMPLANT, IMPLANT))
    if cut:
        middle = box.center()
        add(shapes, "contact", db.Box(middle.x - CUT // 2, middle.y - CUT // 2, middle.x + CUT // 2, middle.y + CUT // 2))


def draw_n_plus(shapes, kit, box):
    assert kit.mos_kind("nmos").implant == ""
    add(shapes, "diff", box)


def tied(kit, *n_plus_boxes, **tie):
    shapes = {}
    draw_tie(shapes, kit, **tie)
    for box in n_plus_boxes:
        draw_n_plus(shapes, kit, box)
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
    return lu_b.check_cell(layout, cell, kit)


def measured(kit, shapes):
    layout, cell = cell_of(kit, shapes)
    return lu_b.measure(layout, cell, kit)


def corner_box(dx, dy):
    """An N+ box as wide as the tie, its top right corner (dx, dy) from the tie's top right corner."""
    return db.Box(TIE.left + dx, NEAR_CUT, TIE.right + dx, TIE.top + dy)


def build_folder(tmp_path, kit, cells):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name, shapes in cells.items():
        layout, cell = cell_of(kit, shapes, name)
        layout.write(str(folder / f"{name}.gds"))
    return folder


# ----------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------
@pytest.mark.parametrize("dx, dy, passes", [
    (12000, 16000, True),
    (12005, 16000, False),
    (11995, 16000, True),
    (0, 20000, True),
    (0, 20005, False),
    (0, 19995, True),
], ids=["corner at", "corner step out", "corner step in", "edge at", "edge step out", "edge step in"])
def test_farthest_point_at_the_reach(sg13g2, dx, dy, passes):
    farthest = math.hypot(dx, dy) * 0.001
    assert (farthest <= sg13g2.rule_um("ptap_reach")) == passes
    shapes = tied(sg13g2, corner_box(dx, dy))
    faults = faults_of(sg13g2, shapes)
    if passes:
        assert faults == []
    else:
        assert len(faults) == 1
        assert faults[0].startswith(f"{CELL}: N+ Activ at ")
        assert f"up to {farthest:.3f} um from a substrate tie, beyond 20.000 um" in faults[0]
        assert faults[0].endswith(f"({sg13g2.cite('ptap_reach')})")
    assert abs(measured(sg13g2, shapes) - farthest) < 0.001


def test_measure_matches_hand_calculation(sg13g2):
    dx, dy = 7000, 9005
    hand = math.sqrt(dx ** 2 + dy ** 2) * 0.001
    assert abs(measured(sg13g2, tied(sg13g2, corner_box(dx, dy))) - hand) < 0.001


def test_n_plus_inside_nwell_is_ignored(sg13g2):
    # far area alone
    far = db.Box(40000, 0, 45000, 5000)
    shapes = tied(sg13g2, corner_box(3000, 4000), far)
    assert len(faults_of(sg13g2, shapes)) == 1

    # far area in an NWell
    add(shapes, "nwell", far.enlarged(310, 310))
    assert faults_of(sg13g2, shapes) == []
    assert abs(measured(sg13g2, shapes) - 5.0) < 0.001


@pytest.mark.parametrize("tie", [None, "uncut", "in nwell"])
def test_n_plus_without_tie_fails(sg13g2, tie):
    shapes = {}
    draw_n_plus(shapes, sg13g2, corner_box(3000, 4000))
    if tie == "uncut":
        draw_tie(shapes, sg13g2, cut=False)
    if tie == "in nwell":
        draw_tie(shapes, sg13g2)
        add(shapes, "nwell", TIE.enlarged(240, 240))
    faults = faults_of(sg13g2, shapes)
    assert len(faults) == 1
    assert faults[0].startswith(f"{CELL}: no contacted substrate tie for 1 N+ Activ area, first at (3.000, 1.500; 4.000, 5.000) um")
    assert measured(sg13g2, shapes) == math.inf


@pytest.mark.parametrize("left, right", [(23000, 21000), (21000, 23000)])
def test_worse_of_two_areas_is_reported_first(sg13g2, left, right):
    shapes = tied(sg13g2,
                  db.Box(TIE.left - left, TIE.bottom, TIE.left - NEAR_CUT, TIE.top),
                  db.Box(TIE.right + NEAR_CUT, TIE.bottom, TIE.right + right, TIE.top))
    faults = faults_of(sg13g2, shapes)
    assert len(faults) == 2
    assert "up to 23.000 um" in faults[0]
    assert "up to 21.000 um" in faults[1]
    assert abs(measured(sg13g2, shapes) - 23.0) < 0.001


@pytest.mark.parametrize("left, first", [
    (db.Box(1000, 0, 2000, 1000), "(1.000, 0.000; 2.000, 1.000) um"),
    (db.Box(1000, 6000, 2000, 7000), "(1.000, 6.000; 2.000, 7.000) um"),
], ids=["left area lower", "left area higher"])
def test_no_tie_names_the_leftmost_area(sg13g2, left, first):
    shapes = {}
    draw_n_plus(shapes, sg13g2, db.Box(5000, 3000, 6000, 4000))
    draw_n_plus(shapes, sg13g2, left)
    faults = faults_of(sg13g2, shapes)
    assert len(faults) == 1
    assert faults[0].startswith(f"{CELL}: no contacted substrate tie for 2 N+ Activ areas, first at {first}")


# ----------------------------------------------------------------------
# Kit rule
# ----------------------------------------------------------------------
@pytest.mark.parametrize("line, message", [
    ("", "rule 'ptap_reach' is missing"),
    ('ptap_reach = { value = "20.0", cite = "LU.b" }', "rule 'ptap_reach' has no positive value"),
    ('ptap_reach = { value = 0, cite = "LU.b" }', "rule 'ptap_reach' has no positive value"),
    ('ptap_reach = { value = -20.0, cite = "LU.b" }', "rule 'ptap_reach' has no positive value"),
    ('ptap_reach = { value = 0.00001, cite = "LU.b" }', "rule 'ptap_reach' = 1e-05 um is not a whole number"),
    ('ptap_reach = { value = 20.0005, cite = "LU.b" }', "rule 'ptap_reach' = 20.0005 um is not a whole number"),
    ("ptap_reach = 20.0", "rule 'ptap_reach' needs both value and cite"),
    ("ptap_reach = { value = 20.0 }", "rule 'ptap_reach' needs both value and cite"),
    ("ptap_reach = { value = 20.0, cite = 7 }", "rule 'ptap_reach' has no cite"),
    ('ptap_reach = { value = 20.0, cite = " " }', "rule 'ptap_reach' has no cite"),
], ids=["missing", "text", "zero", "negative", "under a unit", "off the unit", "bare number", "no cite",
        "number cite", "blank cite"])
def test_garbled_reach_fails(tmp_path, line, message):
    text = (KIT_FOLDER / "sg13g2.toml").read_text()
    garbled = re.sub(r"^ptap_reach\s*=.*\n", f"{line}\n" if line else "", text, flags=re.MULTILINE)
    assert garbled != text
    (tmp_path / "sg13g2.toml").write_text(garbled)
    kit = load_kit("sg13g2", folder=tmp_path)
    layout, cell = cell_of(kit, tied(kit, corner_box(3000, 4000)))
    with pytest.raises(CheckError, match=message):
        lu_b.check_cell(layout, cell, kit)
    with pytest.raises(CheckError, match=message):
        lu_b.measure(layout, cell, kit)


# ----------------------------------------------------------------------
# Built folder
# ----------------------------------------------------------------------
def test_clean_folder_passes(tmp_path, sg13g2):
    folder = build_folder(tmp_path, sg13g2, {CELL: tied(sg13g2, corner_box(3000, 4000))})
    assert lu_b.check_kit("sg13g2", folder) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no build folder"):
        lu_b.check_kit("sg13g2", tmp_path / "gds")
    (tmp_path / "gds").mkdir()
    with pytest.raises(CheckError, match="no GDS in"):
        lu_b.check_kit("sg13g2", tmp_path / "gds")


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
        lu_b.check_kit("sg13g2", folder)


def test_unknown_kit_fails(tmp_path, sg13g2):
    folder = build_folder(tmp_path, sg13g2, {CELL: tied(sg13g2, corner_box(3000, 4000))})
    with pytest.raises(CheckError, match="unknown kit 'nokit'"):
        lu_b.check_kit("nokit", folder)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_command_names_the_cell(tmp_path, sg13g2, capsys):
    folder = build_folder(tmp_path, sg13g2, {CELL: tied(sg13g2, corner_box(12005, 16000))})
    assert lu_b.command("sg13g2", folder) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"check-lu-b: {CELL}: N+ Activ at ")
    assert error.count("\n") == 1


def test_command_passes_clean_folder(tmp_path, sg13g2, capsys):
    folder = build_folder(tmp_path, sg13g2, {CELL: tied(sg13g2, corner_box(3000, 4000))})
    assert lu_b.command("sg13g2", folder) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out == (f"check-lu-b: sg13g2: 1 cell, farthest N+ Activ 5.000 um from a substrate tie "
                            f"in {CELL}, reach 20.000 um\n")


@pytest.mark.parametrize("far_cell, near_cell", [("tied_a", "tied_b"), ("tied_b", "tied_a")],
                         ids=["farther first", "farther last"])
def test_command_names_the_farthest_cell(tmp_path, sg13g2, capsys, far_cell, near_cell):
    folder = build_folder(tmp_path, sg13g2, {far_cell: tied(sg13g2, corner_box(6000, 8000)),
                                             near_cell: tied(sg13g2, corner_box(3000, 4000))})
    assert lu_b.command("sg13g2", folder) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out == (f"check-lu-b: sg13g2: 2 cells, farthest N+ Activ 10.000 um from a substrate tie "
                            f"in {far_cell}, reach 20.000 um\n")


def test_command_fails_when_check_cannot_run(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    shutil.copy(CASES / "garbled_gds.txt", tmp_path / "gds" / f"{CELL}.gds")
    assert lu_b.command("sg13g2", tmp_path / "gds") == 1
    assert "check-lu-b: " in capsys.readouterr().err


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------
def test_built_cells_keep_n_plus_within_reach():
    if not BUILD.is_dir() or not any(BUILD.glob("*.gds")):
        pytest.fail(f"no built SG13G2 cells in {BUILD}: build the sg13g2 kit first")
    assert lu_b.check_kit("sg13g2", BUILD) == []


@pytest.mark.parametrize("key", ["nsd_block", "pwell_block", "digisub"])
def test_layer_that_moves_the_well_or_implant_cannot_be_judged(sg13g2, key):
    shapes = tied(sg13g2, corner_box(1000, 1000))
    add(shapes, key, db.Box(0, 0, 1000, 1000))
    layout, cell = cell_of(sg13g2, shapes)
    with pytest.raises(CheckError, match=f"draws {key}"):
        lu_b.check_cell(layout, cell, sg13g2)


@pytest.mark.parametrize("start", [0, -5])
def test_search_from_no_reach_fails(start):
    n_plus = db.Region(db.Box(0, 0, 1000, 1000))
    ties = db.Region(db.Box(5000, 0, 6000, 1000))
    with pytest.raises(CheckError, match="not at one or more"):
        lu_b.farthest(n_plus, ties, start)
    assert lu_b.farthest(n_plus, ties, 1) > 0
