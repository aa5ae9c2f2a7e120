# ----------------------------------------------------------------------
# mirror_array.py
# Common-centroid mirror array with dummy ring and straps
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from .drawing import DrawingError, cut_array
from .mos import default_gate_row, draw_mos
from .rings import draw_substrate_ring

DUMMY = "."

# GDS keeps only integer property keys
GROUP_PROPERTY = 1
DUMMY_GROUP = "dummy"

# ----------------------------------------------------------------------
# Pitches and clearances (nm)
# ----------------------------------------------------------------------
COLUMN_GAP    = 600
RAIL_HEIGHT   = 1000
RAIL_TO_DIFF  = 400
TRACK_WIDTH   = 300
TRACK_PITCH   = 600
CHANNEL_START = 200
CHANNEL_END   = 600
BUS_GAP       = 800
BUS_WIDTH     = 400
BUS_PITCH     = 800
RING_GAP      = 1000
PIN_SIZE      = 400


class MirrorArrayError(DrawingError):
    pass


@dataclass
class Group:
    key: str
    net: str
    widths: list


@dataclass
class PlacedDevice:
    name: str
    group: str
    net: str
    width: int
    column: int
    row: int
    origin: tuple
    gates: list


@dataclass
class MirrorArray:
    cell: object
    devices: list
    column_pitch: int
    row_pitch: int
    columns: int
    rows: int
    ring: object
    ports: dict = field(default_factory=dict)


def _grid_from_placement(placement, dummy_rings):
    """Placement rows are written top row first; the grid is indexed [row][column] from the bottom."""
    core = [line.split() for line in reversed(placement)]
    if not core or any(len(row) != len(core[0]) for row in core):
        raise MirrorArrayError("placement rows must all have the same number of slots")
    columns = len(core[0]) + 2 * dummy_rings
    grid = [[DUMMY] * columns for _ in range(dummy_rings)]
    for row in core:
        grid.append([DUMMY] * dummy_rings + row + [DUMMY] * dummy_rings)
    grid += [[DUMMY] * columns for _ in range(dummy_rings)]
    return grid


def draw_mirror_array(drawing, name, placement, groups, length, dummy_width,
                      gate_net, source_net, dummy_rings=1):
    """Draw a mirror array of single-finger NMOS units on a common gate and source.

    groups maps each placement key to its drain net and to the width of every
    unit, taken in slot order (bottom row first, left to right), so that any
    unit can be drawn at its own width. A group whose net is gate_net is
    diode-connected and forms the reference.
    """
    kit = drawing.kit
    rule = kit.rule
    grid = _grid_from_placement(placement, dummy_rings)
    rows, columns = len(grid), len(grid[0])

    # ------------------------------------------------------------------
    # Unit widths per slot
    # ------------------------------------------------------------------
    counts = {}
    for row in grid:
        for key in row:
            if key != DUMMY:
                if key not in groups:
                    raise MirrorArrayError(f"placement key '{key}' has no group")
                counts[key] = counts.get(key, 0) + 1
    for key, group in groups.items():
        if counts.get(key, 0) != len(group.widths):
            raise MirrorArrayError(f"group '{key}' has {len(group.widths)} widths for {counts.get(key, 0)} slots")
        for width in group.widths:
            if not kit.on_grid(width) or width < rule("diff_width"):
                raise MirrorArrayError(f"group '{key}' width {width} nm is off the grid or under the minimum")

    tallest = max([dummy_width] + [w for group in groups.values() for w in group.widths])
    gate_row = default_gate_row(kit, tallest)

    # ------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------
    device_cells = {}

    def device(width):
        if width not in device_cells:
            device_cells[width] = draw_mos(drawing, "nmos", width, length, 1, gate_row_y=gate_row)
        return device_cells[width]

    reference_device = device(tallest)
    device_width = reference_device.diff[2]
    column_pitch = device_width + COLUMN_GAP

    # ------------------------------------------------------------------
    # Nets and tracks per row
    # ------------------------------------------------------------------
    net_order = [gate_net] + [g.net for g in groups.values() if g.net != gate_net]
    net_order = list(dict.fromkeys(net_order))
    row_nets = []
    for row in grid:
        present = {groups[key].net for key in row if key != DUMMY}
        if present:
            present.add(gate_net)
        row_nets.append([net for net in net_order if net in present])
    track_count = max(len(nets) for nets in row_nets)

    pad_top = max(box[3] for box in reference_device.terminals["G"])
    diff_bottom = RAIL_HEIGHT + RAIL_TO_DIFF
    channel_bottom = diff_bottom + pad_top + CHANNEL_START
    row_pitch = channel_bottom + (track_count - 1) * TRACK_PITCH + TRACK_WIDTH + CHANNEL_END
    row_pitch = kit.snap_up(row_pitch)

    cell = drawing.cell(name)
    array_right = columns * column_pitch - COLUMN_GAP
    bus_left = array_right + BUS_GAP
    bus_x = {net: bus_left + index * BUS_PITCH for index, net in enumerate(net_order)}
    bus_right = bus_left + (len(net_order) - 1) * BUS_PITCH + BUS_WIDTH

    inner = (-RING_GAP, -RING_GAP, bus_right + RING_GAP, rows * row_pitch)
    ring = draw_substrate_ring(drawing, cell, inner)

    # ------------------------------------------------------------------
    # Rows: rail, implant, devices, straps
    # ------------------------------------------------------------------
    met1_enclosure = rule("met1_via1_enclosure_one")
    via1 = rule("via1_size")
    strap_half = (reference_device.terminals["S"][0][2] - reference_device.terminals["S"][0][0]) // 2
    placed = []
    track_y = {}
    implant = rule("implant_diff_enclosure")
    for row_index, row in enumerate(grid):
        y0 = row_index * row_pitch
        drawing.box(cell, "met1", inner[0], y0, inner[2], y0 + RAIL_HEIGHT)
        tap_height = rule("licon_size") + 2 * rule("tap_licon_enclosure_one")
        tap_bottom = y0 + (RAIL_HEIGHT - tap_height) // 2
        tap_bottom = kit.snap_down(tap_bottom)
        tap_box = (inner[0], tap_bottom, inner[2], tap_bottom + tap_height)
        drawing.box(cell, "tap", *tap_box)
        drawing.box(cell, "li", *tap_box)
        drawing.box(cell, "psdm", tap_box[0], tap_box[1] - implant, tap_box[2], tap_box[3] + implant)
        enclosure = rule("tap_licon_enclosure_one")
        cut_array(drawing, cell, "licon", tap_box, rule("licon_size"), rule("licon_space"), enclosure, enclosure)
        cut_array(drawing, cell, "mcon", tap_box, rule("mcon_size"), rule("mcon_space"), enclosure, enclosure)

        drawing.box(cell, "nsdm", -implant, y0 + diff_bottom - implant,
                    array_right + implant, y0 + diff_bottom + tallest + implant)

        for net_index, net in enumerate(row_nets[row_index]):
            track_y[(row_index, net)] = y0 + channel_bottom + net_index * TRACK_PITCH + TRACK_WIDTH // 2

        for column_index, key in enumerate(row):
            x0 = column_index * column_pitch
            y_device = y0 + diff_bottom
            placed.append((row_index, column_index, key, x0, y_device))

    # widths are consumed in slot order, bottom row first
    queues = {key: list(group.widths) for key, group in groups.items()}
    devices = []
    serial = {}
    for row_index, column_index, key, x0, y_device in placed:
        width = dummy_width if key == DUMMY else queues[key].pop(0)
        mos = device(width)
        instance = drawing.place(cell, mos.cell, x0, y_device)
        group_name = DUMMY_GROUP if key == DUMMY else key
        serial[group_name] = serial.get(group_name, 0) + 1
        net = source_net if key == DUMMY else groups[key].net
        instance.set_property(GROUP_PROPERTY, group_name)
        y0 = row_index * row_pitch

        source = mos.terminals["S"][0]
        drain = mos.terminals["D"][0]
        pad = mos.terminals["G"][0]
        drawing.box(cell, "met1", x0 + source[0], y0 + RAIL_HEIGHT // 2, x0 + source[2], y_device + source[3])

        if key == DUMMY:
            drawing.box(cell, "met1", x0 + drain[0], y0 + RAIL_HEIGHT // 2, x0 + drain[2], y_device + pad[3])
            drawing.box(cell, "met1", x0 + pad[0], y_device + pad[1], x0 + drain[2], y_device + pad[3])
        else:
            for terminal, net_name in ((drain, net), (pad, gate_net)):
                centre = x0 + (terminal[0] + terminal[2]) // 2
                y_track = track_y[(row_index, net_name)]
                top = y_track + via1 // 2 + met1_enclosure
                drawing.box(cell, "met1", centre - strap_half, y_device + terminal[1], centre + strap_half, top)
                drawing.box(cell, "via1", centre - via1 // 2, y_track - via1 // 2, centre + via1 // 2, y_track + via1 // 2)

        gates = [(x0 + g[0], y_device + g[1], x0 + g[2], y_device + g[3]) for g in mos.gates]
        devices.append(PlacedDevice(name=f"{group_name}_{serial[group_name] - 1}", group=group_name, net=net,
                                    width=width, column=column_index, row=row_index,
                                    origin=(x0, y_device), gates=gates))

    # ------------------------------------------------------------------
    # Tracks and bus
    # ------------------------------------------------------------------
    via2 = rule("via2_size")
    met2_end = rule("met2_via2_enclosure_one")
    met3_end = rule("met3_via2_enclosure")
    bus_span = {}
    for (row_index, net), y_track in track_y.items():
        centre = bus_x[net] + BUS_WIDTH // 2
        right = kit.snap_up(centre + via2 // 2 + met2_end)
        drawing.box(cell, "met2", 0, y_track - TRACK_WIDTH // 2, right, y_track + TRACK_WIDTH // 2)
        drawing.box(cell, "via2", centre - via2 // 2, y_track - via2 // 2, centre + via2 // 2, y_track + via2 // 2)
        low, high = bus_span.get(net, (y_track, y_track))
        bus_span[net] = (min(low, y_track), max(high, y_track))

    ports = {}
    pin_top = inner[3] - RING_GAP // 2
    for net in net_order:
        if net not in bus_span:
            raise MirrorArrayError(f"net '{net}' reaches no track")
        low, _ = bus_span[net]
        left = bus_x[net]
        bottom = kit.snap_down(low - via2 // 2 - met3_end)
        drawing.box(cell, "met3", left, bottom, left + BUS_WIDTH, pin_top)
        pin = (left, pin_top - PIN_SIZE, left + BUS_WIDTH, pin_top)
        drawing.box(cell, "met3_pin", *pin)
        drawing.label(cell, "met3_label", net, left + BUS_WIDTH // 2, pin_top - PIN_SIZE // 2)
        ports[net] = ("met3", pin)

    left_side = ring.sides["left"]
    pin = (left_side[0], left_side[1], left_side[2], left_side[1] + PIN_SIZE)
    drawing.box(cell, "met1_pin", *pin)
    drawing.label(cell, "met1_label", source_net, kit.snap_down((pin[0] + pin[2]) // 2), kit.snap_down((pin[1] + pin[3]) // 2))
    ports[source_net] = ("met1", pin)

    outer = ring.outer
    drawing.box(cell, "boundary", *outer)
    return MirrorArray(cell=cell, devices=devices, column_pitch=column_pitch, row_pitch=row_pitch,
                       columns=columns, rows=rows, ring=ring, ports=ports)
