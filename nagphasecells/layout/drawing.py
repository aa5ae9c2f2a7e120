# ----------------------------------------------------------------------
# drawing.py
# Layout database, grid-checked boxes and cut arrays
# ----------------------------------------------------------------------

import klayout.db as db


class DrawingError(Exception):
    pass


class Drawing:
    """One klayout.db layout on a kit, with every coordinate in integer nm."""

    def __init__(self, kit):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu_um
        self._layers = {}
        self.straps = []
        self.vias = []

    def layer(self, key):
        if key not in self._layers:
            number, datatype = self.kit.layer(key)
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    def cell(self, name):
        existing = self.layout.cell(name)
        return existing if existing is not None else self.layout.create_cell(name)

    def has_cell(self, name):
        return self.layout.cell(name) is not None

    def _check_grid(self, *values):
        for value in values:
            if not isinstance(value, int):
                raise DrawingError(f"coordinate {value!r} is not an integer nm value")
            if not self.kit.on_grid(value):
                raise DrawingError(f"coordinate {value} nm is off the {self.kit.grid_nm} nm grid")

    def box(self, cell, key, left, bottom, right, top):
        self._check_grid(left, bottom, right, top)
        if right <= left or top <= bottom:
            raise DrawingError(f"empty box on {key}: ({left}, {bottom}, {right}, {top})")
        cell.shapes(self.layer(key)).insert(db.Box(left, bottom, right, top))
        return (left, bottom, right, top)

    def label(self, cell, key, text, x, y):
        self._check_grid(x, y)
        cell.shapes(self.layer(key)).insert(db.Text(text, db.Trans(x, y)))

    def place(self, parent, child, x, y):
        self._check_grid(x, y)
        return parent.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    def write(self, path, top):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.select_cell(top.cell_index())
        self.layout.write(str(path), options)


# ----------------------------------------------------------------------
# Cut arrays
# ----------------------------------------------------------------------
def fit_cuts(length, size, space):
    if length < size:
        return 0
    return 1 + (length - size) // (size + space)


def cut_array(drawing, cell, key, region, size, space, enclose_x, enclose_y, height=None):
    """Fill a region with cuts at the rule spacing, centred on the grid.

    Cuts are square unless a height is given. Returns the cut boxes. Raises
    when not one cut fits, because a contact that silently disappears
    leaves an open that only LVS would find.
    """
    height = height or size
    left, bottom, right, top = region
    inner_left, inner_right = left + enclose_x, right - enclose_x
    inner_bottom, inner_top = bottom + enclose_y, top - enclose_y
    columns = fit_cuts(inner_right - inner_left, size, space)
    rows = fit_cuts(inner_top - inner_bottom, height, space)
    if columns < 1 or rows < 1:
        raise DrawingError(f"no {key} cut fits in {region} with enclosure {enclose_x}/{enclose_y} nm")

    used_x = columns * size + (columns - 1) * space
    used_y = rows * height + (rows - 1) * space
    start_x = inner_left + drawing.kit.snap_down((inner_right - inner_left - used_x) // 2)
    start_y = inner_bottom + drawing.kit.snap_down((inner_top - inner_bottom - used_y) // 2)

    boxes = []
    for row in range(rows):
        for column in range(columns):
            x = start_x + column * (size + space)
            y = start_y + row * (height + space)
            boxes.append(drawing.box(cell, key, x, y, x + size, y + height))
    return boxes


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))
