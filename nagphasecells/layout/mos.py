# ----------------------------------------------------------------------
# mos.py
# Own MOS generator with fingers, gate bar and straps
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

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
    terminals: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)


def default_gate_row(kit, width):
    clearance = max(kit.rule("poly_licon_diff_space"),
                    kit.rule("npc_gate_space") + kit.rule("npc_poly_licon_enclosure"))
    return width + clearance + GATE_ROW_MARGIN


def draw_mos(drawing, kind, width, length, fingers=1, gate_row_y=None):
    """Draw an NMOS with its diffusion's lower-left corner at the origin.

    Columns alternate source and drain from the left. The gates join in a poly
    bar above the diffusion, with one met1 gate pad over the middle of each gate.
    """
    kit = drawing.kit
    rule = kit.rule
    # A PMOS needs its n-well and well tie, which are not drawn here yet
    if kind != "nmos":
        raise DrawingError(f"MOS kind '{kind}' is not drawn by this generator")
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

    licon = rule("licon_size")
    gate_space = rule("licon_gate_space")
    outer = max(rule("diff_licon_enclosure_one"), rule("diff_gate_extension") - licon - gate_space)
    outer = kit.snap_up(outer)

    # column and gate positions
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
    diff_right = columns[-1] + licon + outer

    # diffusion and implant
    drawing.box(cell, "diff", 0, 0, diff_right, width)
    margin = rule("implant_diff_enclosure")
    implant = drawing.box(cell, "nsdm", -margin, -margin, diff_right + margin, width + margin)

    # source and drain columns
    straps = []
    for left in columns:
        contacts = cut_array(drawing, cell, "licon", (left, 0, left + licon, width),
                             licon, rule("licon_space"), 0, rule("diff_licon_enclosure_one"))
        _, contact_bottom, _, contact_top = bounds(contacts)
        li_extension = rule("li_licon_enclosure_one")
        li_strip = drawing.box(cell, "li", left, contact_bottom - li_extension,
                               left + licon, contact_top + li_extension)
        mcons = cut_array(drawing, cell, "mcon", li_strip, rule("mcon_size"), rule("mcon_space"), 0, 0)
        _, mcon_bottom, _, mcon_top = bounds(mcons)
        enclosure = rule("met1_mcon_enclosure_one")
        straps.append(drawing.box(cell, "met1", left - enclosure, mcon_bottom - enclosure,
                                  left + licon + enclosure, mcon_top + enclosure))

    # gate poly and bar
    endcap = rule("poly_gate_endcap")
    poly_enclosure = rule("poly_licon_enclosure_one")
    bar_bottom = gate_row_y - poly_enclosure
    bar_top = gate_row_y + licon + poly_enclosure
    for left, right in gates:
        drawing.box(cell, "poly", left, -endcap, right, bar_bottom)
    drawing.box(cell, "poly", gates[0][0], bar_bottom, gates[-1][1], bar_top)

    # gate contacts
    gate_contacts = []
    side = rule("poly_licon_enclosure")
    for left, right in gates:
        if right - left - 2 * side >= licon:
            gate_contacts += cut_array(drawing, cell, "licon", (left, gate_row_y, right, gate_row_y + licon),
                                       licon, rule("licon_space"), side, 0)
    if not gate_contacts:
        gate_contacts = cut_array(drawing, cell, "licon",
                                  (gates[0][0], gate_row_y, gates[-1][1], gate_row_y + licon),
                                  licon, rule("licon_space"), side, 0)
    contact_left, _, contact_right, _ = bounds(gate_contacts)
    li_extension = rule("li_licon_enclosure_one")
    drawing.box(cell, "li", contact_left - li_extension, gate_row_y, contact_right + li_extension, gate_row_y + licon)
    npc = rule("npc_poly_licon_enclosure")
    drawing.box(cell, "npc", contact_left - npc, gate_row_y - npc, contact_right + npc, gate_row_y + licon + npc)

    # gate pads, clear of the straps either side
    pads = []
    strap_space = rule("met1_space")
    enclosure = rule("met1_mcon_enclosure_one")
    for index, (left, right) in enumerate(gates):
        pad_left = straps[index][2] + strap_space
        pad_right = straps[index + 1][0] - strap_space
        if pad_right - pad_left < rule("mcon_size") + 2 * enclosure:
            raise DrawingError(f"L={length} nm leaves no room for a gate pad between the straps")
        mcons = cut_array(drawing, cell, "mcon", (pad_left + enclosure, gate_row_y, pad_right - enclosure,
                                                  gate_row_y + licon),
                          rule("mcon_size"), rule("mcon_space"), 0, 0)
        _, mcon_bottom, _, mcon_top = bounds(mcons)
        pads.append(drawing.box(cell, "met1", pad_left, mcon_bottom - enclosure, pad_right, mcon_top + enclosure))

    terminals = {
        "S": straps[0::2],
        "D": straps[1::2],
        "G": pads,
    }
    gate_boxes = [(left, 0, right, width) for left, right in gates]
    return Mos(cell=cell, kind=kind, width=width, length=length, fingers=fingers,
               diff=(0, 0, diff_right, width), gate_row_y=gate_row_y, poly_top=bar_top,
               implant=implant, terminals=terminals, gates=gate_boxes)
