# ----------------------------------------------------------------------
# router.py
# Channel and trunk strap router sized by current
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..kits import KitError
from .drawing import DrawingError


class RouteError(DrawingError):
    pass


@dataclass(frozen=True)
class Pin:
    """A pin and its DC current. Pins of different branches never carry current at once."""
    layer: str
    box: tuple
    current_a: float = 0.0
    branch: str = None


@dataclass
class Connection:
    """A net's pins; a net without a port is joined by one track between its pins."""
    net: str
    pins: list
    port: bool = True

    @property
    def current_a(self):
        return carried_current(self.pins)


def carried_current(pins):
    """Current of a strap that joins pins: those without a branch, plus the largest branch."""
    shared = sum(pin.current_a for pin in pins if pin.branch is None)
    branches = {}
    for pin in pins:
        if pin.branch is not None:
            branches[pin.branch] = branches.get(pin.branch, 0.0) + pin.current_a
    return shared + max(branches.values(), default=0.0)


@dataclass
class Plan:
    """Where the router may draw: tracks start at start_x, each net's trunk in its own lane."""
    start_x: int
    lanes: dict
    lane_room: int
    track_room: int
    port_top: int
    port_size: int


@dataclass
class Strap:
    net: str
    layer: str
    box: tuple
    current_a: float


@dataclass
class ViaGroup:
    net: str
    layer: str
    cuts: list
    current_a: float


@dataclass
class Routed:
    ports: dict = field(default_factory=dict)
    straps: list = field(default_factory=list)
    vias: list = field(default_factory=list)


def needed_width(kit, layer, current_a, cuts=()):
    """The narrowest strap on a layer for a current, never under the layer's minimum width.

    A strap is also as wide as the cuts that land on it, with their enclosure.
    """
    least = kit.rule(f"{layer}_width")
    for cut in cuts:
        least = max(least, kit.rule(f"{cut}_size") + 2 * kit.rule(f"{layer}_{cut}_enclosure"))
    if current_a > 0:
        least = max(least, math.ceil(current_a / kit.current_limit(layer) * 1000.0 - 1e-9))

    # an even count of grid steps keeps a strap centred on its pin on the grid
    step = 2 * kit.grid_nm
    return -(-least // step) * step


def pin_landing(kit, layer="metal1"):
    """Height of a pin that lands one cut up to the horizontal layer, with the cut's end enclosure."""
    cut = kit.cut_between(layer, kit.routing()["horizontal"])
    return kit.rule(f"{cut}_size") + 2 * kit.rule(f"{layer}_{cut}_enclosure_one")


def needed_cuts(kit, cut, current_a):
    if current_a <= 0:
        return 1
    return max(1, math.ceil(current_a / kit.current_limit(cut) - 1e-12))


def route(drawing, cell, connections, plan):
    """Draw each connection as one track per pin row and one trunk, sized for the current they carry.

    A pin row's track runs on the horizontal layer from the plan's start
    to the net's trunk lane, and carries the current of its pins. The
    trunk runs on the vertical layer from the lowest track to the port at
    the top and carries the whole net. Of the pins that name a branch,
    only the largest branch on a strap counts toward its current. Refuses
    a pin that it cannot reach or whose layer the kit does not route, and
    any two nets that would touch or come closer than the layer's space.
    """
    kit = drawing.kit
    try:
        layers = kit.routing()
        horizontal, vertical = layers["horizontal"], layers["vertical"]
        via_up = kit.cut_between(horizontal, vertical)
    except KitError as error:
        raise RouteError(str(error)) from error

    routed = Routed()
    for connection in connections:
        _plan_connection(kit, connection, plan, layers, via_up, routed)
    _refuse_shorts(kit, routed)

    for strap in routed.straps:
        drawing.box(cell, strap.layer, *strap.box)
    for group in routed.vias:
        for cut in group.cuts:
            drawing.box(cell, group.layer, *cut)
    for net, (layer, pin) in routed.ports.items():
        drawing.box(cell, f"{layer}_pin", *pin)
        drawing.label(cell, f"{layer}_label", net, kit.snap_down((pin[0] + pin[2]) // 2),
                      kit.snap_down((pin[1] + pin[3]) // 2))
    drawing.straps += routed.straps
    drawing.vias += routed.vias
    return routed


# ----------------------------------------------------------------------
# One connection
# ----------------------------------------------------------------------
def _plan_connection(kit, connection, plan, layers, via_up, routed):
    net = connection.net
    horizontal, vertical = layers["horizontal"], layers["vertical"]
    if not connection.pins:
        raise RouteError(f"net '{net}' has no pin to route")
    if not connection.port:
        _plan_internal(kit, connection, plan, layers, routed)
        return
    if net not in plan.lanes:
        raise RouteError(f"net '{net}' has no trunk lane, so its pins cannot be reached")

    # tracks, one per pin row
    rows = {}
    for pin in connection.pins:
        if pin.layer not in layers["pins"]:
            raise RouteError(f"net '{net}': pin on {pin.layer}, which the kit table does not route from")
        rows.setdefault((pin.box[1] + pin.box[3]) // 2, []).append(pin)

    # the trunk holds the crossing cuts of its busiest track side by side
    lane = plan.lanes[net]
    busiest = max(needed_cuts(kit, via_up, carried_current(pins)) for pins in rows.values())
    up_size = kit.rule(f"{via_up}_size")
    lane_cuts = busiest * up_size + (busiest - 1) * kit.rule(f"{via_up}_space") \
        + 2 * kit.rule(f"{vertical}_{via_up}_enclosure")
    trunk_width = max(needed_width(kit, vertical, connection.current_a, [via_up]), kit.snap_up(lane_cuts))
    if trunk_width > plan.lane_room:
        raise RouteError(f"net '{net}' needs a {trunk_width} nm trunk for {connection.current_a * 1e6:.1f} uA, "
                         f"wider than its {plan.lane_room} nm lane")
    trunk_left, trunk_right = lane, lane + trunk_width
    up_end = kit.rule(f"{horizontal}_{via_up}_enclosure_one")

    lowest = None
    for y, pins in sorted(rows.items()):
        current = carried_current(pins)
        try:
            downs = sorted({kit.cut_between(pin.layer, horizontal) for pin in pins})
        except KitError as error:
            raise RouteError(f"net '{net}': a pin cannot be reached: {error}") from error
        width = needed_width(kit, horizontal, current, downs + [via_up])
        if width > plan.track_room:
            raise RouteError(f"net '{net}' needs a {width} nm track for {current * 1e6:.1f} uA, wider than "
                             f"the {plan.track_room} nm that the channel leaves")
        half = width // 2
        crossing = (trunk_left, y - half, trunk_right, y - half + width)
        cuts = _cuts_at(kit, via_up, crossing, current, net)
        track = (plan.start_x, y - half, kit.snap_up(max(cut[2] for cut in cuts) + up_end), y - half + width)
        routed.straps.append(Strap(net, horizontal, track, current))
        for pin in pins:
            if pin.box[0] < track[0] or pin.box[2] > trunk_left:
                raise RouteError(f"net '{net}': pin at {pin.box} lies outside its track from {track[0]} to "
                                 f"the trunk at {trunk_left}, so it cannot be reached")
            try:
                down = kit.cut_between(pin.layer, horizontal)
            except KitError as error:
                raise RouteError(f"net '{net}': pin on {pin.layer} cannot be reached: {error}") from error
            routed.vias.append(ViaGroup(net, down, _cuts_at(kit, down, pin.box, pin.current_a, net), pin.current_a))
        routed.vias.append(ViaGroup(net, via_up, cuts, current))
        lowest = track[1] if lowest is None else min(lowest, track[1])

    # trunk and port
    bottom = kit.snap_down(lowest - kit.rule(f"{vertical}_{via_up}_enclosure"))
    routed.straps.append(Strap(net, vertical, (trunk_left, bottom, trunk_right, plan.port_top),
                               connection.current_a))
    routed.ports[net] = (vertical, (trunk_left, plan.port_top - plan.port_size, trunk_right, plan.port_top))


def _plan_internal(kit, connection, plan, layers, routed):
    """One track between the pins of a net without a port, which must all sit in one row."""
    net = connection.net
    horizontal = layers["horizontal"]
    rows = {(pin.box[1] + pin.box[3]) // 2 for pin in connection.pins}
    if len(rows) != 1:
        raise RouteError(f"net '{net}' has no port and its pins lie in {len(rows)} rows, so one track cannot "
                         f"reach them")
    y = rows.pop()
    current = max(pin.current_a for pin in connection.pins)
    try:
        downs = sorted({kit.cut_between(pin.layer, horizontal) for pin in connection.pins
                        if pin.layer in layers["pins"]})
    except KitError as error:
        raise RouteError(f"net '{net}': a pin cannot be reached: {error}") from error
    width = needed_width(kit, horizontal, current, downs)
    if width > plan.track_room:
        raise RouteError(f"net '{net}' needs a {width} nm track for {current * 1e6:.1f} uA, wider than "
                         f"the {plan.track_room} nm that the channel leaves")
    left = min(pin.box[0] for pin in connection.pins)
    right = max(pin.box[2] for pin in connection.pins)
    half = width // 2
    routed.straps.append(Strap(net, horizontal, (left, y - half, right, y - half + width), current))
    for pin in connection.pins:
        if pin.layer not in layers["pins"]:
            raise RouteError(f"net '{net}': pin on {pin.layer}, which the kit table does not route from")
        down = kit.cut_between(pin.layer, horizontal)
        routed.vias.append(ViaGroup(net, down, _cuts_at(kit, down, pin.box, pin.current_a, net), pin.current_a))


def _cuts_at(kit, cut, box, current_a, net):
    """Cuts for a current, in a row along the box's longer side, centred in the box."""
    size = kit.rule(f"{cut}_size")
    space = kit.rule(f"{cut}_space")
    count = needed_cuts(kit, cut, current_a)
    left, bottom, right, top = box
    along_x = right - left >= top - bottom
    room = (right - left) if along_x else (top - bottom)
    if count * size + (count - 1) * space > room or min(right - left, top - bottom) < size:
        raise RouteError(f"net '{net}': {count} {cut} cuts for {current_a * 1e6:.1f} uA do not fit in {box}")
    span = count * size + (count - 1) * space
    start_x = kit.snap_down((left + right - (span if along_x else size)) // 2)
    start_y = kit.snap_down((bottom + top - (size if along_x else span)) // 2)
    cuts = []
    for index in range(count):
        x = start_x + (index * (size + space) if along_x else 0)
        y = start_y + (0 if along_x else index * (size + space))
        cuts.append((x, y, x + size, y + size))
    return cuts


# ----------------------------------------------------------------------
# Shorts
# ----------------------------------------------------------------------
def _refuse_shorts(kit, routed):
    by_layer = {}
    for strap in routed.straps:
        by_layer.setdefault(strap.layer, {}).setdefault(strap.net, db.Region()).insert(db.Box(*strap.box))
    for layer, nets in by_layer.items():
        space = kit.rule(f"{layer}_space")
        names = sorted(nets)
        for index, net in enumerate(names):
            grown = nets[net].merged().sized(space - 1)
            for other in names[index + 1:]:
                if not (grown & nets[other]).is_empty():
                    raise RouteError(f"nets '{net}' and '{other}' would short or come closer than {space} nm "
                                     f"on {layer}")
