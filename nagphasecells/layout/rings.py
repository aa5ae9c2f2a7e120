# ----------------------------------------------------------------------
# rings.py
# Substrate and well guard rings of contacted tap
# ----------------------------------------------------------------------

from dataclasses import dataclass

from .contacts import contacted_tap


@dataclass
class Ring:
    kind: str
    inner: tuple
    outer: tuple
    width: int
    sides: dict
    well: tuple = None


def ring_width(kit):
    return kit.rule("contact_size") + 2 * kit.rule("tap_contact_enclosure_one")


def draw_ring(drawing, cell, inner, kind="substrate", width=None):
    """Close a ring of tap around the inner box, contacted up to metal1 on every side.

    The tap kind comes from the kit table: a substrate ring sits in the
    substrate, and a well ring sits inside its own well, which covers the
    ring and everything inside it.
    """
    kit = drawing.kit
    tap = kit.tap_kind(kind)
    width = width or ring_width(kit)
    left, bottom, right, top = inner

    sides = {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top":    (left - width, top, right + width, top + width),
        "left":   (left - width, bottom, left, top),
        "right":  (right, bottom, right + width, top),
    }

    # vertical sides stop their cuts short of the corners, which the horizontal sides contact
    for key in ("bottom", "top", "left", "right"):
        box = sides[key]
        contacted_tap(drawing, cell, box, trim_ends=key in ("left", "right"))
        if tap.implant:
            implant = kit.rule("implant_diff_enclosure")
            drawing.box(cell, tap.implant, box[0] - implant, box[1] - implant, box[2] + implant, box[3] + implant)

    outer = (left - width, bottom - width, right + width, top + width)
    well = None
    if tap.well:
        margin = tap.well_enclosure
        well = drawing.box(cell, tap.well, outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    return Ring(kind=kind, inner=inner, outer=outer, width=width, sides=sides, well=well)


def draw_substrate_ring(drawing, cell, inner, width=None):
    return draw_ring(drawing, cell, inner, "substrate", width)
