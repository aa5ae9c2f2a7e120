# ----------------------------------------------------------------------
# test_blocks.py
# Cells that each kit's build draws
# ----------------------------------------------------------------------

import pytest

from nagphasecells import blocks
from nagphasecells.sizes import SizeError, load_sizes


def test_each_kit_builds_the_cells_its_size_table_lists():
    assert [cell for cell, _ in blocks.cells(load_sizes("sky130"))] == \
        ["weight_dac", "cross_quad_nmos", "cross_quad_pmos"]
    assert [cell for cell, _ in blocks.cells(load_sizes("sg13g2"))] == ["weight_dac"]


@pytest.mark.parametrize("sizes, message", [
    ({}, "needs cells"),
    ({"cells": []}, "needs cells"),
    ({"cells": "weight_dac"}, "needs cells"),
    ({"cells": ["weight_dac", "nokit_cell"]}, "no block draws: nokit_cell"),
])
def test_cell_list_must_name_drawn_cells(sizes, message):
    with pytest.raises(SizeError, match=message):
        blocks.cells(sizes)
