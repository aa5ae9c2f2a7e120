# ----------------------------------------------------------------------
# lu_b.py
# Substrate-tie reach of N+ areas on SG13G2
# ----------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

from . import CheckError, built_gds, checked_kit
from .rings import place, plural, read_cell, refuse_layers
from ..kits import KitError

ROOT_FOLDER = Path(__file__).resolve().parent.parent.parent
RULE        = "ptap_reach"

# Distances are found on a grid ten times finer than the database unit,
# so that the polygon standing in for each disk adds less than a quarter
# of a database unit to the true circle.
FINE = 10


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------
def disk_around(radius):
    """A polygon holding the whole circle of the radius, at most two units outside it.

    The corners lie on the circumscribed polygon and are rounded away from
    the centre, so every point of the circle stays covered.
    """
    count = 8 * max(1, math.ceil(math.pi * math.sqrt(radius) / 8.0))
    corner = radius / math.cos(math.pi / count)
    points = []
    for k in range(count):
        angle = 2.0 * math.pi * k / count
        x = corner * math.cos(angle)
        y = corner * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)))
    return db.Polygon(points)


def grown(ties, radius):
    """The ties grown by a disk of the radius.

    Built as the ties, a band of the radius on either side of each edge and
    a disk on each corner: Region.minkowski_sum takes seconds on a guard
    ring with a hole, while this takes milliseconds.
    """
    disk = disk_around(radius)
    edges = ties.edges()
    parts = ties + edges.extended(0, 0, radius, radius, False)
    for edge in edges.each():
        parts.insert(disk.moved(edge.p1.x, edge.p1.y))
    return parts.merged()


def beyond(n_plus, ties, radius):
    """The part of N+ farther than the radius from every tie, all on the fine grid."""
    return n_plus - grown(ties, radius)


def farthest(n_plus, ties, start):
    """The largest distance from N+ to its nearest tie in fine units, within two of them.

    Bisects on the radius at which the grown ties first cover all of N+.
    """
    if n_plus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf

    # a start of zero never doubles, so the bracket would not end
    if start < 1:
        raise CheckError(f"search for the farthest N+ starts at {start} fine units, not at one or more")

    # bracket the distance
    low, high = 0, start
    while not beyond(n_plus, ties, high).is_empty():
        low, high = high, 2 * high

    # bisect
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------
def tie_regions(layout, cell, kit):
    """N+ Activ outside the wells, and the substrate ties, both on the fine grid.

    A substrate tie is pSD Activ outside the wells that holds at least one
    Cont. The kit's deck counts any pSD Activ outside NWell as a tie; an
    island without a contact ties nothing, so it does not count here.
    """
    if abs(layout.dbu - kit.dbu_um) > 1e-9:
        raise CheckError(f"{cell.name}: database unit {layout.dbu} um is not the kit's {kit.dbu_um} um")

    def layers(key):
        index = layout.find_layer(*kit.layer(key))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    # kinds and wells
    try:
        nmos = kit.mos_kind("nmos")
        substrate = kit.tap_kind("substrate")
        well_keys = {kit.tap_kind(name).well for name in kit.table.get("taps", {})} - {None}
        if substrate.well is not None or not substrate.implant:
            raise CheckError(f"{cell.name}: kit '{kit.name}' substrate tap needs an implant and no well")

        wells = db.Region()
        for key in sorted(well_keys):
            wells += layers(key)

        # N+ and contacted ties
        activ = (layers("diff") + layers("tap")).merged()
        tie_implant = layers(substrate.implant)

        if nmos.implant:
            n_plus = activ & layers(nmos.implant)
        else:
            n_plus = activ - tie_implant
        n_plus -= wells
        ties = ((activ & tie_implant) - wells).merged().overlapping(layers("contact"))
    except KitError as error:
        raise CheckError(f"{cell.name}: {error}") from error

    scale = db.ICplxTrans(FINE)
    return n_plus.merged().transformed(scale), ties.transformed(scale)


def reach_of(kit):
    """The tie reach in fine units, and its cite."""
    try:
        value, cite = kit.rule_um(RULE), kit.cite(RULE)
    except KitError as error:
        raise CheckError(str(error)) from error

    # Refuse a reach off the database unit. One under a unit would round
    # to zero, from which farthest() never brackets.
    units = value / kit.dbu_um
    if abs(units - round(units)) > 1e-6:
        raise CheckError(f"kit '{kit.name}': rule '{RULE}' = {value} um is not a whole number of database units")
    if not isinstance(cite, str) or not cite.strip():
        raise CheckError(f"kit '{kit.name}': rule '{RULE}' has no cite")
    return int(round(units)) * FINE, cite


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------
def measure(layout, cell, kit):
    """The largest distance in um from any N+ point outside the wells to its nearest tie.

    Zero when the cell has no such N+, infinite when it has N+ but no tie.
    """
    n_plus, ties = tie_regions(layout, cell, kit)
    reach, _ = reach_of(kit)
    return farthest(n_plus, ties, reach) * layout.dbu / FINE


def check_cell(layout, cell, kit):
    """Faults of N+ areas with any part beyond the tie reach, the farthest first."""
    refuse_layers(layout, cell, kit, ("nsd_block", "pwell_block", "digisub"), "LU.b")
    n_plus, ties = tie_regions(layout, cell, kit)
    reach, cite = reach_of(kit)
    unit = layout.dbu / FINE
    if n_plus.is_empty():
        return []

    areas = sorted(n_plus.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if ties.is_empty():
        return [f"{cell.name}: no contacted substrate tie for {plural(len(areas), 'N+ Activ area')}, "
                f"first at {place(areas[0].bbox(), unit)} ({cite})"]

    # areas beyond the reach
    found = []
    far = beyond(n_plus, ties, reach)
    for polygon in areas:
        area = db.Region(polygon)
        part = far & area
        if part.is_empty():
            continue
        distance = farthest(area, ties, reach)
        found.append((distance, f"{cell.name}: N+ Activ at {place(polygon.bbox(), unit)} lies up to "
                                f"{distance * unit:.3f} um from a substrate tie, beyond {reach * unit:.3f} um "
                                f"over {part.area() * unit * unit:.3g} um2 at {place(part.bbox(), unit)} ({cite})"))
    return [fault for _, fault in sorted(found, key=lambda pair: -pair[0])]


# ----------------------------------------------------------------------
# Built cells of a kit
# ----------------------------------------------------------------------
def read_gds(path):
    """The layout and its single top cell, named after the file."""
    layout, cell = read_cell(path, Path(path).stem)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells, not one")
    return layout, cell


def run(kit_name, build_folder):
    kit = checked_kit(kit_name)
    reach_of(kit)
    paths = built_gds(build_folder)

    faults = []
    worst = (0.0, None)
    for path in paths:
        layout, cell = read_gds(path)
        faults += check_cell(layout, cell, kit)
        distance = measure(layout, cell, kit)
        if distance > worst[0]:
            worst = (distance, cell.name)
    return faults, kit, len(paths), worst


def check_kit(kit_name, build_folder=None):
    """Faults over every built cell of a kit."""
    build_folder = Path(build_folder) if build_folder else ROOT_FOLDER / "build" / kit_name / "gds"
    faults, _, _, _ = run(kit_name, build_folder)
    return faults


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def command(kit_name, build_folder=None):
    build_folder = Path(build_folder) if build_folder else ROOT_FOLDER / "build" / kit_name / "gds"
    try:
        faults, kit, cells, (distance, worst_cell) = run(kit_name, build_folder)
    except CheckError as error:
        print(f"check-lu-b: {error}", file=sys.stderr)
        return 1

    if faults:
        for fault in faults:
            print(f"check-lu-b: {fault}", file=sys.stderr)
        return 1
    reach, _ = reach_of(kit)
    if worst_cell is None:
        worst = "no N+ Activ outside the wells"
    else:
        worst = f"farthest N+ Activ {distance:.3f} um from a substrate tie in {worst_cell}"
    print(f"check-lu-b: {kit_name}: {plural(cells, 'cell')}, {worst}, "
          f"reach {reach * kit.dbu_um / FINE:.3f} um")
    return 0
