# ----------------------------------------------------------------------
# mos.py
# Own MOS generator with fingers, gate bar and straps
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from ..kits import KitError
from .drawing import DrawingError, bounds, cut_array

# Extra clearance above the minimum, so that the gate contacts keep a margin
# to both the diffusion (licon.14) and the gate (npc.4) after rounding.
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
    clearance = max(kit.rule("poly_licon_diff_space"),
                    kit.rule("npc_gate_space") + kit.rule("npc_poly_licon_enclosure"))
    return width + clearance + GATE_ROW_MARGIN


def draw_mos(drawing, kind, width, length, fingers=1, gate_row_y=None):
    """Draw a MOS of a kit kind with its diffusion's lower-left corner at the origin.

    Columns alternate source and drain from the left, and the gates join in a
    poly bar above the diffusion. Each gate gets a met1 pad between the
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
    margin = rule("implant_diff_enclosure")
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
    licon = rule("licon_size")
    gate_space = rule("licon_gate_space")
    outer = kit.snap_up(max(rule("diff_licon_enclosure_one"), rule("diff_gate_extension") - licon - gate_space))

    columns = []
    gates = []
    x = outer
    for finger in range(fingers + 1):
        columns.append(x)
        if finger == fingers:
            break
        gate_left = x + licon + gate_space
        gates.append((gate_left, gate_left + length))
        x = gate_left + length + gate_space
    return columns, gates, columns[-1] + licon + outer


def _draw_column(drawing, cell, left, width):
    """Contacts, li strip and met1 strap of one source or drain column."""
    rule = drawing.kit.rule
    licon = rule("licon_size")
    contacts = cut_array(drawing, cell, "licon", (left, 0, left + licon, width),
                         licon, rule("licon_space"), 0, rule("diff_licon_enclosure_one"))
    _, contact_bottom, _, contact_top = bounds(contacts)
    li_extension = rule("li_licon_enclosure_one")
    li_strip = drawing.box(cell, "li", left, contact_bottom - li_extension, left + licon, contact_top + li_extension)
    mcons = cut_array(drawing, cell, "mcon", li_strip, rule("mcon_size"), rule("mcon_space"), 0, 0)
    _, mcon_bottom, _, mcon_top = bounds(mcons)
    enclosure = rule("met1_mcon_enclosure_one")
    return drawing.box(cell, "met1", left - enclosure, mcon_bottom - enclosure,
                       left + licon + enclosure, mcon_top + enclosure)


def _pad_slots(kit, gates, straps):
    """Pad boxes between the straps either side of each gate, or None where one does not fit."""
    rule = kit.rule
    strap_space = rule("met1_space")
    least = rule("mcon_size") + 2 * rule("met1_mcon_enclosure_one")
    slots = []
    for index in range(len(gates)):
        pad_left = straps[index][2] + strap_space
        pad_right = straps[index + 1][0] - strap_space
        if pad_right - pad_left < least:
            return None
        slots.append((pad_left, pad_right))
    return slots


def _draw_gates(drawing, cell, gates, straps, gate_row_y):
    """Gate poly, the bar, its contacts and the met1 pads; returns pads, left extent and bar top."""
    kit = drawing.kit
    rule = kit.rule
    licon = rule("licon_size")
    endcap = rule("poly_gate_endcap")
    poly_enclosure = rule("poly_licon_enclosure_one")
    side = rule("poly_licon_enclosure")
    enclosure = rule("met1_mcon_enclosure_one")
    li_extension = rule("li_licon_enclosure_one")
    npc = rule("npc_poly_licon_enclosure")
    bar_bottom = gate_row_y - poly_enclosure
    bar_top = gate_row_y + licon + poly_enclosure
    for gate_left, gate_right in gates:
        drawing.box(cell, "poly", gate_left, -endcap, gate_right, bar_bottom)

    slots = _pad_slots(kit, gates, straps)
    if slots is None:
        # Gates too short for a pad between the straps share one pad left of
        # the source strap, so that every strap can still run straight up.
        pad_right = straps[0][0] - rule("met1_space")
        pad_left = pad_right - licon - 2 * enclosure
        contact_left = pad_left + enclosure
        head_left = contact_left - side
        drawing.box(cell, "poly", head_left, bar_bottom, gates[-1][1], bar_top)
        gate_contacts = [drawing.box(cell, "licon", contact_left, gate_row_y, contact_left + licon, gate_row_y + licon)]
        slots = [(pad_left, pad_right)]
    else:
        drawing.box(cell, "poly", gates[0][0], bar_bottom, gates[-1][1], bar_top)
        gate_contacts = []
        for gate_left, gate_right in gates:
            if gate_right - gate_left - 2 * side >= licon:
                gate_contacts += cut_array(drawing, cell, "licon", (gate_left, gate_row_y, gate_right,
                                                                    gate_row_y + licon),
                                           licon, rule("licon_space"), side, 0)
        if not gate_contacts:
            gate_contacts = cut_array(drawing, cell, "licon",
                                      (gates[0][0], gate_row_y, gates[-1][1], gate_row_y + licon),
                                      licon, rule("licon_space"), side, 0)

    contact_left, _, contact_right, _ = bounds(gate_contacts)
    drawing.box(cell, "li", contact_left - li_extension, gate_row_y, contact_right + li_extension, gate_row_y + licon)
    npc_box = drawing.box(cell, "npc", contact_left - npc, gate_row_y - npc, contact_right + npc,
                          gate_row_y + licon + npc)

    pads = []
    for pad_left, pad_right in slots:
        mcons = cut_array(drawing, cell, "mcon", (pad_left + enclosure, gate_row_y, pad_right - enclosure,
                                                  gate_row_y + licon),
                          rule("mcon_size"), rule("mcon_space"), 0, 0)
        _, mcon_bottom, _, mcon_top = bounds(mcons)
        pads.append(drawing.box(cell, "met1", pad_left, mcon_bottom - enclosure, pad_right, mcon_top + enclosure))
    left = min(0, npc_box[0], contact_left - li_extension, pads[0][0])
    return pads, left, bar_top


def _well_box(kit, diff, enclosure):
    """The diffusion grown by the well enclosure, and on to the well's minimum width."""
    left, bottom, right, top = diff[0] - enclosure, diff[1] - enclosure, diff[2] + enclosure, diff[3] + enclosure
    least = kit.rule("nwell_width")
    grow_x = kit.snap_up(-(-max(0, least - (right - left)) // 2))
    grow_y = kit.snap_up(-(-max(0, least - (top - bottom)) // 2))
    return left - grow_x, bottom - grow_y, right + grow_x, top + grow_y
