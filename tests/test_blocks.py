# ----------------------------------------------------------------------
# test_blocks.py
# Cells that each kit's build draws
# ----------------------------------------------------------------------

import pytest

from nagphasecells import blocks
from nagphasecells.sizes import SizeError, load_sizes


@pytest.mark.parametrize("kit_name, extra", [("sky130", ["converter", "phase_interpolator"]), ("sg13g2", [])])
def test_each_kit_builds_the_cells_its_size_table_lists(kit_name, extra):
    assert [cell for cell, _ in blocks.cells(load_sizes(kit_name))] == \
        ["weight_dac", "cross_quad_nmos", "cross_quad_pmos", "resistor_pair"] + extra


def test_a_size_table_may_leave_cells_out():
    assert [cell for cell, _ in blocks.cells({"cells": ["resistor_pair", "weight_dac"]})] == \
        ["weight_dac", "resistor_pair"]


@pytest.mark.parametrize("sizes, message", [
    ({}, "needs cells"),
    ({"cells": []}, "needs cells"),
    ({"cells": "weight_dac"}, "needs cells"),
    ({"cells": ["weight_dac", "nokit_cell"]}, "no block draws: nokit_cell"),
])
def test_cell_list_must_name_drawn_cells(sizes, message):
    with pytest.raises(SizeError, match=message):
        blocks.cells(sizes)


def test_a_cell_without_layout_is_built_as_a_schematic(tmp_path):
    from nagphasecells.__main__ import build
    built = build("sky130", tmp_path)
    for cell in ("converter", "phase_interpolator"):
        assert cell in built
        assert (tmp_path / "netlist" / f"{cell}.spice").is_file()
        assert not (tmp_path / "gds" / f"{cell}.gds").exists()
        assert not (tmp_path / "straps" / f"{cell}.toml").exists()
    assert (tmp_path / "gds" / "weight_dac.gds").is_file()
