#!/usr/bin/env python3
# ----------------------------------------------------------------------
# variants.py
# Core study netlists and configurations from the size table
# ----------------------------------------------------------------------

import argparse
import copy
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from nagphasecells.blocks import converter, cross_quad_pair, phase_interpolator   # noqa: E402
from nagphasecells.kits import KitError, load_kit                      # noqa: E402
from nagphasecells.netlist import NetlistError                         # noqa: E402
from nagphasecells.sizes import SizeError, load_sizes                  # noqa: E402

STUDY = Path("studies/core")
SCRIPT = STUDY / "variants.py"
KIT = "sky130"
PAIR = "cross_quad_nmos"

# cells that every variant takes from the build
BUILT_CELLS = ["weight_dac", "resistor_pair", "converter"]


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    overrides: dict = field(default_factory=dict)
    hold: int = 0
    step: str = ""

    @property
    def folder(self):
        return STUDY / self.name

    @property
    def config(self):
        return STUDY / f"{self.name}.toml"


# ----------------------------------------------------------------------
# Variants of the size table
# ----------------------------------------------------------------------
# MIM plates of 2 fF/um2 at tt and 1.78 fF/um2 at the low corner. With the
# load pair's 1671 Ohm at ff_cold, plates of 34.3, 41.0 and 48.5 um give
# time constants of 1.4, 2.0 and 2.8 periods there, and the converter
# bench's 2.06 pF (32.1 um) gives 1.23. Gate capacitors of 3 x 2 um and
# 3 x 4 um add about 50 and 100 fF to each buffer output. A keep-alive
# device of 0.77 um at the unit's length carries 2 uA, one of 0.42 um
# about 1.1 uA. The levers were varied from the core without edge
# capacitors, and the study chose edge_50f, which the size table holds.
NO_EDGE = {"phase_interpolator.buffer.load_cap_w_um": 0}
EDGE_50F = {"phase_interpolator.buffer.load_cap_w_um": 3.0, "phase_interpolator.buffer.load_cap_l_um": 2.0}
EDGE_100F = {"phase_interpolator.buffer.load_cap_w_um": 3.0, "phase_interpolator.buffer.load_cap_l_um": 4.0}
COUPLING_2P = {"converter.coupling.cap_w_um": 31.6, "converter.coupling.cap_l_um": 31.6}

VARIANTS = (
    Variant("base",       "The core before the study's choice, without edge capacitors", NO_EDGE),
    Variant("cap_32",     "Integrating plates of 32.1 um, 1.23 periods at ff_cold",
            {**NO_EDGE, "core.cap_w_um": 32.1, "core.cap_l_um": 32.1}),
    Variant("cap_41",     "Integrating plates of 41.0 um, 2.0 periods at ff_cold",
            {**NO_EDGE, "core.cap_w_um": 41.0, "core.cap_l_um": 41.0}),
    Variant("cap_48",     "Integrating plates of 48.5 um, 2.8 periods at ff_cold",
            {**NO_EDGE, "core.cap_w_um": 48.5, "core.cap_l_um": 48.5}),
    Variant("pair_2",     "Pair devices of W = 2 um",          {**NO_EDGE, "core.pair_width_um": 2.0}),
    Variant("pair_8",     "Pair devices of W = 8 um",          {**NO_EDGE, "core.pair_width_um": 8.0}),
    Variant("edge_50f",   "About 50 fF more on each buffer output", EDGE_50F),
    Variant("edge_100f",  "About 100 fF more on each buffer output", EDGE_100F),
    Variant("keep_1u",    "About 1.1 uA kept in both tails", {**NO_EDGE, "core.keep_alive_w_um": 0.42}),
    Variant("keep_2u",    "2 uA kept in both tails",         {**NO_EDGE, "core.keep_alive_w_um": 0.77}),
    Variant("coupling_2p", "Converter coupling of 2 pF, ten times the size table's", {**NO_EDGE, **COUPLING_2P}),
    Variant("coupling_2p_hold100", "Converter coupling of 2 pF, each code held 100 periods",
            {**NO_EDGE, **COUPLING_2P}, hold=100, step="5p"),
    Variant("step_5p",    "The size table's core with the transient step held to 5 ps", step="5p"),
    Variant("step_15p",   "The size table's core with the transient step held to 15 ps", step="15p"),
    Variant("step_20p",   "The size table's core with the transient step held to 20 ps", step="20p"),
)

MAIN_BENCH = Path("benches/sky130/sweep.sp")
HEADROOM_BENCH = STUDY / "headroom.sp"
BENCH_HOLD = 40
BENCH_WARM = 64
BENCH_STOP = "1760.6875n"
BENCH_STEP = "15p"

# The ss crossing with low passives, which no locked corner holds
CROSSING_CORNER = """[[corner]]
name    = "ss_cold_lowres"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
"""


# keys that a size table may leave out
OPTIONAL = {"core.keep_alive_w_um", "phase_interpolator.buffer.load_cap_w_um",
            "phase_interpolator.buffer.load_cap_l_um"}


def apply(sizes, overrides):
    """A copy of the size table with dotted keys replaced; every key must exist or be optional."""
    changed = copy.deepcopy(sizes)
    for dotted, value in overrides.items():
        *path, key = dotted.split(".")
        table = changed
        for name in path:
            if not isinstance(table.get(name), dict):
                raise StudyError(f"the size table has no [{'.'.join(path)}] for {dotted}")
            table = table[name]
        if key not in table and dotted not in OPTIONAL:
            raise StudyError(f"the size table has no {dotted}")
        table[key] = value
    return changed


# ----------------------------------------------------------------------
# Files of one variant
# ----------------------------------------------------------------------
def header(variant):
    return (f"* Written by {SCRIPT} for the core study variant '{variant.name}'.\n"
            f"* {variant.about}. Run the script again rather than edit.\n")


def own_converter(variant):
    return any(key.startswith(f"{converter.CELL}.") for key in variant.overrides)


def deck(variant):
    return variant.folder / "sweep.sp" if variant.hold or variant.step else MAIN_BENCH


def configuration(variant):
    cell_lines = []
    built = [cell for cell in BUILT_CELLS if not (cell == converter.CELL and own_converter(variant))]
    for cell in built:
        ports = {"weight_dac": "ibias out_b0 out_b1 out_b2 out_b3 out_fix vss",
                 "resistor_pair": "a_0 a_1 b_0 b_1 vss",
                 "converter": "vdd vss inp inn ibias out"}[cell]
        cell_lines += ["[[cell]]", f'name   = "{cell}"', f'ports  = "{ports}"', 'layout = ""', ""]
    own = [(PAIR, "gate_a gate_b drain_a drain_b source vss"),
           (phase_interpolator.CELL, " ".join(phase_interpolator.PORTS))]
    if own_converter(variant):
        own.append((converter.CELL, " ".join(converter.PORTS)))
    for cell, ports in own:
        cell_lines += ["[[cell]]", f'name      = "{cell}"', f'ports     = "{ports}"',
                       f'schematic = "{variant.folder / (cell + ".spice")}"', 'layout    = ""', ""]
    cells = ", ".join(f'"{cell}"' for cell in built + [cell for cell, _ in own])
    return "\n".join([
        "# " + "-" * 70,
        f"# {variant.name}.toml",
        "# Core study configuration of one variant, SKY130",
        "# " + "-" * 70,
        f"# Written by {SCRIPT}. {variant.about}.",
        "",
        'include = "signoff/interpolator_sky130.limits.toml"',
        "",
        "[library]",
        f"cells      = [{cells}]",
        'layout     = "build/sky130/gds/{cell}.gds"',
        'schematic  = "build/sky130/netlist/{cell}.spice"',
        'parasitics = "c"',
        "",
        *cell_lines,
        CROSSING_CORNER,
        "[spice]",
        'include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]',
        "",
        "[[bench]]",
        'name = "sweep"',
        f'deck = "{deck(variant)}"',
        'post = ".venv/bin/python -m nagphasecells post-sweep --core"',
        "",
        "[[bench]]",
        'name = "headroom"',
        f'deck = "{HEADROOM_BENCH}"',
        "",
    ])


def own_deck(variant):
    """The main bench with another hold (its stop time and setup line to match) or another step."""
    text = (ROOT / MAIN_BENCH).read_text()
    hold = variant.hold or BENCH_HOLD
    step = variant.step or BENCH_STEP
    stop = 1e9 * (0.6875e-9 + (BENCH_WARM + 16 * hold) * 2.5e-9)
    swaps = ((f".param hold       = {BENCH_HOLD}", f".param hold       = {hold}"),
             (f".tran {BENCH_STEP} {BENCH_STOP}", f".tran {step} {stop:.4f}n"),
             (f"* The step is held to {BENCH_STEP[:-1]} ps,", f"* The step is held to {step[:-1]} ps,"),
             (f"hold_periods={BENCH_HOLD} ", f"hold_periods={hold} "))
    for old, new in swaps:
        if text.count(old) != 1:
            raise StudyError(f"{MAIN_BENCH} does not hold '{old}' exactly once")
        text = text.replace(old, new)
    first, rest = text.split("\n", 1)
    return (f"{first}\n* Written by {SCRIPT} from {MAIN_BENCH}, each code held {hold} periods, "
            f"the step held to {step}.\n{rest}")


def write_variant(kit, sizes, variant):
    changed = apply(sizes, variant.overrides)
    try:
        block = phase_interpolator.schematic(kit, changed)
        pair = cross_quad_pair.schematic(kit, changed, PAIR)
    except (SizeError, KitError, NetlistError) as error:
        raise StudyError(f"{variant.name}: {error}") from error
    folder = ROOT / variant.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{phase_interpolator.CELL}.spice").write_text(header(variant) + block)
    (folder / f"{PAIR}.spice").write_text(header(variant) + pair)
    if own_converter(variant):
        try:
            chain = converter.schematic(kit, changed)
        except (SizeError, KitError, NetlistError) as error:
            raise StudyError(f"{variant.name}: {error}") from error
        (folder / f"{converter.CELL}.spice").write_text(header(variant) + chain)
    if variant.hold or variant.step:
        (folder / "sweep.sp").write_text(own_deck(variant))
    (ROOT / variant.config).write_text(configuration(variant))


def main(argv=None):
    parser = argparse.ArgumentParser(description="core study netlists and configurations")
    parser.add_argument("names", nargs="*", help="variants to write (default: all)")
    arguments = parser.parse_args(argv)
    known = {variant.name: variant for variant in VARIANTS}
    unknown = [name for name in arguments.names if name not in known]
    if unknown:
        print(f"variants.py: no variant {', '.join(unknown)}", file=sys.stderr)
        return 1
    kit, sizes = load_kit(KIT), load_sizes(KIT)
    try:
        for name in arguments.names or known:
            write_variant(kit, sizes, known[name])
    except StudyError as error:
        print(f"variants.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
