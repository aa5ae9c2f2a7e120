# ----------------------------------------------------------------------
# spice_raw.py
# Reader for ngspice binary raw files
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from . import SizingError

BINARY_MARKER = b"Binary:\n"


def read_raw(path):
    """Vectors of the first real plot, by name, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"raw file {path} is missing")
    data = path.read_bytes()
    start = data.find(BINARY_MARKER)
    if start < 0:
        raise SizingError(f"{path.name} is not an ngspice binary raw file (no 'Binary:' section)")
    header = data[:start].decode("ascii", errors="replace")

    if re.search(r"^Flags:.*complex", header, re.M):
        raise SizingError(f"{path.name} holds a complex plot, which this reader does not take")
    variables = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    if not variables or not points or "Variables:\n" not in header:
        raise SizingError(f"{path.name} has no variable or point count in its header")
    count, rows = int(variables.group(1)), int(points.group(1))

    names = []
    for line in header.split("Variables:\n", 1)[1].splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].isdigit():
            names.append(fields[1])
    if len(names) != count:
        raise SizingError(f"{path.name} lists {len(names)} variables, its header says {count}")

    body = data[start + len(BINARY_MARKER):]
    if len(body) < 8 * count * rows:
        raise SizingError(f"{path.name} is cut short: {len(body)} bytes for {rows} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8", count=count * rows).reshape(rows, count)
    if not np.all(np.isfinite(table)):
        raise SizingError(f"{path.name} holds values that are not finite")
    return {name: table[:, index] for index, name in enumerate(names)}
