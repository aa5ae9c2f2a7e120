# ----------------------------------------------------------------------
# centroid.py
# Weight-group centroids against the array centre
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import CheckError
from ..layout.mirror_array import DUMMY_GROUP, GROUP_PROPERTY, PITCH_PROPERTY


@dataclass
class GroupOffset:
    group: str
    units: int
    dx_nm: float
    dy_nm: float
    column_pitch_nm: int
    row_pitch_nm: int

    @property
    def ok(self):
        return abs(self.dx_nm) <= self.column_pitch_nm and abs(self.dy_nm) <= self.row_pitch_nm

    @property
    def excess(self):
        return max(abs(self.dx_nm) / self.column_pitch_nm, abs(self.dy_nm) / self.row_pitch_nm)


@dataclass
class CentroidResult:
    offsets: list

    @property
    def ok(self):
        return all(offset.ok for offset in self.offsets)

    @property
    def worst(self):
        return max(self.offsets, key=lambda offset: offset.excess)


def design_pitch(instance, child):
    """Column and row pitch (nm) of the grid that an instance was placed on, from its pitch property."""
    text = instance.property(PITCH_PROPERTY)
    if text is None:
        raise CheckError(f"instance of {child.name} carries no design pitch")
    try:
        column_pitch, row_pitch = (int(value) for value in str(text).split())
    except ValueError as error:
        raise CheckError(f"instance of {child.name} has a garbled design pitch '{text}'") from error
    if column_pitch <= 0 or row_pitch <= 0:
        raise CheckError(f"instance of {child.name} has a design pitch '{text}' that is not positive")
    return column_pitch, row_pitch


def measure(layout, cell, diff_layer, poly_layer):
    """Gate-area centroid of each group of a drawn array, against the centre of all its gates.

    Groups are read from the instances' group property and gates from the
    drawn diffusion and poly, so a unit of another width or a moved
    instance shifts its group. The pitches are the grid's own, which every
    instance carries, because a moved instance must not change the ruler
    that it is measured with.
    """
    gates_by_group = {}
    pitches = set()
    everything = db.Region()
    for instance in cell.each_inst():
        group = instance.property(GROUP_PROPERTY)
        if group is None:
            continue
        child = layout.cell(instance.cell_index)
        diff = db.Region(child.begin_shapes_rec(diff_layer))
        poly = db.Region(child.begin_shapes_rec(poly_layer))
        gates = (diff & poly).transformed(instance.trans)
        if gates.is_empty():
            raise CheckError(f"instance of {child.name} in group {group} has no gate")
        gates_by_group.setdefault(str(group), []).append(gates)
        pitches.add(design_pitch(instance, child))
        everything += gates

    units = {group: regions for group, regions in gates_by_group.items() if group != DUMMY_GROUP}
    if not units:
        raise CheckError(f"cell {cell.name} has no instance with a weight group")

    if len(pitches) != 1:
        raise CheckError(f"cell {cell.name} mixes design pitches {sorted(pitches)}")
    column_pitch, row_pitch = pitches.pop()
    frame = everything.bbox()
    centre_x = (frame.left + frame.right) / 2.0
    centre_y = (frame.bottom + frame.top) / 2.0

    offsets = []
    for group in sorted(units):
        area = sum_x = sum_y = 0.0
        for region in units[group]:
            for polygon in region.merged().each():
                box_area = polygon.area()
                centre = polygon.bbox().center()
                area += box_area
                sum_x += box_area * centre.x
                sum_y += box_area * centre.y
        offsets.append(GroupOffset(group=group, units=len(units[group]),
                                   dx_nm=sum_x / area - centre_x, dy_nm=sum_y / area - centre_y,
                                   column_pitch_nm=column_pitch, row_pitch_nm=row_pitch))
    return CentroidResult(offsets=offsets)


def check_gds(path, cell_name, kit):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    diff_layer = layout.find_layer(*kit.layer("diff"))
    poly_layer = layout.find_layer(*kit.layer("poly"))
    if diff_layer is None or poly_layer is None:
        raise CheckError(f"{path} has no diffusion or poly")
    return measure(layout, cell, diff_layer, poly_layer)


def report(result):
    lines = [f"{'group':<10} {'units':>5} {'dx/pitch':>9} {'dy/pitch':>9}  verdict"]
    for offset in result.offsets:
        lines.append(f"{offset.group:<10} {offset.units:>5} {offset.dx_nm / offset.column_pitch_nm:>9.3f} "
                     f"{offset.dy_nm / offset.row_pitch_nm:>9.3f}  {'pass' if offset.ok else 'FAIL'}")
    worst = result.worst
    lines.append(f"worst group {worst.group} at {worst.excess:.3f} pitch (limit 1)")
    return "\n".join(lines)
