# ----------------------------------------------------------------------
# test_rings.py
# Guard-ring continuity on drawn rings and built cells
# ----------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from nagphasecells.checks import CheckError, rings
from nagphasecells.kits import KIT_FOLDER, load_kit

CASES = Path(__file__).parent / "cases" / "rings"
ROOT  = Path(__file__).resolve().parent.parent

WIDTH     = 410
ENCLOSURE = 120
CUT       = 170
PITCH     = 340
IMPLANT   = 125
REACH     = 1000
CELL      = "guarded"

RING_LIST = """\
[check]
contact_reach_um = 1.0

[cells.guarded]
rings = ["substrate"]
"""


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
def add(shapes, key, box):
    shapes.setdefault(key, db.Region()).insert(box)


def cut_row(side, gap=None):
    """Cuts along a side, packed away from the gap (low, high) along the side when one is given."""
    vertical = side.height() > side.width()
    start, stop = (side.bottom, side.top) if vertical else (side.left, side.right)
    spans = [(start + ENCLOSURE, stop - ENCLOSURE, False)]
    if gap is not None:
        spans = [(start + ENCLOSURE, gap[0], True), (gap[1], stop - ENCLOSURE, False)]

    boxes = []
    for low, high, packed_high in spans:
        count = (high - low - CUT) // PITCH + 1
        shift = high - (low + (count - 1) * PITCH + CUT) if packed_high else 0
        for k in range(count):
            along = low + shift + k * PITCH
            if vertical:
                middle = side.center().x
                boxes.append(db.Box(middle - CUT // 2, along, middle + CUT // 2, along + CUT))
            else:
                middle = side.center().y
                boxes.append(db.Box(along, middle - CUT // 2, along + CUT, middle + CUT // 2))
    return boxes


def draw_ring(shapes, implant, inner, right_gap=None, metals=("local", "metal1"), cuts=("contact", "local_via")):
    left, bottom, right, top = inner
    sides = [
        db.Box(left - WIDTH, bottom - WIDTH, right + WIDTH, bottom),
        db.Box(left - WIDTH, top, right + WIDTH, top + WIDTH),
        db.Box(left - WIDTH, bottom, left, top),
        db.Box(right, bottom, right + WIDTH, top),
    ]
    for side in sides:
        add(shapes, "tap", side)
        add(shapes, implant, side.enlarged(IMPLANT, IMPLANT))
        for key in metals:
            add(shapes, key, side)
        gap = right_gap if side is sides[3] else None
        for key in cuts:
            for box in cut_row(side, gap):
                add(shapes, key, box)


def draw_gate(shapes, implant, x, y):
    diff = db.Box(x - 500, y - 250, x + 500, y + 250)
    add(shapes, "diff", diff)
    add(shapes, "poly", db.Box(x - 75, y - 600, x + 75, y + 600))
    add(shapes, implant, diff.enlarged(IMPLANT, IMPLANT))


def substrate_guarded(kit, **ring):
    """Two NMOS rows inside a substrate ring."""
    shapes = {}
    nmos = kit.mos_kind("nmos").implant
    draw_gate(shapes, nmos, 0, -1500)
    draw_gate(shapes, nmos, 0, 1500)
    draw_ring(shapes, kit.tap_kind("substrate").implant, (-3000, -3000, 3000, 3000), **ring)
    return shapes


def well_guarded(kit, wells):
    """PMOS gates, each in its own n-well, all inside a substrate ring; the first well has its well ring."""
    shapes = {}
    pmos = kit.mos_kind("pmos")
    well_tap = kit.tap_kind("well")
    draw_ring(shapes, kit.tap_kind("substrate").implant, (-8000, -4000, 8000, 4000))
    for x in (-4000, 4000)[:wells]:
        add(shapes, pmos.well, db.Box(x - 3500, -3500, x + 3500, 3500))
        draw_gate(shapes, pmos.implant, x, 0)
    draw_ring(shapes, well_tap.implant, (-6000, -2000, -2000, 2000))
    return shapes


def cell_of(kit, shapes, name=CELL):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell(name)
    for key, region in shapes.items():
        cell.shapes(layout.layer(*kit.layer(key))).insert(region)
    return layout, cell


def faults_of(kit, shapes, kinds=("substrate",), reach=REACH):
    layout, cell = cell_of(kit, shapes)
    return rings.check_cell(layout, cell, kit, list(kinds), reach)


def build_folder(tmp_path, kit, cells, ring_list=RING_LIST):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name, shapes in cells.items():
        layout, cell = cell_of(kit, shapes, name)
        layout.write(str(folder / f"{name}.gds"))
    list_path = tmp_path / "sky130.toml"
    list_path.write_text(ring_list)
    return folder, list_path


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------
def test_intact_ring_passes(sky130):
    assert faults_of(sky130, substrate_guarded(sky130)) == []


def test_removed_ring_fails(sky130):
    shapes = substrate_guarded(sky130)
    del shapes["tap"]
    assert faults_of(sky130, shapes) == [f"{CELL}: substrate ring: missing"]


def test_one_grid_step_gap_in_tap_fails(sky130):
    shapes = substrate_guarded(sky130)
    shapes["tap"] -= db.Region(db.Box(2990, 0, 3420, sky130.grid_nm))
    assert faults_of(sky130, shapes) == [
        f"{CELL}: substrate ring: not one closed loop around every device (2 of 2 devices outside, no hole)"]


def test_one_grid_step_gap_in_met1_fails(sky130):
    shapes = substrate_guarded(sky130)
    shapes["metal1"] -= db.Region(db.Box(2990, 0, 3420, sky130.grid_nm))
    assert faults_of(sky130, shapes) == [
        f"{CELL}: substrate ring: metal1 not one closed loop over the ring (2 of 2 devices outside, no hole)"]


def test_side_without_cuts_fails(sky130):
    shapes = substrate_guarded(sky130)
    side = db.Region(db.Box(3000, -3000, 3410, 3000))
    shapes["contact"] -= side
    shapes["local_via"] -= side
    faults = faults_of(sky130, shapes)
    assert len(faults) == 2
    assert faults[0].startswith(f"{CELL}: substrate ring: tap farther than 1.000 um from a contact in 1 place")
    assert faults[1].startswith(f"{CELL}: substrate ring: tap farther than 1.000 um from a local_via in 1 place")


@pytest.mark.parametrize("half_gap, passes", [(990, True), (995, False)])
def test_cut_gap_at_the_reach(sky130, half_gap, passes):
    # the farthest tap sits on the ring's edge, level with the middle of the gap
    farthest = math.hypot(ENCLOSURE, half_gap)
    assert (farthest < REACH) == passes
    shapes = substrate_guarded(sky130, right_gap=(-half_gap, half_gap))
    faults = faults_of(sky130, shapes)
    if passes:
        assert faults == []
    else:
        assert [fault.split(" in ")[0] for fault in faults] == [
            f"{CELL}: substrate ring: tap farther than 1.000 um from a contact",
            f"{CELL}: substrate ring: tap farther than 1.000 um from a local_via"]


def test_device_outside_ring_fails(sky130):
    shapes = substrate_guarded(sky130)
    draw_gate(shapes, sky130.mos_kind("nmos").implant, 5000, 0)
    assert faults_of(sky130, shapes) == [
        f"{CELL}: substrate ring: not one closed loop around every device (1 of 3 devices outside, "
        f"best hole at (-3.000, -3.000; 3.000, 3.000) um holds 2)"]


def join_rail(kit, shapes, y):
    rail = db.Box(-3000, y - 200, 3000, y + 200)
    add(shapes, "tap", rail)
    add(shapes, kit.tap_kind("substrate").implant, rail.enlarged(IMPLANT, IMPLANT))


def test_rail_joined_to_ring_splits_its_hole_and_fails(sky130):
    shapes = substrate_guarded(sky130)
    join_rail(sky130, shapes, 0)
    assert faults_of(sky130, shapes) == [
        f"{CELL}: substrate ring: not one closed loop around every device (1 of 2 devices outside, "
        f"best hole at (-3.000, -3.000; 3.000, -0.200) um holds 1)"]


@pytest.mark.parametrize("crowded", ["bottom", "top"])
def test_best_hole_is_the_fuller_in_either_order(sky130, crowded):
    # a rail splits the ring into two holes, one with two gates and one with one
    shapes = {}
    nmos = sky130.mos_kind("nmos").implant
    draw_ring(shapes, sky130.tap_kind("substrate").implant, (-3000, -3000, 3000, 3000))
    join_rail(sky130, shapes, 1200 if crowded == "bottom" else -1200)
    crowded_y, lone_y = (-1800, 2100) if crowded == "bottom" else (1800, -2100)
    for x in (-1500, 1500):
        draw_gate(shapes, nmos, x, crowded_y)
    draw_gate(shapes, nmos, 0, lone_y)
    hole = "(-3.000, -3.000; 3.000, 1.000)" if crowded == "bottom" else "(-3.000, -1.000; 3.000, 3.000)"
    assert faults_of(sky130, shapes) == [
        f"{CELL}: substrate ring: not one closed loop around every device (1 of 3 devices outside, "
        f"best hole at {hole} um holds 2)"]


def test_ring_around_nothing_fails(sky130):
    shapes = substrate_guarded(sky130)
    del shapes["diff"]
    assert faults_of(sky130, shapes) == [f"{CELL}: substrate ring: no device to enclose"]


def draw_resistor_body(shapes, kit, x, y):
    mark = kit.resistor().body_marks[0][0]
    add(shapes, "poly", db.Box(x - 175, y - 1500, x + 175, y + 1500))
    add(shapes, mark, db.Box(x - 175, y - 1000, x + 175, y + 1000))


def test_resistor_body_counts_as_a_device(sky130):
    shapes = substrate_guarded(sky130)
    for key in ("diff", "poly"):
        del shapes[key]
    draw_resistor_body(shapes, sky130, 0, 0)
    assert faults_of(sky130, shapes) == []

    draw_resistor_body(shapes, sky130, 5000, 0)
    assert faults_of(sky130, shapes) == [
        f"{CELL}: substrate ring: not one closed loop around every device (1 of 2 devices outside, "
        f"best hole at (-3.000, -3.000; 3.000, 3.000) um holds 1)"]


def test_well_ring_around_pmos_passes(sky130):
    assert faults_of(sky130, well_guarded(sky130, wells=1), kinds=("substrate", "well")) == []


def test_second_well_without_ring_fails(sky130):
    faults = faults_of(sky130, well_guarded(sky130, wells=2), kinds=("substrate", "well"))
    assert faults == [f"{CELL}: well ring: missing in the nwell at (0.500, -3.500; 7.500, 3.500) um"]


def test_listed_well_ring_without_well_fails(sky130):
    faults = faults_of(sky130, substrate_guarded(sky130), kinds=("substrate", "well"))
    assert faults == [f"{CELL}: well ring: the cell has no nwell"]


def test_chain_follows_the_kit_tap_metal(sky130, tmp_path):
    text = (KIT_FOLDER / "sky130.toml").read_text()
    li_kit = re.sub(r'^tap_metal\s*=.*$', 'tap_metal = "local"', text, flags=re.MULTILINE)
    assert li_kit != text
    (tmp_path / "sky130.toml").write_text(li_kit)
    kit = load_kit("sky130", folder=tmp_path)
    shapes = substrate_guarded(kit, metals=("local",), cuts=("contact",))
    assert faults_of(kit, shapes) == []
    assert faults_of(sky130, shapes) != []


# ----------------------------------------------------------------------
# List and built cells
# ----------------------------------------------------------------------
def test_clean_folder_passes(tmp_path, sky130):
    folder, list_path = build_folder(tmp_path, sky130, {CELL: substrate_guarded(sky130)})
    assert rings.check_kit("sky130", folder, list_path) == []


def test_cell_missing_from_list_fails(tmp_path, sky130):
    folder, list_path = build_folder(tmp_path, sky130, {CELL: substrate_guarded(sky130), "spare": {}})
    faults = rings.check_kit("sky130", folder, list_path)
    assert len(faults) == 1 and faults[0].startswith("spare: built in")


def test_listed_cell_without_gds_fails(tmp_path, sky130):
    folder, list_path = build_folder(tmp_path, sky130, {CELL: substrate_guarded(sky130)},
                                     RING_LIST + '\n[cells.absent]\nrings = ["substrate"]\n')
    faults = rings.check_kit("sky130", folder, list_path)
    assert len(faults) == 1 and faults[0].startswith("absent: listed in")


def test_missing_list_fails(tmp_path, sky130):
    folder, _ = build_folder(tmp_path, sky130, {CELL: substrate_guarded(sky130)})
    with pytest.raises(CheckError, match="no ring list"):
        rings.check_kit("sky130", folder, tmp_path / "absent.toml")


def test_garbled_list_fails(tmp_path, sky130):
    folder, _ = build_folder(tmp_path, sky130, {CELL: substrate_guarded(sky130)})
    with pytest.raises(CheckError, match="not valid TOML"):
        rings.check_kit("sky130", folder, CASES / "garbled.toml")


@pytest.mark.parametrize("text, message", [
    (RING_LIST.replace('"substrate"', '"deep"'), "unknown ring kind 'deep'"),
    (RING_LIST.replace("1.0", "0.0"), "positive number"),
    (RING_LIST.replace("1.0", '"1.0"'), "positive number"),
    (RING_LIST.replace("1.0", "0.0005"), "whole number of nm"),
    (RING_LIST.replace("rings", "ring"), "must hold just rings"),
    (RING_LIST.replace("[check]\ncontact_reach_um = 1.0\n", ""), "must hold just contact_reach_um"),
    ("[check]\ncontact_reach_um = 1.0\n", "lists no cell"),
], ids=["unknown kind", "zero reach", "text reach", "reach off the nm", "misnamed rings", "no check", "no cell"])
def test_list_of_wrong_shape_fails(tmp_path, sky130, text, message):
    path = tmp_path / "sky130.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        rings.load_ring_list(path, sky130)


@pytest.mark.parametrize("source, message", [
    (CASES / "garbled_gds.txt", "not a GDS stream"),
    (b"\x00\x06\x00\x02\x02\x58cut short", "cannot read"),
], ids=["text", "cut short"])
def test_garbled_gds_fails(tmp_path, sky130, source, message):
    folder, list_path = build_folder(tmp_path, sky130, {})
    target = folder / f"{CELL}.gds"
    if isinstance(source, Path):
        shutil.copy(source, target)
    else:
        target.write_bytes(source)
    with pytest.raises(CheckError, match=message):
        rings.check_kit("sky130", folder, list_path)


def test_gds_without_its_top_cell_fails(tmp_path, sky130):
    folder, list_path = build_folder(tmp_path, sky130, {"other": substrate_guarded(sky130)})
    (folder / "other.gds").rename(folder / f"{CELL}.gds")
    with pytest.raises(CheckError, match=f"no top cell {CELL}"):
        rings.check_kit("sky130", folder, list_path)


def test_unknown_kit_fails(tmp_path, sky130):
    folder, list_path = build_folder(tmp_path, sky130, {CELL: substrate_guarded(sky130)})
    with pytest.raises(CheckError, match="unknown kit 'nokit'"):
        rings.check_kit("nokit", folder, list_path)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def test_command_names_cell_and_ring(tmp_path, sky130, capsys):
    shapes = substrate_guarded(sky130)
    del shapes["tap"]
    folder, list_path = build_folder(tmp_path, sky130, {CELL: shapes})
    assert rings.command("sky130", folder, list_path) == 1
    assert capsys.readouterr().err == f"check-rings: {CELL}: substrate ring: missing\n"


def test_command_passes_clean_folder(tmp_path, sky130, capsys):
    folder, list_path = build_folder(tmp_path, sky130, {CELL: substrate_guarded(sky130)})
    assert rings.command("sky130", folder, list_path) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert captured.out.startswith("check-rings: sky130: 1 cell, 1 ring closed")


def test_command_fails_when_check_cannot_run(tmp_path, capsys):
    assert rings.command("sky130", tmp_path / "gds", tmp_path / "absent.toml") == 1
    assert "check-rings: no ring list" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_cells_have_their_rings(kit_name):
    folder = ROOT / "build" / kit_name / "gds"
    if not folder.is_dir():
        pytest.fail(f"{folder} is missing: run 'make build' first")
    assert rings.check_kit(kit_name, folder, ROOT / "rings" / f"{kit_name}.toml") == []


def built_resistor_pair(kit_name):
    path = ROOT / "build" / kit_name / "gds" / "resistor_pair.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run 'make build' first")
    return rings.read_cell(path, "resistor_pair")


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_resistor_pair_without_resistors_fails(kit_name):
    kit = load_kit(kit_name)
    layout, cell = built_resistor_pair(kit_name)
    assert rings.check_cell(layout, cell, kit, ["substrate"], REACH) == []

    for instance in list(cell.each_inst()):
        if layout.cell(instance.cell_index).name.startswith("resistor_"):
            instance.delete()
    assert rings.check_cell(layout, cell, kit, ["substrate"], REACH) == [
        "resistor_pair: substrate ring: no device to enclose"]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_resistor_pair_with_only_its_ring_fails(kit_name):
    kit = load_kit(kit_name)
    layout, cell = built_resistor_pair(kit_name)
    kept = {kit.layer(key) for key in ["tap", kit.tap_kind("substrate").implant]
            + [name for step in rings.contact_chain(kit) for name in step]}
    for instance in list(cell.each_inst()):
        instance.delete()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in kept:
            cell.shapes(index).clear()
    assert rings.check_cell(layout, cell, kit, ["substrate"], REACH) == [
        "resistor_pair: substrate ring: no device to enclose"]
