# ----------------------------------------------------------------------
# __main__.py
# Command line: build a kit, run the own layout rules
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
    for cell, block in blocks.cells(sizes):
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
    for name, text in (("check-lu-b", "substrate-tie reach of every N+ area outside a well"),
                       ("check-wide-metal", "space beside wide metal lines")):
        rule_command = commands.add_parser(name, help=text)
        rule_command.add_argument("--kit", required=True)
        rule_command.add_argument("--gds", default=None, help="folder of built GDS (default build/KIT/gds)")
    arguments = parser.parse_args(argv)

    if arguments.command == "check-rings":
        from .checks import rings
        return rings.command(arguments.kit, arguments.gds, arguments.rings)
    if arguments.command == "check-lu-b":
        from .checks import lu_b
        return lu_b.command(arguments.kit, arguments.gds)
    if arguments.command == "check-wide-metal":
        from .checks import wide_metal
        return wide_metal.command(arguments.kit, arguments.gds)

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
