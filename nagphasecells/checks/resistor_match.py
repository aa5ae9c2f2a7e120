# ----------------------------------------------------------------------
# resistor_match.py
# Extracted resistor values against the schematic and each other
# ----------------------------------------------------------------------

import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import CheckError
from .rings import place, plural, read_cell
from ..kits import KitError, load_kit

ROOT_FOLDER = Path(__file__).resolve().parent.parent.parent
CELL        = "resistor_pair"

SCHEMATIC_LIMIT = 0.01
PAIR_LIMIT      = 0.001

# A difference just at its limit passes; the tolerance only absorbs the
# floating-point rounding of the quotients.
TOLERANCE = 1e-9

# Magic ties each floating net to ground through this resistor; it is no device.
FLOAT_TIE_OHM = 1e15

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


@dataclass(frozen=True)
class Segment:
    """One resistor instance: its two ends, the body terminal and its value from the kit."""
    name: str
    ends: tuple
    body: str
    model: str
    width_um: float
    length_um: float
    ohm: float


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------
def read_text(source):
    """The netlist text of a path, or the text itself when it spans lines."""
    if isinstance(source, str) and "\n" in source:
        return source, "netlist text"
    path = Path(source)
    if not path.is_file():
        raise CheckError(f"no netlist at {path}")
    try:
        return path.read_text(), str(path)
    except UnicodeDecodeError as error:
        raise CheckError(f"{path} is not a text netlist: {error}") from error


def logical_lines(text):
    """Numbered lines with SPICE continuations joined, comments and blanks left out."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def micrometres(text, where):
    """A length in um, written plain (um) or with a u suffix."""
    digits = text[:-1] if text[-1:] in ("u", "U") else text
    if not NUMBER.fullmatch(digits):
        raise CheckError(f"{where}: '{text}' is not a length in um")
    value = float(digits)
    if not math.isfinite(value) or value <= 0:
        raise CheckError(f"{where}: '{text}' must be a positive length")
    return value


def spice_number(text):
    match = NUMBER.fullmatch(text)
    return float(text) if match else None


def resistor_models(kit):
    """The kit's resistor models with their fixed widths, None where w= sets the width."""
    try:
        resistor = kit.resistor()
    except KitError as error:
        raise CheckError(str(error)) from error
    return resistor, {name: width for width, name in resistor.devices}


def segment(tokens, models, resistor, where):
    positional = [token for token in tokens if "=" not in token]
    if tokens[:len(positional)] != positional:
        raise CheckError(f"{where}: parameters before the model name")
    nodes, model = positional[1:-1], positional[-1]
    if len(nodes) != 3:
        raise CheckError(f"{where}: {model} needs two ends and a body terminal, not {len(nodes)} nodes")

    parameters = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        key = key.lower()
        if not key or not value or key in parameters:
            raise CheckError(f"{where}: parameter '{token}' not understood")
        parameters[key] = value
    unknown = sorted(set(parameters) - {"l", "w", "b"})
    if unknown:
        raise CheckError(f"{where}: unknown parameter {', '.join(unknown)} on {model}")
    if "b" in parameters and spice_number(parameters["b"]) != 0:
        raise CheckError(f"{where}: bent resistors (b = {parameters['b']}) are not modelled")
    if "l" not in parameters:
        raise CheckError(f"{where}: {model} has no l")
    length_um = micrometres(parameters["l"], where)

    # Width
    fixed_um = models[model]
    if fixed_um is None:
        if "w" not in parameters:
            raise CheckError(f"{where}: {model} has no w and the kit gives it no width")
        width_um = micrometres(parameters["w"], where)
    else:
        width_um = fixed_um
        if "w" in parameters and abs(micrometres(parameters["w"], where) - fixed_um) > 1e-9:
            raise CheckError(f"{where}: w = {parameters['w']} on {model}, which is {fixed_um:g} um wide")

    return Segment(name=tokens[0], ends=(nodes[0], nodes[1]), body=nodes[2], model=model,
                   width_um=width_um, length_um=length_um, ohm=resistor.ohm(width_um, length_um))


def read_cells(source, kit):
    """Every subcircuit of a netlist with its ports, its resistor segments and the model of each instance.

    Lines of other devices are passed over, but a line of no known kind
    fails.
    """
    text, label = read_text(source)
    resistor, models = resistor_models(kit)

    # Subcircuits
    cells = {}
    current = None
    for number, line in logical_lines(text):
        where = f"{label}, line {number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise CheckError(f"{where}: .subckt not understood")
            if tokens[1] in cells:
                raise CheckError(f"{where}: subcircuit {tokens[1]} appears twice")
            current = tokens[1]
            cells[current] = {"ports": tuple(tokens[2:]), "segments": [], "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end" and current is None:
            continue
        elif current is None:
            raise CheckError(f"{where}: '{line}' outside a subcircuit")
        elif keyword[0] in "cm":
            continue
        elif keyword[0] == "r":
            if len(tokens) != 4 or spice_number(tokens[3]) != FLOAT_TIE_OHM:
                raise CheckError(f"{where}: resistor '{line}' is not a floating-net tie")
        elif keyword[0] == "x":
            positional = [token for token in tokens if "=" not in token]
            if len(positional) < 3:
                raise CheckError(f"{where}: instance '{line}' not understood")
            cells[current]["instances"].append((where, positional[-1]))
            if positional[-1] in models:
                cells[current]["segments"].append(segment(tokens, models, resistor, where))
        else:
            raise CheckError(f"{where}: '{line}' not understood")
    if current is not None:
        raise CheckError(f"{label}: subcircuit {current} has no .ends")
    return label, cells


def chosen_cell(label, cells, cell):
    if cell is None:
        if len(cells) != 1:
            raise CheckError(f"{label} holds {len(cells)} subcircuits; name the cell to read")
        cell = next(iter(cells))
    if cell not in cells:
        raise CheckError(f"{label} holds no subcircuit {cell}")
    return cells[cell]


def working(segments):
    """Segments less the dummies, which have all three terminals on one net."""
    return [piece for piece in segments if len({*piece.ends, piece.body}) > 1]


def parse(source, kit, cell=None):
    """Ports and working resistor segments of one subcircuit, the only one unless cell names it."""
    found = chosen_cell(*read_cells(source, kit), cell)
    return found["ports"], working(found["segments"])


def extracted_cell(source, kit, cell=CELL):
    """One subcircuit of an extracted netlist, which must hold devices of the kit only.

    The netlist names no kit, so its models are what tell an extraction
    made for another kit. An instance of a subcircuit fails as well, as
    its resistors would not be counted.
    """
    found = chosen_cell(*read_cells(source, kit), cell)
    devices = kit.table.get("devices")
    known = {name for name in devices.values() if isinstance(name, str)} if isinstance(devices, dict) else set()
    known |= set(resistor_models(kit)[1])
    for where, model in found["instances"]:
        if model not in known:
            raise CheckError(f"{where}: {model} is no device of kit '{kit.name}', "
                             f"so the netlist is not a flat extraction for {kit.name}")
    return found


# ----------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------
def body_size(side_um, other_um):
    """A resistor body's sides in nm, shorter first, as the GDS does not tell width from length."""
    return tuple(sorted((round(side_um * 1000), round(other_um * 1000))))


def sizes_text(sizes):
    if not sizes:
        return "no resistor body"
    counted = sorted(Counter(sizes).items())
    return ", ".join(f"{count} {'body' if count == 1 else 'bodies'} of {short / 1000:.3f} x {long / 1000:.3f} um"
                     for (short, long), count in counted)


def drawn_bodies(gds, kit, cell):
    """Sizes of the resistor bodies in a GDS, from the body mark that the kit draws exactly over each body."""
    try:
        exact = [layer for layer, rule in kit.resistor().body_marks if not rule]
        if not exact:
            raise CheckError(f"kit '{kit.name}': no [resistor] body mark is drawn exactly over the body")
        mark = kit.layer(exact[0])
    except KitError as error:
        raise CheckError(str(error)) from error
    layout, top = read_cell(gds, cell)
    index = layout.find_layer(*mark)
    bodies = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    sizes = []
    for polygon in bodies.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"{gds}: resistor body at {place(box, layout.dbu)} is not a rectangle")
        sizes.append(body_size(box.width() * layout.dbu, box.height() * layout.dbu))
    return sorted(sizes)


def check_provenance(extracted, gds, kit, cell=CELL):
    """Fails unless an extracted netlist is of the kit and of the GDS at hand.

    Signoff writes no kit, source or date into the netlist. The kit shows
    in its models, and the GDS in the file times and the resistor bodies,
    which Magic reports at their drawn sizes.
    """
    extracted, gds = Path(extracted), Path(gds)
    if not extracted.is_file():
        raise CheckError(f"no netlist at {extracted}")
    found = extracted_cell(extracted, kit, cell)
    if not gds.is_file():
        raise CheckError(f"no GDS at {gds}")

    # Age
    if extracted.stat().st_mtime_ns < gds.stat().st_mtime_ns:
        raise CheckError(f"{extracted} is older than {gds}, so it was not extracted from the layout at hand: "
                         f"extract {cell} again")

    # Resistor bodies
    extracted_sizes = sorted(body_size(piece.width_um, piece.length_um) for piece in found["segments"])
    drawn_sizes = drawn_bodies(gds, kit, cell)
    if extracted_sizes != drawn_sizes:
        raise CheckError(f"{extracted} holds {sizes_text(extracted_sizes)} but {gds} draws "
                         f"{sizes_text(drawn_sizes)}, so it was not extracted from the layout at hand: "
                         f"extract {cell} again")


# ----------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------
def chains(ports, resistors):
    """Each port-to-port chain of segments by its sorted end ports, with its value in ohm.

    Every inner node must join exactly two segments; anything else is a
    resistor that cannot be named by its ports.
    """
    ports = set(ports)
    touching = {}
    for index, piece in enumerate(resistors):
        if piece.ends[0] == piece.ends[1]:
            raise CheckError(f"{piece.name} has both ends on {piece.ends[0]}")
        for node in piece.ends:
            touching.setdefault(node, []).append(index)

    # Inner nodes
    for node, pieces in sorted(touching.items()):
        if node in ports or len(pieces) == 2:
            continue
        names = ", ".join(resistors[index].name for index in pieces)
        if len(pieces) == 1:
            raise CheckError(f"the chain through {names} ends on {node}, which is no port")
        raise CheckError(f"{node} joins {len(pieces)} segments ({names}), not two")

    # Walks from the ports
    values = {}
    used = set()
    for start in sorted(ports & set(touching)):
        for first in touching[start]:
            if first in used:
                continue
            node, index, ohm, names = start, first, 0.0, []
            while True:
                used.add(index)
                piece = resistors[index]
                names.append(piece.name)
                ohm += piece.ohm
                node = piece.ends[1] if piece.ends[0] == node else piece.ends[0]
                if node in ports:
                    break
                index = next(other for other in touching[node] if other != index)
            if node == start:
                raise CheckError(f"the chain {', '.join(names)} runs from {start} back to itself")
            name = "-".join(sorted((start, node)))
            if name in values:
                raise CheckError(f"two chains run between {start} and {node}")
            values[name] = ohm

    left = sorted(resistors[index].name for index in set(range(len(resistors))) - used)
    if left:
        raise CheckError(f"segments {', '.join(left)} form a loop that reaches no port")
    return values


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def within(difference, limit):
    return abs(difference) <= limit * (1.0 + TOLERANCE)


def check(extracted, schematic, kit, cell=CELL):
    """Faults, and the values with the worst difference of each comparison.

    The pair's difference is the higher value over the lower, less one, so
    it reads the same whichever resistor is the higher.
    """
    found = extracted_cell(extracted, kit, cell)
    extracted_ohm = chains(found["ports"], working(found["segments"]))
    schematic_ohm = chains(*parse(schematic, kit, cell))
    faults = []

    # Against the schematic
    for name in sorted(set(extracted_ohm) - set(schematic_ohm)):
        faults.append(f"{name}: in the layout but not in the schematic")
    for name in sorted(set(schematic_ohm) - set(extracted_ohm)):
        faults.append(f"{name}: in the schematic but not in the layout")
    resistors = {}
    for name in sorted(set(extracted_ohm) & set(schematic_ohm)):
        difference = extracted_ohm[name] / schematic_ohm[name] - 1.0
        resistors[name] = {"extracted": extracted_ohm[name], "schematic": schematic_ohm[name],
                           "difference": difference}
        if not within(difference, SCHEMATIC_LIMIT):
            faults.append(f"{name}: {extracted_ohm[name]:.2f} ohm extracted, {schematic_ohm[name]:.2f} ohm "
                          f"in the schematic, {difference:+.3%} (limit {SCHEMATIC_LIMIT:.1%})")
    worst = max(resistors, key=lambda name: abs(resistors[name]["difference"]), default=None)
    to_schematic = {"worst": worst, "difference": resistors[worst]["difference"] if worst else None}

    # Between the two
    pair = {"higher": None, "lower": None, "difference": None}
    if len(extracted_ohm) != 2:
        faults.append(f"the cell holds {plural(len(extracted_ohm), 'resistor')}, not a pair")
    else:
        lower, higher = sorted(extracted_ohm, key=lambda name: (extracted_ohm[name], name))
        difference = extracted_ohm[higher] / extracted_ohm[lower] - 1.0
        pair = {"higher": higher, "lower": lower, "difference": difference}
        if not within(difference, PAIR_LIMIT):
            faults.append(f"{higher} is {difference:.3%} above {lower} (limit {PAIR_LIMIT:.1%})")

    figures = {"resistors": resistors, "schematic": to_schematic, "pair": pair}
    return faults, figures


def check_built(extracted, schematic, gds, kit, cell=CELL):
    """check() on an extracted netlist that must be of the kit and of the GDS at hand."""
    check_provenance(extracted, gds, kit, cell)
    return check(extracted, schematic, kit, cell)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------
def command(kit_name, extracted=None, schematic=None, gds=None):
    extracted = Path(extracted) if extracted else ROOT_FOLDER / "build" / "extracted" / f"{CELL}.spice"
    schematic = Path(schematic) if schematic else ROOT_FOLDER / "build" / kit_name / "netlist" / f"{CELL}.spice"
    gds = Path(gds) if gds else ROOT_FOLDER / "build" / kit_name / "gds" / f"{CELL}.gds"
    try:
        kit = load_kit(kit_name)
        faults, figures = check_built(extracted, schematic, gds, kit)
    except (CheckError, KitError) as error:
        print(f"check-resistors: {error}", file=sys.stderr)
        return 1

    if faults:
        for fault in faults:
            print(f"check-resistors: {fault}", file=sys.stderr)
        return 1
    print(f"check-resistors: {kit_name} {CELL}")
    for name, values in figures["resistors"].items():
        print(f"  {name:<10} {values['extracted']:10.2f} ohm extracted  {values['schematic']:10.2f} ohm schematic"
              f"  {values['difference']:+.4%}")
    to_schematic, pair = figures["schematic"], figures["pair"]
    print(f"  worst against the schematic: {to_schematic['worst']} {to_schematic['difference']:+.4%} "
          f"(limit {SCHEMATIC_LIMIT:.1%})")
    if pair["difference"] == 0:
        print(f"  pair: {pair['lower']} and {pair['higher']} equal (limit {PAIR_LIMIT:.1%})")
    else:
        print(f"  pair: {pair['higher']} above {pair['lower']} by {pair['difference']:.4%} (limit {PAIR_LIMIT:.1%})")
    return 0
