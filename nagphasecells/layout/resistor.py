# ----------------------------------------------------------------------
# resistor.py
# Own poly resistor with contacted heads
# ----------------------------------------------------------------------

from dataclasses import dataclass

from ..kits import KitError
from .contacts import land_column
from .drawing import DrawingError, cut_array


@dataclass
class Resistor:
    cell: object
    width: int
    length: int
    poly: tuple
    body: tuple
    pads: dict


def head_length(kit):
    rule = kit.rule
    resistor = kit.resistor()
    space = rule(resistor.head_space) if resistor.head_space else 0
    return space + rule("resistor_contact_length") + rule("resistor_contact_enclosure")


def draw_resistor(drawing, width, length):
    """Draw a poly resistor of the kit's kind, its body from y = 0 to the length.

    The body carries the kit's body marks, a head at each end holds a row
    of contacts up to a metal1 pad, and the kit's covers enclose the whole
    poly.
    """
    kit = drawing.kit
    rule = kit.rule
    try:
        resistor = kit.resistor()
        resistor.device(width / 1000.0)
    except KitError as error:
        raise DrawingError(f"resistor W = {width} nm: {error}") from error
    least = rule("resistor_width") if kit.has_rule("resistor_width") else rule("poly_width")
    if width < least or length <= 0 or not kit.on_grid(width) or not kit.on_grid(length):
        raise DrawingError(f"resistor W = {width} nm, L = {length} nm is off the grid or under the minimum")

    name = f"resistor_w{width}_l{length}"
    if drawing.has_cell(name):
        raise DrawingError(f"cell {name} is drawn twice")
    cell = drawing.cell(name)

    head = head_length(kit)
    poly = drawing.box(cell, "poly", 0, -head, width, length + head)
    body = (0, 0, width, length)

    # body marks and covers
    for layer, enclosure_rule in resistor.body_marks:
        side = rule(enclosure_rule) if enclosure_rule else 0
        drawing.box(cell, layer, -side, 0, width + side, length)
    for layer, enclosure_rule in resistor.covers:
        margin = rule(enclosure_rule)
        drawing.box(cell, layer, poly[0] - margin, poly[1] - margin, poly[2] + margin, poly[3] + margin)

    # heads
    space = rule(resistor.head_space) if resistor.head_space else 0
    contact_length = rule("resistor_contact_length")
    enclosure = rule("resistor_contact_enclosure")
    pads = {}
    for end, (near, far) in {"bottom": (-space - contact_length, -space),
                             "top": (length + space, length + space + contact_length)}.items():
        contacts = cut_array(drawing, cell, "contact", (0, near, width, far), rule("resistor_contact_width"),
                             rule("resistor_contact_space"), enclosure, 0, height=contact_length)
        pads[end] = land_column(drawing, cell, contacts)
    return Resistor(cell=cell, width=width, length=length, poly=poly, body=body, pads=pads)

