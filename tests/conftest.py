# ----------------------------------------------------------------------
# conftest.py
# Shared kit, size table and drawn weight DAC
# ----------------------------------------------------------------------

import copy
import importlib.util

import klayout.db as db
import pytest

from nagphasecells.blocks import weight_dac
from nagphasecells.kits import load_kit
from nagphasecells.sizes import load_sizes


@pytest.fixture(scope="session")
def sky130():
    return load_kit("sky130")


@pytest.fixture(scope="session")
def sky130_sizes():
    return load_sizes("sky130")


@pytest.fixture(scope="session")
def dac(sky130, sky130_sizes):
    return weight_dac.draw(sky130, sky130_sizes)


@pytest.fixture(scope="session")
def half_width_dac(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    unit = sizes["weight_dac"]["unit_width_um"]["b0"][0]
    sizes["weight_dac"]["unit_width_um"]["b0"] = [unit / 2]
    return weight_dac.draw(sky130, sizes)


def flat_region(drawing, cell, key):
    layout = drawing.layout
    index = layout.find_layer(*drawing.kit.layer(key))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def load_script(path, name):
    """A study script of the repository, loaded as a module under the given name."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
