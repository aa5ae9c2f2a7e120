#!/usr/bin/env python3
# ----------------------------------------------------------------------
# variants.py
# Duty loop study: candidate converters, their bench decks, the start-up
# decks and the study configuration, from the size table and main bench
# ----------------------------------------------------------------------

import argparse
import copy
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from nagphasecells.blocks import converter               # noqa: E402
from nagphasecells.kits import KitError, load_kit        # noqa: E402
from nagphasecells.netlist import NetlistError           # noqa: E402
from nagphasecells.sizes import SizeError, load_sizes    # noqa: E402

STUDY = Path("studies/duty_loop")
SCRIPT = STUDY / "variants.py"
MAIN_BENCH = Path("benches/sky130/converter.sp")
KIT = "sky130"

DUT_LINE = "xdut vdd vss dut_p core_n ibias out converter\n"
WAVE_LINE = "wrdata converter_wave.txt diff v(out) v(code) i(vsupply) v(vdd) v(xdut.stage_set) v(xdut.stage_reset)\n"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    overrides: dict = field(default_factory=dict)
    drop_loop: bool = False

    @property
    def cell(self):
        return f"converter_{self.name}"


# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------
# Each candidate replaces the size table's [converter.duty_loop] keys
# that it names. The chosen loop is the size table's own, and the inner
# variant is the converter with its offset loop alone, as it was before
# the duty loop.
# The copy's sense has twice the half supply's gain, so its load
# capacitor has twice the area and the loop the same crossover. The pump
# has a mirror and an integrating gate in place of the loads.
COPY_AMPLIFIER = {"sense": "copy", "copy_n_um": 0.42, "copy_p_um": 0.84, "load_cap_w_um": 28.3, "load_cap_l_um": 28.3}
HALF_PUMP = {"integrator": "pump", "input_w_um": 0.42, "input_l_um": 0.15, "tail_w_um": 1.0, "tail_l_um": 0.5,
             "mirror_w_um": 4.0, "mirror_l_um": 0.15, "int_cap_w_um": 6.0, "int_cap_l_um": 6.0,
             "sense_resistor_l_um": 213.0, "sense_cap_w_um": 2.0, "sense_cap_l_um": 2.0, "trim_w_um": 0.42,
             "trim_l_um": 12.0}

VARIANTS = (
    Variant("inner", "The converter with its offset loop alone, without the duty loop", drop_loop=True),
    Variant("copy_amp", "Duty loop sensing out against its inverted copy, amplifier integrator", COPY_AMPLIFIER),
    Variant("half_pump", "Duty loop sensing out against half the supply, pump integrator", HALF_PUMP),
)

# The start-up decks run code 8, whose wave has the smallest swing, for
# 48 periods after the clocks start or the supply ramp ends.
STARTUP_CODE = 8
STARTUP_PERIODS = 48
PERIOD_NS = 2.5
START_NS = 1.0
RAMP_NS = 100.0
WARM_PERIODS = 192


@dataclass(frozen=True)
class Startup:
    name: str
    about: str
    grounded: str = ""
    ramp: bool = False

    @property
    def deck(self):
        return STUDY / f"{self.name}.sp"


# The latch holds either state while its pulses rest, and an initial
# condition on its low output sets the state that the operating point
# holds; a node set alone was tried and left the latch high either way.
STARTUPS = (Startup("startup_low", "From the operating point at code 8 with the latch forced low",
                    grounded="latch_q"),
            Startup("startup_high", "From the operating point at code 8 with the latch forced high",
                    grounded="latch_qn"),
            Startup("ramp", "From zero supply ramped over 100 ns at code 8", ramp=True))


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------
def apply(sizes, variant):
    """A copy of the size table with the variant's duty loop keys, or without the duty loop."""
    changed = copy.deepcopy(sizes)
    table = changed.get(converter.CELL, {})
    loop = table.get("duty_loop")
    if not isinstance(loop, dict):
        raise StudyError(f"the size table has no [{converter.CELL}.duty_loop]")
    if variant.drop_loop:
        del table["duty_loop"]
        return changed
    for key, value in variant.overrides.items():
        if key not in loop and key not in OPTIONAL:
            raise StudyError(f"{variant.name}: the size table has no {converter.CELL}.duty_loop.{key}")
        if value is None:
            loop.pop(key, None)
        else:
            loop[key] = value
    return changed


# keys that the size table's own loop may leave out
OPTIONAL = {"copy_n_um", "copy_p_um", "mirror_w_um", "mirror_l_um", "int_cap_w_um", "int_cap_l_um"}


def netlist(kit, sizes, variant):
    try:
        rendered = converter.schematic(kit, apply(sizes, variant))
    except (KitError, NetlistError, SizeError) as error:
        raise StudyError(f"{variant.name}: {error}") from error
    header = "* converter.spice\n"
    if not rendered.startswith(header):
        raise StudyError(f"{variant.name}: the rendered converter does not start with its banner")
    text = rendered.replace(".subckt converter ", f".subckt {variant.cell} ", 1)
    text = text.replace(".ends converter\n", f".ends {variant.cell}\n", 1)
    listed = "".join(f"*   {key} = {'(left out)' if value is None else value}\n"
                     for key, value in variant.overrides.items())
    change = ("without [converter.duty_loop]\n" if variant.drop_loop
              else "with these [converter.duty_loop] keys\n" + listed)
    return (f"* {variant.cell}.spice\n* {variant.about}. Written by {SCRIPT} from the size table "
            f"{change}" + text[len(header):])


# ----------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------
def replace_once(text, old, new):
    if text.count(old) != 1:
        raise StudyError(f"{MAIN_BENCH} does not hold '{old.strip()}' exactly once")
    return text.replace(old, new)


def replace_line(text, start, new):
    """The one line that starts with start, replaced whole."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(found) != 1:
        raise StudyError(f"{MAIN_BENCH} holds {len(found)} lines that start with '{start.strip()}', not one")
    lines[found[0]] = new
    return "".join(lines)


def titled(text, title, about):
    """The main bench with a title line and banner of its own."""
    lines = text.splitlines(keepends=True)
    if len(lines) < 4 or lines[2] != "* converter.sp\n":
        raise StudyError(f"{MAIN_BENCH}: no title line and banner with its file name at the top")
    return f"* {title}, written by {SCRIPT} from {MAIN_BENCH}\n" + lines[1] + f"* {about}\n" + "".join(lines[4:])


# the loop's own nodes, written beside the bench's columns
PUMP_COLUMNS = " v(xdut.duty_int)"
AMPLIFIER_COLUMNS = " v(xdut.duty_p) v(xdut.duty_n)"


def loop_columns(variant):
    return PUMP_COLUMNS if variant.overrides.get("integrator") == "pump" else AMPLIFIER_COLUMNS


def bench_deck(main, variant):
    text = titled(main, f"{variant.cell} testbench", f"bench_{variant.name}.sp: {variant.about}")
    text = replace_once(text, DUT_LINE, DUT_LINE.replace(" converter\n", f" {variant.cell}\n"))
    if variant.drop_loop:
        return text
    return replace_once(text, WAVE_LINE, WAVE_LINE.replace("\n", loop_columns(variant) + "\n"))


def startup_deck(main, startup):
    stop_ns = (RAMP_NS if startup.ramp else START_NS) + STARTUP_PERIODS * PERIOD_NS
    ready_ns = RAMP_NS if startup.ramp else START_NS
    text = titled(main, f"{startup.name} start-up deck", f"{startup.name}.sp: {startup.about}")
    text = replace_once(text, "bcode code 0 v = min(15, max(0, floor((time - first_code) / code_time)))\n",
                        f"bcode code 0 v = {STARTUP_CODE}\n")
    text = replace_line(text, ".tran 5p ", f".tran 5p {stop_ns:g}n\n")
    text = replace_line(text, 'echo "converter_setup ', f'echo "startup_setup period_s={PERIOD_NS:g}e-09 '
                        f'ready_s={ready_ns:g}e-09 warm_periods={WARM_PERIODS}"\n')
    text = replace_once(text, WAVE_LINE, f"wrdata startup_wave.txt v(out) v(vdd){AMPLIFIER_COLUMNS}\n")
    if startup.grounded:
        text = replace_once(text, ".tran 5p", f"* the latch's state at the operating point\n"
                            f".ic v(xdut.{startup.grounded})=0\n.tran 5p")
        return text

    # Every supply, the reference current and the core replica's currents
    # rise together from zero over the ramp.
    text = replace_once(text, ".param code_time", f".param ramp = {RAMP_NS:g}n\n.param code_time")
    for line in ("vsupply vdd  0", "vcore   vddc 0", "vload   vddl 0"):
        text = replace_once(text, f"{line} {{vdd}}\n", f"{line} pwl(0 0 {{ramp}} {{vdd}})\n")
    text = replace_once(text, "ireference vddc ibias 20u\n", "ireference vddc ibias pwl(0 0 {ramp} 20u)\n")
    for source in ("bi_p core_p", "bi_n core_n", "bq_p core_p", "bq_n core_n"):
        text = replace_once(text, f"{source} 0 i = unit *", f"{source} 0 i = unit * min(1, time / ramp) *")
    return text


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------
PORTS = " ".join(converter.PORTS)


def configuration():
    cells = ["resistor_pair", "converter", "converter_no_loop"] + [variant.cell for variant in VARIANTS]
    lines = ["# " + "-" * 70, "# sky130.toml", "# Duty loop study configuration, SKY130", "# " + "-" * 70,
             f"# Written by {SCRIPT}. Run the script again rather than edit.", "",
             'include = "signoff/interpolator_sky130.limits.toml"', "", "[library]",
             "cells      = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
             'layout     = "build/sky130/gds/{cell}.gds"', 'schematic  = "build/sky130/netlist/{cell}.spice"',
             'parasitics = "c"', "",
             "[[cell]]", 'name  = "resistor_pair"', 'ports = "a_0 a_1 b_0 b_1 vss"', "",
             "# the chosen converter from the build, and the chain without either loop",
             "[[cell]]", 'name   = "converter"', f'ports  = "{PORTS}"', 'layout = ""', "",
             "[[cell]]", 'name      = "converter_no_loop"', f'ports     = "{PORTS}"',
             'schematic = "studies/converter/converter_no_loop.spice"', 'layout    = ""', ""]
    for variant in VARIANTS:
        lines += ["[[cell]]", f'name      = "{variant.cell}"', f'ports     = "{PORTS}"',
                  f'schematic = "{STUDY / (variant.cell + ".spice")}"', 'layout    = ""', ""]
    lines += ["[spice]", 'include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]', "",
              "[[bench]]", 'name = "converter"', f'deck = "{STUDY / "bench_loop.sp"}"',
              'post = ".venv/bin/python -m nagphasecells post-converter"', "",
              "[[bench]]", 'name = "no_loop"', 'deck = "studies/converter/bench_no_loop.sp"',
              'post = ".venv/bin/python -m nagphasecells post-converter"', ""]
    for variant in VARIANTS:
        lines += ["[[bench]]", f'name = "{variant.name}"', f'deck = "{STUDY / ("bench_" + variant.name + ".sp")}"',
                  'post = ".venv/bin/python -m nagphasecells post-converter"', ""]
    for startup in STARTUPS:
        lines += ["[[bench]]", f'name = "{startup.name}"', f'deck = "{startup.deck}"',
                  'post = ".venv/bin/python -m nagphasecells post-startup"', ""]
    lines += ["# the operating point for the hand calculation of the loop gains, hand-written",
              "[[bench]]", 'name = "op"', f'deck = "{STUDY / "op.sp"}"', ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def generated(root):
    main = (root / MAIN_BENCH).read_text()
    try:
        kit, sizes = load_kit(KIT), load_sizes(KIT)
    except (KitError, SizeError) as error:
        raise StudyError(f"{KIT}: {error}") from error
    chosen = Variant("loop", "The chosen converter with both loops")
    files = {STUDY / "bench_loop.sp": replace_once(titled(main, "converter testbench", "bench_loop.sp: "
                                                          f"{chosen.about}, with the integrating node"),
                                                   WAVE_LINE, WAVE_LINE.replace("\n", AMPLIFIER_COLUMNS + "\n")),
             STUDY / "sky130.toml": configuration()}
    for variant in VARIANTS:
        files[STUDY / f"{variant.cell}.spice"] = netlist(kit, sizes, variant)
        files[STUDY / f"bench_{variant.name}.sp"] = bench_deck(main, variant)
    for startup in STARTUPS:
        files[startup.deck] = startup_deck(main, startup)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description="write or compare the duty loop study's generated files")
    parser.add_argument("--check", action="store_true", help="compare the committed files, write nothing")
    arguments = parser.parse_args(argv)
    try:
        files = generated(ROOT)
    except (OSError, StudyError) as error:
        print(f"variants: {error}", file=sys.stderr)
        return 1
    stale = []
    for path, text in files.items():
        target = ROOT / path
        if arguments.check:
            if not target.is_file() or target.read_text() != text:
                stale.append(str(path))
        else:
            target.write_text(text)
            print(f"wrote {path}")
    for path in stale:
        print(f"variants: {path} differs from what {SCRIPT} generates", file=sys.stderr)
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())
