# ----------------------------------------------------------------------
# contacts.py
# Contact stacks from diffusion, tap and poly to metal1
# ----------------------------------------------------------------------

from .drawing import bounds, cut_array


def has_local(kit):
    """A kit with local interconnect lands its contacts on it, and climbs to metal1 through local vias."""
    return kit.has_layer("local")


def land_column(drawing, cell, contacts):
    """The stack over a column of contacts, up to a metal1 strap; returns the strap."""
    kit = drawing.kit
    rule = kit.rule
    left, bottom, right, top = bounds(contacts)
    if not has_local(kit):
        enclosure = rule("metal1_contact_enclosure_one")
        return drawing.box(cell, "metal1", left - enclosure, bottom - enclosure, right + enclosure, top + enclosure)

    extension = rule("local_contact_enclosure_one")
    strip = drawing.box(cell, "local", left, bottom - extension, right, top + extension)
    vias = cut_array(drawing, cell, "local_via", strip, rule("local_via_size"), rule("local_via_space"), 0, 0)
    _, via_bottom, _, via_top = bounds(vias)
    enclosure = rule("metal1_local_via_enclosure_one")
    return drawing.box(cell, "metal1", left - enclosure, via_bottom - enclosure, right + enclosure, via_top + enclosure)


def pad_inset(kit):
    """How far a gate pad's cuts sit inside the pad's metal1."""
    if has_local(kit):
        return kit.rule("metal1_local_via_enclosure_one")
    return kit.rule("metal1_contact_enclosure_one")


def pad_height(kit):
    if has_local(kit):
        return kit.rule("local_via_size") + 2 * kit.rule("metal1_local_via_enclosure_one")
    return kit.rule("contact_size") + 2 * kit.rule("metal1_contact_enclosure_one")


def pad_least_width(kit):
    """The narrowest gate pad: one cut with its enclosure, and the metal1 area rule."""
    cut = max(kit.rule("contact_size"), kit.rule("local_via_size") if has_local(kit) else 0)
    area_nm2 = round(kit.area_um2("metal1_area") * 1e6)
    return max(cut + 2 * pad_inset(kit), kit.snap_up(-(-area_nm2 // pad_height(kit))))


def land_pad(drawing, cell, pad_left, pad_right, row_y):
    """Gate contacts in a row under one metal1 pad; returns the pad.

    The contacts sit on the gate bar at row_y, between pad_left and
    pad_right.
    """
    kit = drawing.kit
    rule = kit.rule
    size = rule("contact_size")
    inset = pad_inset(kit)
    region = (pad_left + inset, row_y, pad_right - inset, row_y + size)
    contacts = cut_array(drawing, cell, "contact", region, size, rule("contact_space"), 0, 0)
    contact_left, _, contact_right, _ = bounds(contacts)

    if kit.has_layer("poly_contact_mark"):
        mark = rule("mark_poly_contact_enclosure")
        drawing.box(cell, "poly_contact_mark", contact_left - mark, row_y - mark, contact_right + mark,
                    row_y + size + mark)

    if has_local(kit):
        extension = rule("local_contact_enclosure_one")
        local = drawing.box(cell, "local", contact_left - extension, row_y, contact_right + extension, row_y + size)
        span = (max(local[0], region[0]), row_y, min(local[2], region[2]), row_y + size)
        vias = cut_array(drawing, cell, "local_via", span, rule("local_via_size"), rule("local_via_space"), 0, 0)
        _, bottom, _, top = bounds(vias)
    else:
        bottom, top = row_y, row_y + size
    middle = (bottom + top) // 2
    half = pad_height(kit) // 2
    return drawing.box(cell, "metal1", pad_left, middle - half, pad_right, middle + half)


def contacted_tap(drawing, cell, box, trim_ends=False):
    """A tap strip with its contacts and metal1 over the whole strip.

    With trim_ends the cuts keep clear of the strip's two ends along its
    length, where another strip contacts the corner.
    """
    kit = drawing.kit
    rule = kit.rule
    enclosure = rule("tap_contact_enclosure_one")
    drawing.box(cell, "tap", *box)
    drawing.box(cell, "metal1", *box)
    left, bottom, right, top = box
    if trim_ends:
        if right - left < top - bottom:
            bottom, top = bottom + enclosure, top - enclosure
        else:
            left, right = left + enclosure, right - enclosure
    region = (left, bottom, right, top)
    cut_array(drawing, cell, "contact", region, rule("contact_size"), rule("contact_space"), enclosure, enclosure)
    if has_local(kit):
        drawing.box(cell, "local", *box)
        via_enclosure = rule("metal1_local_via_enclosure_one")
        cut_array(drawing, cell, "local_via", region, rule("local_via_size"), rule("local_via_space"),
                  via_enclosure, via_enclosure)
