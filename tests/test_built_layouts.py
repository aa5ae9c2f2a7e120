# ----------------------------------------------------------------------
# test_built_layouts.py
# Own checks on the layouts that sign-off judges
# ----------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from nagphasecells import blocks
from nagphasecells.blocks import cross_quad_pair, weight_dac
from nagphasecells.checks import centroid, wiring
from nagphasecells.kits import load_kit
from nagphasecells.sizes import load_sizes

BUILD = Path(__file__).resolve().parent.parent / "build"
KITS = ["sky130", "sg13g2"]
BUILT_CELLS = [(kit_name, cell, block) for kit_name in KITS for cell, block in blocks.cells(load_sizes(kit_name))]

# cells held on their schematic have no layout to compare
DRAWN_CELLS = [(kit_name, cell, block) for kit_name, cell, block in BUILT_CELLS
               if block.layout_view(load_kit(kit_name), load_sizes(kit_name), cell) is not None]


def built(kit_name, cell_name):
    path = BUILD / kit_name / "gds" / f"{cell_name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run 'make build' first")
    layout = db.Layout()
    layout.read(str(path))
    return path, layout, layout.cell(cell_name)


@pytest.mark.parametrize("kit_name", KITS)
def test_built_weight_dac_is_common_centroid(kit_name):
    path, _, _ = built(kit_name, weight_dac.CELL)
    result = centroid.check_gds(path, weight_dac.CELL, load_kit(kit_name))
    assert result.ok, centroid.report(result)


@pytest.mark.parametrize("kit_name", KITS)
def test_built_weight_dac_is_wired_as_grouped(kit_name):
    _, layout, cell = built(kit_name, weight_dac.CELL)
    faults = wiring.check(layout, cell, load_kit(kit_name), weight_dac.GROUP_NETS,
                          {weight_dac.GATE_NET, weight_dac.SOURCE_NET}, {weight_dac.SOURCE_NET})
    assert faults == []


@pytest.mark.parametrize("kit_name, name, block", DRAWN_CELLS,
                         ids=[f"{kit_name}-{name}" for kit_name, name, _ in DRAWN_CELLS])
def test_built_cell_is_the_current_drawing(kit_name, name, block):
    _, layout, cell = built(kit_name, name)
    drawing, top = block.layout_view(load_kit(kit_name), load_sizes(kit_name), name)
    for index in drawing.layout.layer_indexes():
        info = drawing.layout.get_info(index)
        fresh = db.Region(top.begin_shapes_rec(index))
        if fresh.is_empty():
            continue
        built_index = layout.find_layer(info.layer, info.datatype)
        assert built_index is not None, f"layer {info} is missing from the build"
        stored = db.Region(cell.begin_shapes_rec(built_index))
        assert (fresh ^ stored).is_empty(), f"layer {info} differs: rebuild with 'make build'"


@pytest.mark.parametrize("kit_name, name, block", BUILT_CELLS,
                         ids=[f"{kit_name}-{name}" for kit_name, name, _ in BUILT_CELLS])
def test_built_schematic_is_the_current_one(kit_name, name, block):
    path = BUILD / kit_name / "netlist" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run 'make build' first")
    assert path.read_text() == block.schematic_view(load_kit(kit_name), load_sizes(kit_name), name)


@pytest.mark.parametrize("kit_name", KITS)
def test_built_pairs_are_common_centroid_and_wired(kit_name):
    kit = load_kit(kit_name)
    nets = {key: set(value.values()) for key, value in cross_quad_pair.DEVICE_NETS.items()}
    for name in cross_quad_pair.CELLS:
        path, layout, cell = built(kit_name, name)
        result = centroid.check_gds(path, name, kit)
        assert result.ok, centroid.report(result)
        rail = cross_quad_pair.FLAVOURS[name].rail_net
        assert wiring.check(layout, cell, kit, nets, set(), {rail}) == []
