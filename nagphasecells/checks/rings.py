# ----------------------------------------------------------------------
# rings.py
# Guard-ring continuity against the expected-ring list
# ----------------------------------------------------------------------

import math
import sys
import tomllib
from collections import deque
from pathlib import Path

import klayout.db as db

from . import CheckError, checked_kit
from ..kits import KitError

ROOT_FOLDER = Path(__file__).resolve().parent.parent.parent
GDS_HEADER  = b"\x00\x06\x00\x02"


# ----------------------------------------------------------------------
# Expected-ring list
# ----------------------------------------------------------------------
def load_ring_list(path, kit):
    """Cells with their ring kinds, and the contact reach in nm, from a ring list.

    Ring kinds are checked against the kit's [taps] table, so an unknown
    kind fails here rather than at the first cell that names it.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no ring list at {path}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} is not valid TOML: {error}") from error

    extra = sorted(set(table) - {"check", "cells"})
    if extra:
        raise CheckError(f"{path}: unknown table {', '.join(extra)}")

    check = table.get("check")
    if not isinstance(check, dict) or set(check) != {"contact_reach_um"}:
        raise CheckError(f"{path}: [check] must hold just contact_reach_um")
    reach_um = check["contact_reach_um"]
    if isinstance(reach_um, bool) or not isinstance(reach_um, (int, float)) or not math.isfinite(reach_um) or reach_um <= 0:
        raise CheckError(f"{path}: contact_reach_um must be a positive number")
    reach_nm = reach_um * 1000.0
    if abs(reach_nm - round(reach_nm)) > 1e-6:
        raise CheckError(f"{path}: contact_reach_um = {reach_um} is not a whole number of nm")

    cells = table.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise CheckError(f"{path} lists no cell under [cells]")
    rings = {}
    for name, entry in cells.items():
        if not isinstance(entry, dict) or set(entry) != {"rings"}:
            raise CheckError(f"{path}: [cells.{name}] must hold just rings = [kind, ...]")
        kinds = entry["rings"]
        if not isinstance(kinds, list) or not all(isinstance(kind, str) for kind in kinds):
            raise CheckError(f"{path}: [cells.{name}] rings must be a list of kind names")
        if len(set(kinds)) != len(kinds):
            raise CheckError(f"{path}: [cells.{name}] names a ring kind twice")
        for kind in kinds:
            try:
                kit.tap_kind(kind)
            except KitError as error:
                raise CheckError(f"{path}: [cells.{name}] unknown ring kind '{kind}': {error}") from error
        rings[name] = list(kinds)
    return {"reach_nm": int(round(reach_nm)), "cells": rings}


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------
def contact_chain(kit):
    """Cuts and conductors from tap up to the kit's tap metal, as (cut, conductor) steps."""
    metal = kit.tap_metal()
    steps = {}
    for cut, below, above in kit.connections():
        for lower in below:
            for upper in above:
                steps.setdefault(lower, []).append((cut, upper))

    routes = {"tap": []}
    queue = deque(["tap"])
    while queue:
        layer = queue.popleft()
        if layer == metal:
            return routes[layer]
        for cut, upper in steps.get(layer, []):
            if upper not in routes:
                routes[upper] = routes[layer] + [(cut, upper)]
                queue.append(upper)
    raise CheckError(f"kit '{kit.name}': no chain of cuts in [connections] joins tap to {metal}")


def reach_disk(radius):
    """A polygon inside the circle of the radius, whose edges sag less than one dbu from it."""
    count = 8 * math.ceil(math.pi * math.sqrt(radius / 2.0) / 8.0)
    points = []
    for k in range(count):
        angle = 2.0 * math.pi * k / count
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def enclosing_loop(region, devices):
    """The polygon of a region that has one hole around every device, or None with the best hole.

    The best hole is the one that holds the most devices, returned as
    (count, bounding box); it is None where the region has no hole.
    """
    total = devices.count()
    best = None

    # Merge with minimum coherence, so that shapes that only kiss at a
    # corner stay apart and a ring closed at one point counts as open.
    for polygon in region.merged(True, 0).each():
        for hole in range(polygon.holes()):
            outline = db.Polygon(list(polygon.each_point_hole(hole)))
            inside = devices.inside(db.Region(outline)).count()
            if inside == total:
                return polygon, None
            if best is None or inside > best[0]:
                best = (inside, outline.bbox())
    return None, best


def open_fault(label, what, best, total, dbu, where):
    """A loop that misses devices, naming the hole that holds the most of them."""
    held = 0 if best is None else best[0]
    hole = "no hole" if best is None else f"best hole at {place(best[1], dbu)} holds {held}"
    return (f"{label}: {what} ({total - held} of {plural(total, 'device')} outside, {hole}){where}")


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# ----------------------------------------------------------------------
# One ring
# ----------------------------------------------------------------------
def ring_faults(label, where, tap, devices, layers, chain, reach, dbu):
    if tap.is_empty():
        return [f"{label}: missing{where}"]

    # a ring around nothing proves nothing
    total = devices.count()
    if total == 0:
        return [f"{label}: no device to enclose{where}"]

    ring, best = enclosing_loop(tap, devices)
    if ring is None:
        return [open_fault(label, "not one closed loop around every device", best, total, dbu, where)]

    faults = []
    footprint = db.Region(ring)
    for _, conductor in chain:
        loop, best = enclosing_loop(layers(conductor) & footprint, devices)
        if loop is None:
            faults.append(open_fault(label, f"{conductor} not one closed loop over the ring", best, total, dbu,
                                     where))

    disk = reach_disk(reach)
    for cut, _ in chain:
        cuts = layers(cut) & footprint
        far = (footprint - cuts.minkowski_sum(disk)).merged()
        if not far.is_empty():
            first = min(far.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            faults.append(f"{label}: tap farther than {reach * dbu:.3f} um from a {cut} in "
                          f"{plural(far.count(), 'place')}, first at {place(first.bbox(), dbu)}{where}")
    return faults


# ----------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------
def check_cell(layout, cell, kit, kinds, reach_nm):
    """Faults of the listed ring kinds around the devices of a flattened cell; empty when every ring holds.

    A device is a MOS gate (diffusion under poly) or a resistor body (poly
    under the kit's first resistor body mark).
    """
    if abs(layout.dbu - kit.dbu_um) > 1e-9:
        raise CheckError(f"{cell.name}: database unit {layout.dbu} um is not the kit's {kit.dbu_um} um")
    dbu = layout.dbu
    reach = int(round(reach_nm * 0.001 / dbu))

    flat = {}

    def layers(key):
        if key not in flat:
            index = layout.find_layer(*kit.layer(key))
            flat[key] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        return flat[key]

    try:
        chain = contact_chain(kit)
        ring_kinds = [kit.tap_kind(kind) for kind in kinds]
        wells = {kit.tap_kind(name).well for name in kit.table.get("taps", {})} - {None}
        devices = (layers("diff") & layers("poly")).merged()
        if "resistor" in kit.table:
            body_mark = kit.resistor().body_marks[0][0]
            devices += (layers("poly") & layers(body_mark)).merged()

        # a kind with no implant layer is the tap that no other kind's implant covers
        def other_implants(kind):
            names = {kit.tap_kind(name).implant for name in kit.table.get("taps", {})}
            names |= {kit.mos_kind(name).implant for name in kit.table.get("mos", {})}
            covered = db.Region()
            for name in sorted(names - {"", kind.implant}):
                covered += layers(name)
            return covered
        tap = layers("tap")

        faults = []
        for kind in ring_kinds:
            label = f"{cell.name}: {kind.name} ring"
            kind_tap = tap & layers(kind.implant) if kind.implant else tap - other_implants(kind)

            # substrate kind
            if kind.well is None:
                for well in sorted(wells):
                    kind_tap -= layers(well)
                faults += ring_faults(label, "", kind_tap, devices, layers, chain, reach, dbu)
                continue

            # well kind, one ring in each well
            well_polygons = sorted(layers(kind.well).merged().each(),
                                   key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            if not well_polygons:
                faults.append(f"{label}: the cell has no {kind.well}")
            for polygon in well_polygons:
                well = db.Region(polygon)
                where = f" in the {kind.well} at {place(polygon.bbox(), dbu)}"
                faults += ring_faults(label, where, kind_tap & well, devices.interacting(well), layers, chain, reach,
                                      dbu)
        return faults
    except KitError as error:
        raise CheckError(f"{cell.name}: {error}") from error


# ----------------------------------------------------------------------
# Built cells of a kit
# ----------------------------------------------------------------------
def refuse_layers(layout, cell, kit, keys, rule):
    """A rule script that cannot judge a layer fails on a cell that draws it."""
    for key in keys:
        if not kit.has_layer(key):
            continue
        index = layout.find_layer(*kit.layer(key))
        if index is not None and not db.Region(cell.begin_shapes_rec(index)).is_empty():
            raise CheckError(f"{cell.name}: draws {key}, which the own {rule} script does not judge")


def read_cell(path, name):
    path = Path(path)
    with open(path, "rb") as handle:
        header = handle.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        raise CheckError(f"{path} has no top cell {name}")
    return layout, cell


def run(kit_name, build_folder, list_path):
    kit = checked_kit(kit_name)
    listed = load_ring_list(list_path, kit)

    build_folder = Path(build_folder)
    if not build_folder.is_dir():
        raise CheckError(f"no build folder {build_folder}")
    built = {path.stem: path for path in sorted(build_folder.glob("*.gds"))}

    faults = []
    for name in sorted(set(built) - set(listed["cells"])):
        faults.append(f"{name}: built in {build_folder} but missing from the ring list {list_path}")
    for name, kinds in listed["cells"].items():
        if name not in built:
            faults.append(f"{name}: listed in {list_path} but has no GDS in {build_folder}")
            continue
        layout, cell = read_cell(built[name], name)
        faults += check_cell(layout, cell, kit, kinds, listed["reach_nm"])
    return faults, listed


def check_kit(kit_name, build_folder, list_path):
    """Faults over every built cell and every listed cell of a kit."""
    faults, _ = run(kit_name, build_folder, list_path)
    return faults


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def command(kit_name, build_folder=None, list_path=None):
    build_folder = Path(build_folder) if build_folder else ROOT_FOLDER / "build" / kit_name / "gds"
    list_path = Path(list_path) if list_path else ROOT_FOLDER / "rings" / f"{kit_name}.toml"
    try:
        faults, listed = run(kit_name, build_folder, list_path)
    except CheckError as error:
        print(f"check-rings: {error}", file=sys.stderr)
        return 1

    if faults:
        for fault in faults:
            print(f"check-rings: {fault}", file=sys.stderr)
        return 1
    cells = listed["cells"]
    rings = sum(len(kinds) for kinds in cells.values())
    print(f"check-rings: {kit_name}: {plural(len(cells), 'cell')}, {plural(rings, 'ring')} "
          f"closed and contacted around every device")
    return 0
