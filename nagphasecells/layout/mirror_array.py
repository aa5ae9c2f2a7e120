# ----------------------------------------------------------------------
# mirror_array.py
# Common-centroid mirror array on a common gate and source
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .device_grid import (DUMMY, DUMMY_GROUP, GROUP_PROPERTY, PITCH_PROPERTY, RAIL_HEIGHT, RAIL_TO_DIFF, GridError,
                          GridGroup, GridSpec, draw_device_grid, label_ring)
from .rings import draw_substrate_ring

__all__ = ["DUMMY", "DUMMY_GROUP", "GROUP_PROPERTY", "PITCH_PROPERTY", "RAIL_HEIGHT", "RAIL_TO_DIFF", "Group",
           "MirrorArrayError", "draw_mirror_array"]

MirrorArrayError = GridError


@dataclass
class Group:
    key: str
    net: str
    widths: list


def draw_mirror_array(drawing, name, placement, groups, length, dummy_width,
                      gate_net, source_net, dummy_rings=1, fingers=1):
    """Draw a mirror array of NMOS units on a common gate and source.

    groups maps each placement key to its drain net and to the width of every
    unit, taken in slot order (bottom row first, left to right), so that any
    unit can be drawn at its own width. A group whose net is gate_net is
    diode-connected and forms the reference.
    """
    grid_groups = {key: GridGroup(key=key, nets={"S": source_net, "D": group.net, "G": gate_net},
                                  widths=group.widths)
                   for key, group in groups.items()}
    track_order = list(dict.fromkeys([gate_net] + [group.net for group in groups.values()]))
    spec = GridSpec(placement=placement, groups=grid_groups, length=length, dummy_width=dummy_width,
                    kind="nmos", rail_tap="substrate", rail_net=source_net, track_order=track_order,
                    dummy_columns=dummy_rings, dummy_rows=dummy_rings, fingers=fingers)
    array = draw_device_grid(drawing, name, spec)
    array.ring = draw_substrate_ring(drawing, array.cell, array.inner)
    label_ring(drawing, array.cell, array.ring, source_net, array.ports)
    drawing.box(array.cell, "boundary", *array.ring.outer)
    return array
