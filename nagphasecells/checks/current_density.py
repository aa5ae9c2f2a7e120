# ----------------------------------------------------------------------
# current_density.py
# Strap and via currents against the kit's limits
# ----------------------------------------------------------------------

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import CheckError, checked_kit
from .rings import place, plural, read_cell
from ..kits import KitError

ROOT_FOLDER = Path(__file__).resolve().parent.parent.parent
FIELDS      = {"strap": ("net", "layer", "box_nm", "current_ua"),
               "via":   ("net", "layer", "cuts_nm", "current_ua")}
UNITS       = {"strap": "mA/um", "via": "mA"}

# A current just at its limit passes; the tolerance only absorbs the
# rounding of the table's decimal figures.
TOLERANCE = 1e-9


@dataclass(frozen=True)
class Entry:
    """A strap (one box) or a via group (its cuts), with the DC current it carries."""
    kind: str
    net: str
    layer: str
    boxes_nm: tuple
    current_a: float


@dataclass(frozen=True)
class Worst:
    """The strap or via group of least margin in a cell; size is a width in um or a cut count."""
    net: str
    layer: str
    kind: str
    size: float
    current_a: float
    allowed_a: float
    margin: float


# ----------------------------------------------------------------------
# Strap table
# ----------------------------------------------------------------------
def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def read_entry(path, cell_name, kit, kind, number, entry):
    fields = FIELDS[kind]
    label = f"{path}: [[{kind}]] {number}"
    if set(entry) != set(fields):
        raise CheckError(f"{label} must hold just {', '.join(fields)}")
    net, layer, boxes, current_ua = (entry[key] for key in fields)
    if not isinstance(net, str) or not net:
        raise CheckError(f"{label}: net must be a net name")
    if not isinstance(layer, str):
        raise CheckError(f"{label}: layer must be a kit layer name")
    label += f" ({net} on {layer})"

    # boxes
    if kind == "strap":
        boxes = [boxes]
    elif not isinstance(boxes, list) or not boxes:
        raise CheckError(f"{label}: cuts_nm must be a list of one cut or more")
    for box in boxes:
        if not (isinstance(box, list) and len(box) == 4 and all(is_integer(value) for value in box)):
            raise CheckError(f"{label}: {fields[2]} needs boxes of 4 integers [left, bottom, right, top]")
        if box[2] <= box[0] or box[3] <= box[1]:
            raise CheckError(f"{label}: box {box} has no area")

    # current
    if isinstance(current_ua, bool) or not isinstance(current_ua, (int, float)) \
            or not math.isfinite(current_ua) or current_ua < 0:
        raise CheckError(f"{label}: current_ua must be a finite number of zero or more")

    # layer and its limit
    try:
        kit.layer(layer)
        unit = kit.current_limit_unit(layer)
    except KitError as error:
        raise CheckError(f"{cell_name}: {kind} on {layer}: {error}") from error
    if unit != UNITS[kind]:
        raise CheckError(f"{label}: the kit limits {layer} in {unit}, but a {kind} needs a limit in {UNITS[kind]}")
    return Entry(kind, net, layer, tuple(tuple(box) for box in boxes), current_ua * 1e-6)


def overlapping_cut(vias):
    """A cut listed twice or overlapping another on its layer, which would count its current twice."""
    seen = {}
    for via in vias:
        for box in via.boxes_nm:
            left, bottom, right, top = box
            for other in seen.get(via.layer, []):
                if left < other[2] and other[0] < right and bottom < other[3] and other[1] < top:
                    return via, box
            seen.setdefault(via.layer, []).append(box)
    return None


def load_table(path, cell_name, kit):
    """The straps and vias of one cell from its strap table, each checked for its fields and its layer's limit."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{cell_name}: no strap table at {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is not valid TOML: {error}") from error

    # header
    extra = sorted(set(table) - {"cell", "kit", "strap", "via"})
    if extra:
        raise CheckError(f"{path}: unknown key {', '.join(extra)}")
    for key, expected in (("cell", cell_name), ("kit", kit.name)):
        if not isinstance(table.get(key), str):
            raise CheckError(f"{path} needs {key} = name")
        if table[key] != expected:
            raise CheckError(f"{path} names {key} '{table[key]}', not its own {key} '{expected}'")

    # straps and vias
    entries = {}
    for kind in ("strap", "via"):
        listed = table.get(kind, [])
        if not isinstance(listed, list) or not all(isinstance(entry, dict) for entry in listed):
            raise CheckError(f"{path}: {kind} must be a list of [[{kind}]] tables")
        entries[kind] = [read_entry(path, cell_name, kit, kind, number, entry)
                         for number, entry in enumerate(listed, 1)]
    if not entries["strap"] and not entries["via"]:
        raise CheckError(f"{path} lists no strap and no via")

    overlap = overlapping_cut(entries["via"])
    if overlap is not None:
        via, box = overlap
        raise CheckError(f"{path}: {via.net} {via.layer} cut {list(box)} is listed twice or overlaps another cut")
    return {"cell": cell_name, "kit": kit.name, "straps": entries["strap"], "vias": entries["via"]}


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------
def microamps(current_a):
    return f"{current_a * 1e6:.4g} uA"


def check_cell(table, layout, cell, kit):
    """Faults of a cell's straps and vias, and the one of least margin (None when none carries current)."""
    if abs(layout.dbu - kit.dbu_um) > 1e-9:
        raise CheckError(f"{cell.name}: database unit {layout.dbu} um is not the kit's {kit.dbu_um} um")
    dbu = layout.dbu
    scale = 0.001 / dbu
    if abs(scale - round(scale)) > 1e-9:
        raise CheckError(f"{cell.name}: database unit {dbu} um does not divide a nm")
    scale = int(round(scale))

    flat = {}

    def drawn(key):
        if key not in flat:
            index = layout.find_layer(*kit.layer(key))
            flat[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        return flat[key]

    faults = []
    worst = None
    for entry in table["straps"] + table["vias"]:
        try:
            limit = kit.current_limit(entry.layer)
        except KitError as error:
            raise CheckError(f"{cell.name}: {entry.kind} on {entry.layer}: {error}") from error
        boxes = [db.Box(*(value * scale for value in box)) for box in entry.boxes_nm]
        missing = [box for box in boxes if not (db.Region(box) - drawn(entry.layer)).is_empty()]

        # strap width or cut count
        if entry.kind == "strap":
            left, bottom, right, top = entry.boxes_nm[0]
            size = min(right - left, top - bottom) / 1000.0
            label = f"{cell.name}: {entry.net} strap on {entry.layer}, {size:.3f} um wide at {place(boxes[0], dbu)}"
            if missing:
                faults.append(f"{label}: strap not in the layout")
        else:
            size = len(boxes)
            label = f"{cell.name}: {entry.net} via group on {entry.layer}, {plural(size, 'cut')} from {place(boxes[0], dbu)}"
            if missing:
                faults.append(f"{label}: {len(missing)} of {plural(size, 'cut')} not in the layout, "
                              f"first at {place(missing[0], dbu)}")

        # margin
        if entry.current_a == 0:
            continue
        allowed = size * limit
        margin = allowed / entry.current_a
        if allowed < entry.current_a * (1.0 - TOLERANCE):
            faults.append(f"{label}: carries {microamps(entry.current_a)}, over the {microamps(allowed)} "
                          f"allowed (margin {margin:.3f})")
        if worst is None or margin < worst.margin:
            worst = Worst(entry.net, entry.layer, entry.kind, size, entry.current_a, allowed, margin)
    return faults, worst


# ----------------------------------------------------------------------
# Built cells of a kit
# ----------------------------------------------------------------------
def run(kit_name, build_folder):
    kit = checked_kit(kit_name)

    build_folder = Path(build_folder)
    gds_folder = build_folder / "gds"
    strap_folder = build_folder / "straps"
    if not gds_folder.is_dir():
        raise CheckError(f"no GDS folder {gds_folder}")
    built = {path.stem: path for path in sorted(gds_folder.glob("*.gds"))}
    tables = {path.stem: path for path in sorted(strap_folder.glob("*.toml"))}
    if not built and not tables:
        raise CheckError(f"no GDS in {gds_folder}")

    faults = []
    cells = {}
    for name in sorted(set(tables) - set(built)):
        faults.append(f"{name}: strap table {tables[name]} but no GDS in {gds_folder}")
    for name, path in built.items():
        if name not in tables:
            faults.append(f"{name}: built in {gds_folder} but has no strap table in {strap_folder}")
            continue
        table = load_table(tables[name], name, kit)
        layout, cell = read_cell(path, name)
        cell_faults, worst = check_cell(table, layout, cell, kit)
        faults += cell_faults
        cells[name] = (table, worst)
    return faults, kit, cells


def check_kit(kit_name, build_folder=None):
    """Faults over every built cell of a kit, and the worst strap or via group of each cell."""
    build_folder = Path(build_folder) if build_folder else ROOT_FOLDER / "build" / kit_name
    faults, _, cells = run(kit_name, build_folder)
    return faults, {name: worst for name, (_, worst) in cells.items()}


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def command(kit_name, build_folder=None):
    build_folder = Path(build_folder) if build_folder else ROOT_FOLDER / "build" / kit_name
    try:
        faults, kit, cells = run(kit_name, build_folder)
        rating = kit.current_rating()
    except (CheckError, KitError) as error:
        print(f"check-current-density: {error}", file=sys.stderr)
        return 1

    if faults:
        for fault in faults:
            print(f"check-current-density: {fault}", file=sys.stderr)
        return 1
    for name, (table, worst) in cells.items():
        counts = f"{plural(len(table['straps']), 'strap')}, {plural(len(table['vias']), 'via group')}"
        if worst is None:
            least = "none carries current"
        else:
            if worst.kind == "strap":
                carrier = f"{worst.net} strap on {worst.layer}, {worst.size:.3f} um wide"
            else:
                carrier = f"{worst.net} via group on {worst.layer}, {plural(worst.size, 'cut')}"
            least = (f"least margin {worst.margin:.2f} on the {carrier}, "
                     f"{microamps(worst.current_a)} against {microamps(worst.allowed_a)} allowed")
        print(f"check-current-density: {kit_name}: {name}: {counts}, {least}")
    print(f"check-current-density: {kit_name}: limits held at {rating['held_c']:g} C, derated from their "
          f"{rating['rated_c']:g} C rating by Black's equation with Ea {rating['activation_ev']:g} eV "
          f"and n {rating['exponent']:g} (factor {rating['factor']:.3f})")
    return 0
