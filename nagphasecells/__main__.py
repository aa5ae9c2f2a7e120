# ----------------------------------------------------------------------
# __main__.py
# Command line: build layouts and netlists of one kit
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import netlist
from .blocks import weight_dac
from .kits import KitError, load_kit
from .layout import DrawingError
from .sizes import SizeError, load_sizes


def build(kit_name, out_folder):
    kit = load_kit(kit_name)
    sizes = load_sizes(kit_name)
    gds_folder = out_folder / "gds"
    netlist_folder = out_folder / "netlist"
    gds_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)

    drawing, array = weight_dac.draw(kit, sizes)
    drawing.write(gds_folder / f"{weight_dac.CELL}.gds", array.cell)
    (netlist_folder / f"{weight_dac.CELL}.spice").write_text(netlist.weight_dac(kit, sizes))
    return [weight_dac.CELL]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nagphasecells")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="draw every layout and netlist of a kit")
    build_command.add_argument("--kit", required=True)
    build_command.add_argument("--out", default=None, help="output folder (default build/KIT)")
    arguments = parser.parse_args(argv)

    out_folder = Path(arguments.out or f"build/{arguments.kit}")
    try:
        cells = build(arguments.kit, out_folder)
    except (KitError, SizeError, DrawingError) as error:
        print(f"nagphasecells: {error}", file=sys.stderr)
        return 1
    print(f"built {', '.join(cells)} in {out_folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
