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

    strap_folder = out_folder / "straps"
    strap_folder.mkdir(parents=True, exist_ok=True)

    built = []
    for cell, block in blocks.cells(sizes):
        (netlist_folder / f"{cell}.spice").write_text(block.schematic_view(kit, sizes, cell))

        # a cell held on its schematic has no layout yet
        views = block.layout_view(kit, sizes, cell)
        if views is not None:
            drawing, top = views
            drawing.write(gds_folder / f"{cell}.gds", top)
            (strap_folder / f"{cell}.toml").write_text(strap_table(kit, cell, drawing))
        built.append(cell)
    return built


def strap_table(kit, cell, drawing):
    """The router's straps and vias of one cell with their currents, for the current-density check."""
    lines = ["# Straps and vias that the strap router drew, written by python -m nagphasecells build",
             f'cell = "{cell}"', f'kit  = "{kit.name}"', ""]
    for strap in drawing.straps:
        lines += ["[[strap]]", f'net        = "{strap.net}"', f'layer      = "{strap.layer}"',
                  f"box_nm     = [{', '.join(str(value) for value in strap.box)}]",
                  f"current_ua = {strap.current_a * 1e6:.6g}", ""]
    for group in drawing.vias:
        cuts = ", ".join("[" + ", ".join(str(value) for value in cut) + "]" for cut in group.cuts)
        lines += ["[[via]]", f'net        = "{group.net}"', f'layer      = "{group.layer}"',
                  f"cuts_nm    = [{cuts}]", f"current_ua = {group.current_a * 1e6:.6g}", ""]
    return "\n".join(lines)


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
    resistor_command = commands.add_parser("check-resistors", help="extracted resistor pair against its schematic")
    resistor_command.add_argument("--kit", required=True)
    resistor_command.add_argument("--extracted", default=None,
                                  help="netlist of signoff extract (default build/extracted/resistor_pair.spice)")
    resistor_command.add_argument("--schematic", default=None,
                                  help="schematic netlist (default build/KIT/netlist/resistor_pair.spice)")
    resistor_command.add_argument("--gds", default=None,
                                  help="layout the netlist was extracted from (default build/KIT/gds/resistor_pair.gds)")
    density_command = commands.add_parser("check-current-density", help="every routed strap against its current")
    density_command.add_argument("--kit", required=True)
    density_command.add_argument("--build", default=None, help="build folder with gds/ and straps/ (default build/KIT)")
    commands.add_parser("post-converter", help="converter figures from the run folder in SIGNOFF_DIR")
    commands.add_parser("post-startup", help="converter start-up figures from the run folder in SIGNOFF_DIR")
    sweep_command = commands.add_parser("post-sweep",
                                        help="interpolator INL and DNL from the run folder in SIGNOFF_DIR")
    sweep_command.add_argument("--core", action="store_true", help="measure the core's differential wave as well")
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
    if arguments.command == "check-resistors":
        from .checks import resistor_match
        return resistor_match.command(arguments.kit, arguments.extracted, arguments.schematic, arguments.gds)
    if arguments.command == "check-current-density":
        from .checks import current_density
        return current_density.command(arguments.kit, arguments.build)
    if arguments.command == "post-converter":
        from .waveforms import converter
        return converter.command()
    if arguments.command == "post-startup":
        from .waveforms import startup
        return startup.command()
    if arguments.command == "post-sweep":
        from .waveforms import sweep
        return sweep.command(core=arguments.core)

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
