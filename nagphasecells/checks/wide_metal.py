# ----------------------------------------------------------------------
# wide_metal.py
# Space beside wide metal lines on SG13G2
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import CheckError, built_gds, checked_kit
from .lu_b import read_gds
from .rings import place, plural, refuse_layers
from ..kits import KitError

ROOT_FOLDER = Path(__file__).resolve().parent.parent.parent
FIELDS      = ("layer", "width_um", "run_um", "space_um", "cite")
SHAPE       = "shape"

# Spaces are measured out to twice each rule, so that a passing cell
# still shows how close it came.
SEARCH = 2


# ----------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Rule:
    """One [[wide_metal]] entry, its lengths in database units."""
    layer: str
    width: int
    run: int
    space: int
    cite: str


def wide_rules(kit):
    """The kit's [[wide_metal]] entries, each checked for its fields."""
    entries = kit.table.get("wide_metal")
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"kit '{kit.name}': {kit.path.name} has no [[wide_metal]] entries")

    rules = []
    for number, entry in enumerate(entries, 1):
        # fields
        label = f"kit '{kit.name}': [[wide_metal]] entry {number}"
        if isinstance(entry, dict) and isinstance(entry.get("cite"), str):
            label += f" ({entry['cite']})"
        if not isinstance(entry, dict) or set(entry) != set(FIELDS):
            raise CheckError(f"{label} must hold just {', '.join(FIELDS)}")
        if not isinstance(entry["cite"], str) or not entry["cite"].strip():
            raise CheckError(f"{label} has no cite")
        if not isinstance(entry["layer"], str):
            raise CheckError(f"{label}: layer must be a layer name")
        try:
            kit.layer(entry["layer"])
        except KitError as error:
            raise CheckError(f"{label}: {error}") from error

        # lengths in database units
        lengths = {}
        for key in ("width_um", "run_um", "space_um"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise CheckError(f"{label}: {key} must be a positive number")
            units = value / kit.dbu_um
            if abs(units - round(units)) > 1e-6:
                raise CheckError(f"{label}: {key} = {value} is not a whole number of database units")
            lengths[key] = int(round(units))

        # Wide parts are found by shrinking half the width from each side.
        if lengths["width_um"] % 2:
            raise CheckError(f"{label}: width_um = {entry['width_um']} is not an even number of database units")
        if any(rule.cite == entry["cite"] for rule in rules):
            raise CheckError(f"{label}: another entry cites the same rule")
        rules.append(Rule(entry["layer"], lengths["width_um"], lengths["run_um"], lengths["space_um"], entry["cite"]))
    return rules


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Space:
    distance: int
    run: int
    box: db.Box


def wide_spaces(metal, rule, reach):
    """Spaces under the reach between a line wider than the rule's width and another shape, nearest first.

    Only the part of the run along the wide part of a line counts. A notch
    within one shape is no space here: the kit's deck measures these rules
    between shapes, and leaves notches to the plain space rules.
    """
    shapes = db.Region()
    for number, polygon in enumerate(metal.each_merged()):
        shapes.insert(db.PolygonWithProperties(polygon, {SHAPE: number}))

    # opening, shape by shape
    half = rule.width // 2
    wide = shapes.sized(-half).sized(half)

    # facing edges of different shapes
    pairs = shapes.separation_check(wide, reach,
                                    metrics=db.Region.Projection,
                                    min_projection=rule.run + 1,
                                    property_constraint=db.Region.DifferentPropertiesConstraint)

    # one space per pair of lines
    spaces = {}
    for pair in pairs.each():
        space = Space(pair.distance(), min(pair.first.length(), pair.second.length()), pair.bbox())
        spaces[(space.box, space.distance)] = space
    return sorted(spaces.values(), key=lambda space: (space.distance, space.box.left, space.box.bottom))


def metal_layers(layout, cell, kit):
    if abs(layout.dbu - kit.dbu_um) > 1e-9:
        raise CheckError(f"{cell.name}: database unit {layout.dbu} um is not the kit's {kit.dbu_um} um")
    flat = {}

    def layers(key):
        if key not in flat:
            index = layout.find_layer(*kit.layer(key))
            flat[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        return flat[key]
    return layers


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------
def nearest(layout, cell, kit):
    """Each rule with the nearest wide-line space within the search reach, or None."""
    layers = metal_layers(layout, cell, kit)
    found = []
    for rule in wide_rules(kit):
        spaces = wide_spaces(layers(rule.layer), rule, SEARCH * rule.space)
        found.append((rule, spaces[0] if spaces else None))
    return found


def measure(layout, cell, kit):
    """The smallest space in um beside a wide line over a long enough run, by rule cite.

    None where no wide line has a neighbour within twice the rule's space.
    """
    return {rule.cite: None if space is None else space.distance * layout.dbu
            for rule, space in nearest(layout, cell, kit)}


def check_cell(layout, cell, kit):
    """Faults of spaces under each wide-metal rule, the largest shortfall first.

    The deck leaves inductor areas out of TM2.bR, which this script does
    not, so a cell with an inductor mark cannot be judged here.
    """
    refuse_layers(layout, cell, kit, ("inductor",), "wide-metal spacing")
    layers = metal_layers(layout, cell, kit)
    dbu = layout.dbu
    found = []
    for rule in wide_rules(kit):
        for space in wide_spaces(layers(rule.layer), rule, rule.space):
            found.append((space.distance - rule.space, space.box.left, space.box.bottom,
                          f"{cell.name}: {rule.layer} space {space.distance * dbu:.3f} um under {rule.space * dbu:.3f} um "
                          f"beside a line wider than {rule.width * dbu:.3f} um over a run of {space.run * dbu:.3f} um "
                          f"at {place(space.box, dbu)} ({rule.cite})"))
    return [fault for *_, fault in sorted(found)]


# ----------------------------------------------------------------------
# Built cells of a kit
# ----------------------------------------------------------------------
def run(kit_name, build_folder):
    kit = checked_kit(kit_name)
    rules = wide_rules(kit)
    paths = built_gds(build_folder)

    faults = []
    closest = None
    for path in paths:
        layout, cell = read_gds(path)
        faults += check_cell(layout, cell, kit)
        for rule, space in nearest(layout, cell, kit):
            if space is None:
                continue
            margin = (space.distance - rule.space) * layout.dbu
            if closest is None or margin < closest[0]:
                closest = (margin, space.distance * layout.dbu, rule, cell.name)
    return faults, kit, len(paths), len(rules), closest


def check_kit(kit_name, build_folder=None):
    """Faults over every built cell of a kit."""
    build_folder = Path(build_folder) if build_folder else ROOT_FOLDER / "build" / kit_name / "gds"
    faults, *_ = run(kit_name, build_folder)
    return faults


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def command(kit_name, build_folder=None):
    build_folder = Path(build_folder) if build_folder else ROOT_FOLDER / "build" / kit_name / "gds"
    try:
        faults, kit, cells, rules, closest = run(kit_name, build_folder)
    except CheckError as error:
        print(f"check-wide-metal: {error}", file=sys.stderr)
        return 1

    if faults:
        for fault in faults:
            print(f"check-wide-metal: {fault}", file=sys.stderr)
        return 1
    if closest is None:
        least = "no wide line within twice its rule's space of another shape"
    else:
        _, distance, rule, cell_name = closest
        least = (f"closest {rule.layer} space {distance:.3f} um against {rule.space * kit.dbu_um:.3f} um "
                 f"in {cell_name} ({rule.cite})")
    print(f"check-wide-metal: {kit_name}: {plural(cells, 'cell')}, {plural(rules, 'rule')}, {least}")
    return 0
