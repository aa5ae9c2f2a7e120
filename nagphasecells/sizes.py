# ----------------------------------------------------------------------
# sizes.py
# Size tables shared by schematic and layout
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

SIZE_FOLDER = Path(__file__).resolve().parent.parent / "sizes"


class SizeError(Exception):
    pass


def load_sizes(kit_name, folder=SIZE_FOLDER):
    path = Path(folder) / f"{kit_name}.toml"
    if not path.is_file():
        raise SizeError(f"no size table for kit '{kit_name}' ({path.name} is missing in {folder})")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path.name} is not valid TOML: {error}") from error


def length_nm(value_um, what):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um) \
            or value_um <= 0:
        raise SizeError(f"{what} must be a positive length in um, not {value_um!r}")
    nm = value_um * 1000.0
    if abs(nm - round(nm)) > 1e-6:
        raise SizeError(f"{what} = {value_um} um is not a whole number of nm")
    return int(round(nm))


def section(table, name):
    if name not in table or not isinstance(table[name], dict):
        raise SizeError(f"size table has no [{name}] section")
    return table[name]
