# ----------------------------------------------------------------------
# test_wiring.py
# Group membership of each array instance against its drawn wiring
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from nagphasecells.blocks import weight_dac
from nagphasecells.checks import CheckError, wiring
from nagphasecells.kits import KIT_FOLDER, KitError, load_kit
from nagphasecells.layout.mirror_array import GROUP_PROPERTY, RAIL_HEIGHT, RAIL_TO_DIFF

COMMON = {"ibias", "vss"}
DUMMY = {"vss"}


def run(drawing, array):
    return wiring.check(drawing.layout, array.cell, drawing.kit, weight_dac.GROUP_NETS, COMMON, DUMMY)


def test_drawn_array_is_wired_as_grouped(dac):
    assert run(*dac) == []


def test_half_width_unit_is_wired_as_grouped(half_width_dac):
    assert run(*half_width_dac) == []


@pytest.mark.parametrize("first, second", [("b3", "b2"), ("b2", "b3")])
def test_group_that_disagrees_with_its_wiring_fails(sky130, sky130_sizes, first, second):
    drawing, array = weight_dac.draw(sky130, sky130_sizes)
    one = next(i for i in array.cell.each_inst() if i.property(GROUP_PROPERTY) == first)
    other = next(i for i in array.cell.each_inst() if i.property(GROUP_PROPERTY) == second)
    one.set_property(GROUP_PROPERTY, second)
    other.set_property(GROUP_PROPERTY, first)
    faults = run(drawing, array)
    assert sorted(fault.group for fault in faults) == sorted([first, second])


def test_missing_drain_via_fails(sky130, sky130_sizes):
    drawing, array = weight_dac.draw(sky130, sky130_sizes)
    unit = next(d for d in array.devices if d.group == "b0")
    gate = unit.gates[0]
    via_layer = drawing.layer("via1")
    next_row = unit.origin[1] + array.row_pitch - RAIL_HEIGHT - RAIL_TO_DIFF
    drain_side = db.Box(gate[2], unit.origin[1], gate[2] + 400, next_row)
    shapes = array.cell.shapes(via_layer)
    removed = [shape for shape in shapes.each() if drain_side.contains(shape.box.center())]
    assert len(removed) == 1
    shapes.erase(removed[0])
    faults = run(drawing, array)
    assert [fault.group for fault in faults] == ["b0"]
    assert "out_b0" not in faults[0].found


def test_layout_without_cut_layer_fails(sky130):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(layout.layer(66, 20)).insert(db.Box(400, -200, 600, 1200))
    with pytest.raises(CheckError, match="no contact layer"):
        wiring.check(layout, cell, sky130, weight_dac.GROUP_NETS, COMMON, DUMMY)


def test_garbled_connection_table_fails(tmp_path):
    text = (KIT_FOLDER / "sky130.toml").read_text()
    garbled = text.replace('via1       = [["metal1"], ["metal2"]]', 'via1       = ["metal1", "metal2"]')
    assert garbled != text
    (tmp_path / "sky130.toml").write_text(garbled)
    with pytest.raises(KitError, match="connection 'via1' must be"):
        load_kit("sky130", folder=tmp_path).connections()
