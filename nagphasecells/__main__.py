# ----------------------------------------------------------------------
# __main__.py
# Command line: build a kit, check its rings
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import blocks
from .kits import KitError, load_kit
from .layout import DrawingError
from .netlist import NetlistError
from .sizes import SizeError, load_sizes


def build(kit_name, out_folder):
    kit = load_kit(kit_name)
    sizes = load_sizes(kit_name)
    gds_folder = out_folder / "gds"
    netlist_folder = out_folder / "netlist"
    gds_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)

    built = []
    for cell, block in blocks.cells():
        drawing, top = block.layout_view(kit, sizes, cell)
        drawing.write(gds_folder / f"{cell}.gds", top)
        (netlist_folder / f"{cell}.spice").write_text(block.schematic_view(kit, sizes, cell))
        built.append(cell)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nagphasecells")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="draw every layout and netlist of a kit")
    build_command.add_argument("--kit", required=True)
    build_command.add_argument("--out", default=None, help="output folder (default build/KIT)")
    rings_command = commands.add_parser("check-rings", help="hold every built cell to the expected-ring list")
    rings_command.add_argument("--kit", required=True)
    rings_command.add_argument("--gds", default=None, help="folder of built GDS (default build/KIT/gds)")
    rings_command.add_argument("--rings", default=None, help="expected-ring list (default rings/KIT.toml)")
    arguments = parser.parse_args(argv)

    if arguments.command == "check-rings":
        from .checks import rings
        return rings.command(arguments.kit, arguments.gds, arguments.rings)

    out_folder = Path(arguments.out or f"build/{arguments.kit}")
    try:
        cells = build(arguments.kit, out_folder)
    except (KitError, SizeError, DrawingError, NetlistError) as error:
        print(f"nagphasecells: {error}", file=sys.stderr)
        return 1
    print(f"built {', '.join(cells)} in {out_folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
