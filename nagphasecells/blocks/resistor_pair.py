# ----------------------------------------------------------------------
# resistor_pair.py
# Interdigitated matched resistor pair in a substrate ring
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .. import netlist
from ..kits import KitError
from ..layout import Drawing, draw_ring
from ..layout.device_grid import label_ring
from ..layout.resistor import draw_resistor
from ..layout.router import Connection, Pin, Plan, pin_landing, route
from ..sizes import SizeError, length_nm, section

CELL = "resistor_pair"
CELLS = [CELL]
TEMPLATE = "resistor_pair.spice.j2"
PORTS = ["a_0", "a_1", "b_0", "b_1", "vss"]
BULK = "vss"

# Segments left to right, D for a dummy. Each resistor has one segment in
# an outer and one in an inner slot, so both centroids sit at the centre.
PLACEMENT = "D A B B A D"
PORT_TRACKS = ["a_0", "b_0", "b_1", "a_1"]
SERIES_TRACKS = ["a_mid", "b_mid"]

# ----------------------------------------------------------------------
# Pitches and clearances (nm)
# ----------------------------------------------------------------------
CHANNEL_START = 600
TRACK_PITCH   = 800
LANE_GAP      = 1000
LANE_PITCH    = 1200
RING_GAP      = 1000
PIN_SIZE      = 400


@dataclass
class PairDesign:
    width: int
    segment_length: int
    segments: int
    peak_current_a: float
    device: str
    segment_ohm: float

    @property
    def resistor_ohm(self):
        return self.segment_ohm * self.segments


def design(kit, sizes, placement=PLACEMENT):
    table = section(sizes, CELL)
    width = length_nm(table.get("width_um"), f"{CELL}.width_um")
    length = length_nm(table.get("segment_length_um"), f"{CELL}.segment_length_um")
    keys = placement.split()
    segments = keys.count("A")
    if segments != 2 or keys.count("B") != 2 or set(keys) - {"A", "B", "D"}:
        raise SizeError(f"{CELL}: placement '{placement}' must hold two segments each of A and B, "
                        f"with D for dummies")
    peak = section(sizes, "core").get("peak_current_ua")
    if isinstance(peak, bool) or not isinstance(peak, (int, float)) or not peak > 0:
        raise SizeError("core.peak_current_ua must be a positive number")
    try:
        resistor = kit.resistor()
        device = resistor.device(width / 1000.0)
    except KitError as error:
        raise SizeError(f"{CELL}: {error}") from error
    return PairDesign(width=width, segment_length=length, segments=segments, peak_current_a=peak * 1e-6,
                      device=device, segment_ohm=resistor.ohm(width / 1000.0, length / 1000.0))


def segment_nets(placement=PLACEMENT):
    """Bottom and top net of every segment, left to right; a resistor's two segments join at the top."""
    seen = {"A": 0, "B": 0}
    nets = []
    for key in placement.split():
        if key == "D":
            nets.append((key, BULK, BULK))
            continue
        name = key.lower()
        nets.append((key, f"{name}_{seen[key]}", f"{name}_mid"))
        seen[key] += 1
    return nets


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------
def draw(kit, sizes, placement=PLACEMENT):
    pair = design(kit, sizes, placement)
    drawing = Drawing(kit)
    cell = drawing.cell(CELL)
    segment = draw_resistor(drawing, pair.width, pair.segment_length)
    rule = kit.rule
    pitch = pair.width + rule("resistor_gap")
    landing = pin_landing(kit)

    # segments and their straps to the channels
    bottom_pad, top_pad = segment.pads["bottom"], segment.pads["top"]
    below_y = {net: bottom_pad[1] - CHANNEL_START - index * TRACK_PITCH for index, net in enumerate(PORT_TRACKS)}
    above_y = {net: top_pad[3] + CHANNEL_START + index * TRACK_PITCH for index, net in enumerate(SERIES_TRACKS)}
    lowest = min(below_y.values()) - TRACK_PITCH
    highest = max(above_y.values()) + TRACK_PITCH
    pins = {}
    dummies = []
    for index, (key, below, above) in enumerate(segment_nets(placement)):
        x0 = index * pitch
        drawing.place(cell, segment.cell, x0, 0)
        if key == "D":
            dummies.append(x0)
            continue
        y = below_y[below]
        drawing.box(cell, "metal1", x0 + bottom_pad[0], y - landing // 2, x0 + bottom_pad[2], bottom_pad[1])
        pins.setdefault(below, []).append(Pin("metal1", (x0 + bottom_pad[0], y - landing // 2,
                                                         x0 + bottom_pad[2], y + landing // 2), pair.peak_current_a))
        y = above_y[above]
        drawing.box(cell, "metal1", x0 + top_pad[0], top_pad[3], x0 + top_pad[2], y + landing // 2)
        pins.setdefault(above, []).append(Pin("metal1", (x0 + top_pad[0], y - landing // 2,
                                                         x0 + top_pad[2], y + landing // 2), pair.peak_current_a))
    array_right = (len(placement.split()) - 1) * pitch + pair.width

    # the covers of neighbouring segments would leave slivers between them, so one spans the row
    for layer, enclosure_rule in kit.resistor().covers:
        margin = rule(enclosure_rule)
        drawing.box(cell, layer, segment.poly[0] - margin, segment.poly[1] - margin, array_right + margin,
                    segment.poly[3] + margin)

    # ring, rails for the dummies and routing
    lanes = {net: array_right + LANE_GAP + index * LANE_PITCH for index, net in enumerate(PORT_TRACKS)}
    inner = (segment.poly[0] - RING_GAP, lowest - RING_GAP,
             max(lanes.values()) + LANE_PITCH + RING_GAP, highest + RING_GAP)
    ring = draw_ring(drawing, cell, inner, "substrate")
    for x0 in dummies:
        drawing.box(cell, "metal1", x0 + bottom_pad[0], inner[1], x0 + bottom_pad[2], bottom_pad[1])
        drawing.box(cell, "metal1", x0 + top_pad[0], top_pad[3], x0 + top_pad[2], inner[3])

    plan = Plan(start_x=min(box.box[0] for net in PORT_TRACKS for box in pins[net]), lanes=lanes,
                lane_room=LANE_PITCH - rule("metal3_space"), track_room=TRACK_PITCH - rule("metal2_space"),
                port_top=inner[3] - RING_GAP // 2, port_size=PIN_SIZE)
    connections = [Connection(net, pins[net]) for net in PORT_TRACKS]
    connections += [Connection(net, pins[net], port=False) for net in SERIES_TRACKS]
    routed = route(drawing, cell, connections, plan)
    ports = dict(routed.ports)
    label_ring(drawing, cell, ring, BULK, ports)
    drawing.box(cell, "boundary", *ring.outer)
    return drawing, cell, pair, ports


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def schematic_devices(kit, sizes, placement=PLACEMENT):
    pair = design(kit, sizes, placement)
    devices = []
    serial = {}
    for key, below, above in segment_nets(placement):
        name = "dummy" if key == "D" else key.lower()
        index = serial.get(name, 0)
        serial[name] = index + 1
        devices.append({"name": f"R{name}_{index}", "r0": below, "r1": above, "bulk": BULK, "model": pair.device,
                        "w_um": pair.width / 1000.0, "l_um": pair.segment_length / 1000.0})
    return devices


def schematic(kit, sizes, placement=PLACEMENT):
    return netlist.render(kit, TEMPLATE, cell=CELL, ports=PORTS, devices=schematic_devices(kit, sizes, placement))


# ----------------------------------------------------------------------
# Views of the build
# ----------------------------------------------------------------------
def layout_view(kit, sizes, cell):
    drawing, top, _, _ = draw(kit, sizes)
    return drawing, top


def schematic_view(kit, sizes, cell):
    return schematic(kit, sizes)
