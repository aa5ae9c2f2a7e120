# ----------------------------------------------------------------------
# mos.py
# Own MOS generator with fingers, gate bar and straps
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from ..kits import KitError
from .contacts import land_column, land_pad, pad_inset, pad_least_width
from .drawing import DrawingError, cut_array

# Extra clearance above the minimum, so that the gate contacts keep a margin
# to the diffusion, and their mark to the gate, after rounding.
GATE_ROW_MARGIN = 10


@dataclass
class Mos:
    cell: object
    kind: str
    width: int
    length: int
    fingers: int
    diff: tuple
    gate_row_y: int
    poly_top: int
    implant: tuple
    well: tuple = None
    left: int = 0
    terminals: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)


def default_gate_row(kit, width):
    clearance = kit.rule("poly_contact_diff_space")
    if kit.has_layer("poly_contact_mark"):
        clearance = max(clearance, kit.rule("mark_gate_space") + kit.rule("mark_poly_contact_enclosure"))
    return width + clearance + GATE_ROW_MARGIN


def implant_enclosure(kit):
    """A device's implant around its diffusion, and around its gate where the kit asks for more."""
    margin = kit.rule("implant_diff_enclosure")
    if kit.has_rule("implant_gate_enclosure"):
        margin = max(margin, kit.rule("implant_gate_enclosure"))
    return margin


def draw_mos(drawing, kind, width, length, fingers=1, gate_row_y=None):
    """Draw a MOS of a kit kind with its diffusion's lower-left corner at the origin.

    Columns alternate source and drain from the left, and the gates join in a
    poly bar above the diffusion. Each gate gets a metal1 pad between the
    straps where it fits; a gate too short for that gets one pad at the left
    end of the bar instead. A kind with a well gets its well around the
    diffusion; its well tie is the caller's.
    """
    kit = drawing.kit
    rule = kit.rule
    try:
        device_kind = kit.mos_kind(kind)
    except KitError as error:
        raise DrawingError(f"MOS kind '{kind}' is not drawn by this generator: {error}") from error
    if fingers < 1:
        raise DrawingError("a MOS needs at least one finger")
    if width < rule("diff_width") or length < rule("poly_width"):
        raise DrawingError(f"{kind} W={width} nm L={length} nm is under the minimum")
    for value in (width, length):
        if not kit.on_grid(value):
            raise DrawingError(f"{kind} size {value} nm is off the grid")

    default_row = default_gate_row(kit, width)
    if gate_row_y is None:
        gate_row_y = default_row
    if gate_row_y < default_row:
        raise DrawingError(f"gate row at {gate_row_y} nm is closer than {default_row} nm to the diffusion")

    name = f"{kind}_w{width}_l{length}_nf{fingers}_g{gate_row_y}"
    if drawing.has_cell(name):
        raise DrawingError(f"cell {name} is drawn twice")
    cell = drawing.cell(name)

    columns, gates, diff_right = _columns(kit, length, fingers)

    # diffusion, implant and well
    drawing.box(cell, "diff", 0, 0, diff_right, width)
    implant = None
    if device_kind.implant:
        margin = implant_enclosure(kit)
        implant = drawing.box(cell, device_kind.implant, -margin, -margin, diff_right + margin, width + margin)
    well = None
    if device_kind.well:
        well = drawing.box(cell, device_kind.well, *_well_box(kit, (0, 0, diff_right, width), device_kind.well_enclosure))

    straps = [_draw_column(drawing, cell, left, width) for left in columns]
    pads, left, bar_top = _draw_gates(drawing, cell, gates, straps, gate_row_y)

    terminals = {
        "S": straps[0::2],
        "D": straps[1::2],
        "G": pads,
    }
    gate_boxes = [(gate_left, 0, gate_right, width) for gate_left, gate_right in gates]
    return Mos(cell=cell, kind=kind, width=width, length=length, fingers=fingers,
               diff=(0, 0, diff_right, width), gate_row_y=gate_row_y, poly_top=bar_top,
               implant=implant, well=well, left=left, terminals=terminals, gates=gate_boxes)


# ----------------------------------------------------------------------
# Columns and gates
# ----------------------------------------------------------------------
def _columns(kit, length, fingers):
    rule = kit.rule
    size = rule("contact_size")
    gate_space = rule("contact_gate_space")
    outer = rule("diff_contact_enclosure_one")
    if kit.has_rule("diff_gate_extension"):
        outer = max(outer, rule("diff_gate_extension") - size - gate_space)
    outer = kit.snap_up(outer)

    columns = []
    gates = []
    x = outer
    for finger in range(fingers + 1):
        columns.append(x)
        if finger == fingers:
            break
        gate_left = x + size + gate_space
        gates.append((gate_left, gate_left + length))
        x = gate_left + length + gate_space
    return columns, gates, columns[-1] + size + outer


def _draw_column(drawing, cell, left, width):
    """Contacts and the stack up to the metal1 strap of one source or drain column."""
    rule = drawing.kit.rule
    size = rule("contact_size")
    contacts = cut_array(drawing, cell, "contact", (left, 0, left + size, width),
                         size, rule("contact_space"), 0, rule("diff_contact_enclosure_one"))
    return land_column(drawing, cell, contacts)


def _pad_slots(kit, gates, straps):
    """Pad spans between the straps either side of each gate, or None where one does not fit."""
    strap_space = kit.rule("metal1_space")
    least = pad_least_width(kit)
    slots = []
    for index in range(len(gates)):
        pad_left = straps[index][2] + strap_space
        pad_right = straps[index + 1][0] - strap_space
        if pad_right - pad_left < least:
            return None
        slots.append((pad_left, pad_right))
    return slots


def _draw_gates(drawing, cell, gates, straps, gate_row_y):
    """Gate poly, the bar, its contacts and the metal1 pads; returns pads, left extent and bar top."""
    kit = drawing.kit
    rule = kit.rule
    size = rule("contact_size")
    endcap = rule("poly_gate_endcap")
    poly_enclosure = rule("poly_contact_enclosure_one")
    bar_bottom = gate_row_y - poly_enclosure
    bar_top = gate_row_y + size + poly_enclosure
    for gate_left, gate_right in gates:
        drawing.box(cell, "poly", gate_left, -endcap, gate_right, bar_bottom)

    slots = _pad_slots(kit, gates, straps)
    bar_left = gates[0][0]
    if slots is None:
        # Gates too short for a pad between the straps share one pad left of
        # the source strap, so that every strap can still run straight up.
        pad_right = straps[0][0] - rule("metal1_space")
        pad_left = pad_right - pad_least_width(kit)
        contact_left = kit.snap_down((pad_left + pad_right - size) // 2)
        bar_left = min(bar_left, contact_left - rule("poly_contact_enclosure"))
        slots = [(pad_left, pad_right)]
    drawing.box(cell, "poly", bar_left, bar_bottom, gates[-1][1], bar_top)

    pads = [land_pad(drawing, cell, pad_left, pad_right, gate_row_y) for pad_left, pad_right in slots]
    left = min(0, bar_left, pads[0][0])
    if kit.has_layer("local"):
        left = min(left, pads[0][0] + pad_inset(kit) - rule("local_contact_enclosure_one"))
    if kit.has_layer("poly_contact_mark"):
        left = min(left, pads[0][0] + pad_inset(kit) - rule("mark_poly_contact_enclosure"))
    return pads, left, bar_top


def _well_box(kit, diff, enclosure):
    """The diffusion grown by the well enclosure, and on to the well's minimum width."""
    left, bottom, right, top = diff[0] - enclosure, diff[1] - enclosure, diff[2] + enclosure, diff[3] + enclosure
    least = kit.rule("nwell_width")
    grow_x = kit.snap_up(-(-max(0, least - (right - left)) // 2))
    grow_y = kit.snap_up(-(-max(0, least - (top - bottom)) // 2))
    return left - grow_x, bottom - grow_y, right + grow_x, top + grow_y
