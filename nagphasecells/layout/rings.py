# ----------------------------------------------------------------------
# rings.py
# Substrate guard ring of contacted p-tap
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .drawing import cut_array


@dataclass
class Ring:
    inner: tuple
    outer: tuple
    width: int
    sides: dict


def ring_width(kit):
    return kit.rule("licon_size") + 2 * kit.rule("tap_licon_enclosure_one")


def draw_substrate_ring(drawing, cell, inner, width=None):
    """Close a p-tap ring around the inner box, contacted up to met1 on every side."""
    kit = drawing.kit
    rule = kit.rule
    width = width or ring_width(kit)
    left, bottom, right, top = inner

    sides = {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top":    (left - width, top, right + width, top + width),
        "left":   (left - width, bottom, left, top),
        "right":  (right, bottom, right + width, top),
    }

    tap_enclosure = rule("tap_licon_enclosure_one")
    mcon_enclosure = rule("met1_mcon_enclosure_one")
    implant = rule("implant_diff_enclosure")
    for key in ("bottom", "top", "left", "right"):
        box = sides[key]
        drawing.box(cell, "tap", *box)
        drawing.box(cell, "li", *box)
        drawing.box(cell, "met1", *box)
        drawing.box(cell, "psdm", box[0] - implant, box[1] - implant, box[2] + implant, box[3] + implant)

        # vertical sides stop short of the corners, which the horizontal sides contact
        region = box if key in ("bottom", "top") else (box[0], box[1] + tap_enclosure, box[2], box[3] - tap_enclosure)
        cut_array(drawing, cell, "licon", region, rule("licon_size"), rule("licon_space"), tap_enclosure, tap_enclosure)
        cut_array(drawing, cell, "mcon", region, rule("mcon_size"), rule("mcon_space"), mcon_enclosure, mcon_enclosure)

    outer = (left - width, bottom - width, right + width, top + width)
    return Ring(inner=inner, outer=outer, width=width, sides=sides)
