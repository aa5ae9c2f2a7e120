# ----------------------------------------------------------------------
# cross_quad_pair.py
# Common-centroid differential pairs, NMOS and PMOS
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .. import netlist
from ..layout import Drawing, draw_ring
from ..layout.device_grid import GridGroup, GridSpec, connections, draw_device_grid, label_ring
from ..layout.router import route
from ..sizes import SizeError, length_nm, section

CELLS = ["cross_quad_nmos", "cross_quad_pmos"]
TEMPLATE = "cross_quad_pair.spice.j2"

# Rows top first. Each device has one quarter at each end of one row and two
# in the middle of the other, so both centroids sit at the centre.
PLACEMENT = [
    "B A A B",
    "A B B A",
]
TRACK_ORDER = ["gate_a", "drain_a", "source", "drain_b", "gate_b"]
DEVICE_NETS = {
    "A": {"S": "source", "D": "drain_a", "G": "gate_a"},
    "B": {"S": "source", "D": "drain_b", "G": "gate_b"},
}


@dataclass
class Flavour:
    kind: str
    rail_tap: str
    rail_net: str
    ports: list
    outer_ring: bool


FLAVOURS = {
    "cross_quad_nmos": Flavour(kind="nmos", rail_tap="substrate", rail_net="vss",
                               ports=["gate_a", "gate_b", "drain_a", "drain_b", "source", "vss"],
                               outer_ring=False),
    "cross_quad_pmos": Flavour(kind="pmos", rail_tap="well", rail_net="vdd",
                               ports=["gate_a", "gate_b", "drain_a", "drain_b", "source", "vdd", "vss"],
                               outer_ring=True),
}


@dataclass
class PairDesign:
    cell: str
    flavour: Flavour
    width: int
    length: int
    segment_width: int
    placement: list
    peak_current_a: float


def segments_per_device(placement):
    keys = " ".join(placement).split()
    counts = {key: keys.count(key) for key in DEVICE_NETS}
    if len(set(counts.values())) != 1 or not all(counts.values()):
        raise SizeError(f"the pair placement must hold A and B equally often, not {counts}")
    return counts["A"]


def design(sizes, cell, placement=PLACEMENT):
    if cell not in FLAVOURS:
        raise SizeError(f"no cross-quad pair '{cell}' (known: {', '.join(CELLS)})")
    flavour = FLAVOURS[cell]
    if flavour.kind == "nmos":
        table = section(sizes, "core")
        width = length_nm(table.get("pair_width_um"), "core.pair_width_um")
        length = length_nm(table.get("pair_length_um"), "core.pair_length_um")
        peak = table.get("peak_current_ua")
    else:
        table = section(sizes, cell)
        width = length_nm(table.get("width_um"), f"{cell}.width_um")
        length = length_nm(table.get("length_um"), f"{cell}.length_um")
        peak = table.get("peak_current_ua")
    if isinstance(peak, bool) or not isinstance(peak, (int, float)) or not peak > 0:
        raise SizeError(f"{cell}: the size table needs a positive peak_current_ua for the pair")
    segments = segments_per_device(placement)
    if width % segments:
        raise SizeError(f"{cell}: W = {width} nm does not split into {segments} equal segments")
    return PairDesign(cell=cell, flavour=flavour, width=width, length=length,
                      segment_width=width // segments, placement=list(placement), peak_current_a=peak * 1e-6)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
def draw(kit, sizes, cell, placement=PLACEMENT):
    pair = design(sizes, cell, placement)
    flavour = pair.flavour
    segments = segments_per_device(placement)
    groups = {key: GridGroup(key=key, nets=dict(nets), widths=[pair.segment_width] * segments)
              for key, nets in DEVICE_NETS.items()}
    spec = GridSpec(placement=pair.placement, groups=groups, length=pair.length, dummy_width=pair.segment_width,
                    kind=flavour.kind, rail_tap=flavour.rail_tap, rail_net=flavour.rail_net,
                    track_order=TRACK_ORDER, dummy_columns=1, dummy_rows=0)
    drawing = Drawing(kit)
    grid = draw_device_grid(drawing, cell, spec)

    # At the peak one device takes the whole current, a quarter in each
    # segment. A and B are branches of the shared source, so each source
    # track and the trunk are sized for the larger device, not for both.
    segment = pair.peak_current_a / segments
    currents = {(key, terminal): segment for key in DEVICE_NETS for terminal in ("D", "S")}
    routed = route(drawing, grid.cell, connections(grid, currents, branches=DEVICE_NETS), grid.plan)
    grid.ports.update(routed.ports)

    grid.ring = draw_ring(drawing, grid.cell, grid.inner, flavour.rail_tap)
    label_ring(drawing, grid.cell, grid.ring, flavour.rail_net, grid.ports)

    outer = grid.ring.outer
    if flavour.outer_ring:
        # p-tap ring outside the n-well
        gap = kit.snap_up(kit.rule("nwell_ptap_space"))
        well = grid.ring.well
        ring = draw_ring(drawing, grid.cell, (well[0] - gap, well[1] - gap, well[2] + gap, well[3] + gap),
                         "substrate")
        label_ring(drawing, grid.cell, ring, "vss", grid.ports)
        outer = ring.outer
    drawing.box(grid.cell, "boundary", *outer)
    return drawing, grid


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def schematic_devices(kit, sizes, cell, placement=PLACEMENT):
    """Every device of the schematic: the segments of A and B, then the dummies."""
    pair = design(sizes, cell, placement)
    flavour = pair.flavour
    model = kit.device(flavour.kind)
    bulk = flavour.rail_net
    size = {"w_um": pair.segment_width / 1000.0, "l_um": pair.length / 1000.0, "model": model, "bulk": bulk}
    devices = []
    for key, nets in DEVICE_NETS.items():
        for index in range(segments_per_device(placement)):
            devices.append(dict(size, name=f"M{key}_{index}", drain=nets["D"], gate=nets["G"], source=nets["S"]))
    for index in range(2 * len(placement)):
        devices.append(dict(size, name=f"Mdummy_{index}", drain=bulk, gate=bulk, source=bulk))
    return devices


def schematic(kit, sizes, cell, placement=PLACEMENT):
    return netlist.render(kit, TEMPLATE, cell=cell, ports=FLAVOURS[cell].ports,
                          devices=schematic_devices(kit, sizes, cell, placement))


# ----------------------------------------------------------------------
# Views of the build
# ----------------------------------------------------------------------
def layout_view(kit, sizes, cell):
    drawing, grid = draw(kit, sizes, cell)
    return drawing, grid.cell


def schematic_view(kit, sizes, cell):
    return schematic(kit, sizes, cell)
