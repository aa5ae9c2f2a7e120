# ----------------------------------------------------------------------
# device_grid.py
# Grid of single devices with rails, channels, bus and ring
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from .contacts import contacted_tap
from .drawing import DrawingError
from .mos import default_gate_row, draw_mos, implant_enclosure
from .router import Connection, Pin, Plan, pin_landing

DUMMY = "."

# GDS keeps only integer property keys, and its values as text
GROUP_PROPERTY = 1
PITCH_PROPERTY = 2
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


class GridError(DrawingError):
    pass


@dataclass
class GridGroup:
    """Devices of one placement key: the net on each terminal, and each unit's width in slot order."""
    key: str
    nets: dict
    widths: list


@dataclass
class GridSpec:
    placement: list
    groups: dict
    length: int
    dummy_width: int
    kind: str
    rail_tap: str
    rail_net: str
    track_order: list
    dummy_columns: int = 1
    dummy_rows: int = 1
    fingers: int = 1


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
class DeviceGrid:
    cell: object
    devices: list
    column_pitch: int
    row_pitch: int
    columns: int
    rows: int
    inner: tuple
    pins: list = field(default_factory=list)
    plan: object = None
    track_order: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)
    ring: object = None


@dataclass(frozen=True)
class PinSite:
    """Where a terminal's strap meets its track: net, group, terminal (S, D or G) and the metal1 landing."""
    net: str
    group: str
    terminal: str
    box: tuple


@dataclass
class _Frame:
    grid: list
    column_pitch: int
    row_pitch: int
    device_left: int
    diff_bottom: int
    channel_bottom: int
    tallest: int
    array_right: int
    inner: tuple
    row_nets: list
    bus_x: dict


def grid_from_placement(placement, dummy_columns=1, dummy_rows=1):
    """Placement rows are written top row first; the grid is indexed [row][column] from the bottom."""
    core = [line.split() for line in reversed(placement)]
    if not core or any(len(row) != len(core[0]) for row in core):
        raise GridError("placement rows must all have the same number of slots")
    columns = len(core[0]) + 2 * dummy_columns
    grid = [[DUMMY] * columns for _ in range(dummy_rows)]
    for row in core:
        grid.append([DUMMY] * dummy_columns + row + [DUMMY] * dummy_columns)
    grid += [[DUMMY] * columns for _ in range(dummy_rows)]
    return grid


def draw_device_grid(drawing, name, spec):
    """Draw single-finger devices on a grid, each terminal strapped to its net.

    A terminal on the rail net drops to the tap rail below its row; every
    other terminal rises in metal1 to the height of its net's track in the
    channel above the row, where it leaves a pin for the strap router. The
    tracks keep one order in every row, and the plan gives each net a trunk
    lane at the right. Dummies tie every terminal to the rail. The rails
    reach the inner box, around which the caller closes its rings.
    """
    grid = grid_from_placement(spec.placement, spec.dummy_columns, spec.dummy_rows)
    _check_groups(drawing.kit, grid, spec)

    device_cells = {}

    # widths are whole devices, drawn in equal fingers
    def device(width):
        if width not in device_cells:
            device_cells[width] = draw_mos(drawing, spec.kind, width // spec.fingers, spec.length, spec.fingers,
                                           gate_row_y=gate_row)
        return device_cells[width]

    widest = max([spec.dummy_width] + [w for group in spec.groups.values() for w in group.widths])
    tallest = widest // spec.fingers
    gate_row = default_gate_row(drawing.kit, tallest)
    reference = device(widest)
    frame = _frame(drawing.kit, grid, spec, reference, tallest)

    cell = drawing.cell(name)
    track_y = _draw_rows(drawing, cell, frame, spec)
    devices, pins = _draw_devices(drawing, cell, frame, spec, device, track_y, reference)
    rule = drawing.kit.rule
    plan = Plan(start_x=0, lanes=dict(frame.bus_x), lane_room=BUS_PITCH - rule("metal3_space"),
                track_room=TRACK_PITCH - rule("metal2_space"), port_top=frame.inner[3] - RING_GAP // 2,
                port_size=PIN_SIZE)
    return DeviceGrid(cell=cell, devices=devices, column_pitch=frame.column_pitch, row_pitch=frame.row_pitch,
                      columns=len(grid[0]), rows=len(grid), inner=frame.inner, pins=pins, plan=plan,
                      track_order=list(spec.track_order))


def connections(grid, currents, branches=()):
    """Router input: the pins of each net in track order, each carrying the current of its terminal.

    currents maps (group, terminal) to amperes; a terminal that it does not
    name carries none. The groups in branches never conduct at once, and
    each of their pins names its group as its branch.
    """
    by_net = {net: [] for net in grid.track_order}
    for site in grid.pins:
        branch = site.group if site.group in branches else None
        by_net[site.net].append(Pin("metal1", site.box, currents.get((site.group, site.terminal), 0.0), branch))
    return [Connection(net, pins) for net, pins in by_net.items()]


def label_ring(drawing, cell, ring, net, ports):
    """A met1 pin for the ring's net at the foot of its left side."""
    side = ring.sides["left"]
    pin = (side[0], side[1], side[2], side[1] + PIN_SIZE)
    drawing.box(cell, "metal1_pin", *pin)
    drawing.label(cell, "metal1_label", net, drawing.kit.snap_down((pin[0] + pin[2]) // 2),
                  drawing.kit.snap_down((pin[1] + pin[3]) // 2))
    ports[net] = ("metal1", pin)


# ----------------------------------------------------------------------
# Groups and frame
# ----------------------------------------------------------------------
def _check_groups(kit, grid, spec):
    counts = {}
    for row in grid:
        for key in row:
            if key != DUMMY:
                if key not in spec.groups:
                    raise GridError(f"placement key '{key}' has no group")
                counts[key] = counts.get(key, 0) + 1
    for key, group in spec.groups.items():
        if counts.get(key, 0) != len(group.widths):
            raise GridError(f"group '{key}' has {len(group.widths)} widths for {counts.get(key, 0)} slots")
        for width in group.widths + [spec.dummy_width]:
            finger = width // spec.fingers
            if width % spec.fingers or not kit.on_grid(finger) or finger < kit.rule("diff_width"):
                raise GridError(f"group '{key}' width {width} nm does not split into {spec.fingers} fingers "
                                f"on the grid and over the minimum")
        if set(group.nets) != {"S", "D", "G"}:
            raise GridError(f"group '{key}' needs a net on each of S, D and G")
        if group.nets["G"] == spec.rail_net:
            raise GridError(f"group '{key}' has its gate on the rail, which only dummies may have")
        for net in group.nets.values():
            if net != spec.rail_net and net not in spec.track_order:
                raise GridError(f"net '{net}' of group '{key}' has no place in the track order")


def _frame(kit, grid, spec, reference, tallest):
    rows, columns = len(grid), len(grid[0])
    device_span = reference.diff[2] - reference.left
    column_pitch = device_span + COLUMN_GAP

    row_nets = []
    for row in grid:
        present = set()
        for key in row:
            if key != DUMMY:
                present |= {net for net in spec.groups[key].nets.values() if net != spec.rail_net}
        row_nets.append([net for net in spec.track_order if net in present])
    track_count = max(len(nets) for nets in row_nets)

    pad_top = max(box[3] for box in reference.terminals["G"])
    diff_bottom = RAIL_HEIGHT + RAIL_TO_DIFF
    channel_bottom = diff_bottom + pad_top + CHANNEL_START
    row_pitch = kit.snap_up(channel_bottom + (track_count - 1) * TRACK_PITCH + TRACK_WIDTH + CHANNEL_END)

    array_right = columns * column_pitch - COLUMN_GAP
    bus_left = array_right + BUS_GAP
    bus_x = {net: bus_left + index * BUS_PITCH for index, net in enumerate(spec.track_order)}
    bus_right = bus_left + (len(spec.track_order) - 1) * BUS_PITCH + BUS_WIDTH
    inner = (-RING_GAP, -RING_GAP, bus_right + RING_GAP, rows * row_pitch)
    return _Frame(grid=grid, column_pitch=column_pitch, row_pitch=row_pitch, device_left=reference.left,
                  diff_bottom=diff_bottom, channel_bottom=channel_bottom, tallest=tallest, array_right=array_right, inner=inner,
                  row_nets=row_nets, bus_x=bus_x)


# ----------------------------------------------------------------------
# Rails and rows
# ----------------------------------------------------------------------
def _draw_rows(drawing, cell, frame, spec):
    """Each row's rail and implant strip; returns the track centre of each (row, net)."""
    kit = drawing.kit
    rule = kit.rule
    tap = kit.tap_kind(spec.rail_tap)
    device_implant = kit.mos_kind(spec.kind).implant
    implant = rule("implant_diff_enclosure")
    tap_height = rule("contact_size") + 2 * rule("tap_contact_enclosure_one")
    inner = frame.inner

    track_y = {}
    for row_index in range(len(frame.grid)):
        y0 = row_index * frame.row_pitch
        drawing.box(cell, "metal1", inner[0], y0, inner[2], y0 + RAIL_HEIGHT)

        # The rail's tap stops a tap space short of the ring, so that the
        # ring stays one loop around every device; metal1 joins them.
        tap_bottom = kit.snap_down(y0 + (RAIL_HEIGHT - tap_height) // 2)
        gap = rule("diff_space")
        tap_box = (inner[0] + gap, tap_bottom, inner[2] - gap, tap_bottom + tap_height)
        contacted_tap(drawing, cell, tap_box)
        if tap.implant:
            drawing.box(cell, tap.implant, inner[0], tap_box[1] - implant, inner[2], tap_box[3] + implant)

        if device_implant:
            margin = implant_enclosure(kit)
            drawing.box(cell, device_implant, -margin, y0 + frame.diff_bottom - margin,
                        frame.array_right + margin, y0 + frame.diff_bottom + frame.tallest + margin)

        for net_index, net in enumerate(frame.row_nets[row_index]):
            track_y[(row_index, net)] = y0 + frame.channel_bottom + net_index * TRACK_PITCH + TRACK_WIDTH // 2
    return track_y


# ----------------------------------------------------------------------
# Devices and their straps
# ----------------------------------------------------------------------
def _draw_devices(drawing, cell, frame, spec, device, track_y, reference):
    kit = drawing.kit
    landing = pin_landing(kit)
    strap_half = (reference.terminals["S"][0][2] - reference.terminals["S"][0][0]) // 2

    # widths are consumed in slot order, bottom row first
    queues = {key: list(group.widths) for key, group in spec.groups.items()}
    devices = []
    pins = []
    serial = {}
    for row_index, row in enumerate(frame.grid):
        y0 = row_index * frame.row_pitch
        y_device = y0 + frame.diff_bottom
        rail_middle = y0 + RAIL_HEIGHT // 2
        for column_index, key in enumerate(row):
            x0 = column_index * frame.column_pitch - frame.device_left
            width = spec.dummy_width if key == DUMMY else queues[key].pop(0)
            mos = device(width)
            instance = drawing.place(cell, mos.cell, x0, y_device)
            group_name = DUMMY_GROUP if key == DUMMY else key
            serial[group_name] = serial.get(group_name, 0) + 1
            instance.set_property(GROUP_PROPERTY, group_name)
            instance.set_property(PITCH_PROPERTY, f"{frame.column_pitch} {frame.row_pitch}")

            sources = mos.terminals["S"]
            drains = mos.terminals["D"]
            pads = mos.terminals["G"]
            if key == DUMMY:
                net = spec.rail_net
                _tie_dummy(drawing, cell, x0, y_device, rail_middle, sources, drains, pads)
            else:
                nets = spec.groups[key].nets
                net = nets["D"]
                terminals = [(box, nets["S"], "S") for box in sources] + [(box, nets["D"], "D") for box in drains]
                terminals.append((pads[0], nets["G"], "G"))
                for terminal, net_name, kind in terminals:
                    if net_name == spec.rail_net:
                        drawing.box(cell, "metal1", x0 + terminal[0], rail_middle, x0 + terminal[2],
                                    y_device + terminal[3])
                        continue
                    centre = x0 + (terminal[0] + terminal[2]) // 2
                    y_track = track_y[(row_index, net_name)]
                    top = y_track + landing // 2
                    drawing.box(cell, "metal1", centre - strap_half, y_device + terminal[1], centre + strap_half, top)
                    pins.append(PinSite(net=net_name, group=key, terminal=kind,
                                        box=(centre - strap_half, top - landing, centre + strap_half, top)))

            gates = [(x0 + g[0], y_device + g[1], x0 + g[2], y_device + g[3]) for g in mos.gates]
            devices.append(PlacedDevice(name=f"{group_name}_{serial[group_name] - 1}", group=group_name, net=net,
                                        width=width, column=column_index, row=row_index,
                                        origin=(x0, y_device), gates=gates))
    return devices, pins


def _tie_dummy(drawing, cell, x0, y_device, rail_middle, sources, drains, pads):
    """Every terminal of a dummy to the rail below it."""
    pad_bottom = min(pad[1] for pad in pads)
    pad_top = max(pad[3] for pad in pads)

    # a pad left of the source joins across it, so the source strap rises to the pad as well
    side_pad = pads[0][0] < sources[0][0]
    for source in sources:
        top = pad_top if side_pad else source[3]
        drawing.box(cell, "metal1", x0 + source[0], rail_middle, x0 + source[2], y_device + top)
    for drain in drains:
        drawing.box(cell, "metal1", x0 + drain[0], rail_middle, x0 + drain[2], y_device + pad_top)
    left = min([pad[0] for pad in pads] + [drain[0] for drain in drains])
    right = max([pad[2] for pad in pads] + [drain[2] for drain in drains])
    drawing.box(cell, "metal1", x0 + left, y_device + pad_bottom, x0 + right, y_device + pad_top)


