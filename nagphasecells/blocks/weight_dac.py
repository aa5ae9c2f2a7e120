# ----------------------------------------------------------------------
# weight_dac.py
# Binary-weighted tail current array of the interpolator
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .. import netlist
from ..layout import Drawing, draw_mirror_array
from ..layout.device_grid import connections
from ..layout.mirror_array import Group
from ..layout.router import route
from ..sizes import SizeError, length_nm, section

CELL = "weight_dac"
CELLS = [CELL]
TEMPLATE = "weight_dac.spice.j2"
PORTS = ["ibias", "out_b0", "out_b1", "out_b2", "out_b3", "out_fix", "vss"]
GATE_NET = "ibias"
SOURCE_NET = "vss"

# ----------------------------------------------------------------------
# Groups and placement
# ----------------------------------------------------------------------
GROUP_NETS = {
    "reference": "ibias",
    "fixed":     "out_fix",
    "b0":        "out_b0",
    "b1":        "out_b1",
    "b2":        "out_b2",
    "b3":        "out_b3",
}

# Core slots, top row first. Each group is point-symmetric about the centre
# but for b0 and fixed, which share the two middle slots.
PLACEMENT = [
    "b3 b2        b3 b3    b2        b3",
    "b1 reference b0 fixed reference b1",
    "b3 b2        b3 b3    b2        b3",
]


@dataclass
class WeightDacDesign:
    groups: dict
    length: int
    dummy_width: int
    bias_current_ua: float
    placement: list
    fingers: int = 1


def design(sizes, placement=PLACEMENT):
    table = section(sizes, CELL)
    widths = table.get("unit_width_um")
    if not isinstance(widths, dict):
        raise SizeError("size table has no [weight_dac.unit_width_um] section")
    groups = {}
    for key, net in GROUP_NETS.items():
        if key not in widths or not isinstance(widths[key], list) or not widths[key]:
            raise SizeError(f"weight_dac.unit_width_um has no width list for '{key}'")
        groups[key] = Group(key=key, net=net,
                            widths=[length_nm(w, f"weight_dac.unit_width_um.{key}") for w in widths[key]])
    unknown = set(widths) - set(GROUP_NETS)
    if unknown:
        raise SizeError(f"weight_dac.unit_width_um has unknown groups: {', '.join(sorted(unknown))}")
    bias = table.get("bias_current_ua")
    if isinstance(bias, bool) or not isinstance(bias, (int, float)) or bias <= 0:
        raise SizeError("weight_dac.bias_current_ua must be a positive number")
    fingers = table.get("unit_fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizeError("weight_dac.unit_fingers must be a whole number of at least 1")
    return WeightDacDesign(groups=groups,
                           length=length_nm(table.get("length_um"), "weight_dac.length_um"),
                           dummy_width=length_nm(table.get("dummy_width_um"), "weight_dac.dummy_width_um"),
                           bias_current_ua=float(bias), placement=list(placement), fingers=fingers)


def slot_count(placement):
    rows = len(placement)
    columns = len(placement[0].split())
    return (rows + 2) * (columns + 2)


def draw(kit, sizes, placement=PLACEMENT):
    dac = design(sizes, placement)
    drawing = Drawing(kit)
    array = draw_mirror_array(drawing, CELL, dac.placement, dac.groups, dac.length, dac.dummy_width,
                              gate_net=GATE_NET, source_net=SOURCE_NET, fingers=dac.fingers)
    routed = route(drawing, array.cell, router_input(array, dac), array.plan)
    array.ports.update(routed.ports)
    return drawing, array


def unit_current_a(dac):
    return dac.bias_current_ua * 1e-6 / len(dac.groups["reference"].widths)


def router_input(array, dac):
    """Every unit's drain carries one unit current; gates carry none."""
    currents = {(key, "D"): unit_current_a(dac) for key in dac.groups}
    return connections(array, currents)


def schematic_devices(sizes, placement=PLACEMENT):
    """Every device of the schematic: units per group, then the dummies."""
    dac = design(sizes, placement)
    devices = []
    for key, group in dac.groups.items():
        for index, width in enumerate(group.widths):
            devices.append({"name": f"M{key}_{index}", "drain": group.net, "gate": GATE_NET,
                            "source": SOURCE_NET, "w_um": width / 1000.0, "l_um": dac.length / 1000.0,
                            "fingers": dac.fingers})
    units = sum(len(group.widths) for group in dac.groups.values())
    for index in range(slot_count(dac.placement) - units):
        devices.append({"name": f"Mdummy_{index}", "drain": SOURCE_NET, "gate": SOURCE_NET,
                        "source": SOURCE_NET, "w_um": dac.dummy_width / 1000.0, "l_um": dac.length / 1000.0,
                        "fingers": dac.fingers})
    return devices


def schematic(kit, sizes, placement=PLACEMENT):
    return netlist.render(kit, TEMPLATE, ports=PORTS, devices=schematic_devices(sizes, placement),
                          nmos=kit.device("nmos"), bulk=SOURCE_NET)


# ----------------------------------------------------------------------
# Views of the build
# ----------------------------------------------------------------------
def layout_view(kit, sizes, cell):
    drawing, array = draw(kit, sizes)
    return drawing, array.cell


def schematic_view(kit, sizes, cell):
    return schematic(kit, sizes)
