#!/usr/bin/env python3
# ----------------------------------------------------------------------
# collect.py
# Core study tables from the sign-off run folders
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from studies.core.variants import VARIANTS   # noqa: E402

CORNERS = ["tt", "ff_cold", "ss_cold", "ss_hot", "nfast_pslow_hot", "nslow_pfast_cold", "ss_cold_lowres"]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
MEASURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")
HEADROOM = ["unit_b0_v", "unit_b1_v", "unit_b2_v", "unit_b3_v", "unit_fix_v", "tail_i_v", "tail_q_v",
            "gate_edge"]


class CollectError(Exception):
    pass


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------
def sweep_figures(path):
    """Every 'name = number' line of a sweep post log, by name, in order."""
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    for name in ("inl_lsb", "dnl_lsb", "core_inl_lsb", "core_dnl_lsb"):
        if len(figures.get(name, [])) != 16:
            raise CollectError(f"{path}: {len(figures.get(name, []))} values of {name}, not 16")
    return figures


def headroom_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = MEASURE.match(line.strip())
        if match and match.group(1) in HEADROOM:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in HEADROOM if name not in figures]
    if missing:
        raise CollectError(f"{path}: no {', '.join(missing)}")
    return figures


def span(values):
    return f"{min(values):+.3f} to {max(values):+.3f}"


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------
def runs_of(variant):
    """Label, run folder and sign-off run name of each sweep, with the bench's drive and with 200 ps edges."""
    for corner in CORNERS:
        yield corner, corner, corner
        yield f"{corner}, 200 ps drive edges", f"{corner}_drive200", f"{corner}_drive_edge_200p"


def sweep_table(runs, chosen=lambda variant: True):
    lines = ["| Variant | Corner | INL at out | DNL at out | INL at core | DNL at core | Delay of code 0 (ps) |",
             "|---|---|---|---|---|---|---|"]
    for variant in VARIANTS:
        if not chosen(variant):
            continue
        for label, folder, run in runs_of(variant):
            log = runs / variant.name / folder / "spec" / "sweep" / run / "post.log"
            if not log.is_file():
                continue
            figures = sweep_figures(log)
            lines.append(f"| {variant.name} | {label} | {span(figures['inl_lsb'])} | {span(figures['dnl_lsb'])} | "
                         f"{span(figures['core_inl_lsb'])} | {span(figures['core_dnl_lsb'])} | "
                         f"{figures['delay_ps'][0]:.1f} |")
    return lines


def step_table(runs, reference="step_5p"):
    """Largest change of INL and DNL at out and at the core, and of code 0's delay, against the reference step."""
    lines = ["| Variant | Corner | INL at out | DNL at out | INL at core | DNL at core | Delay of code 0 (ps) |",
             "|---|---|---|---|---|---|---|"]
    names = ("inl_lsb", "dnl_lsb", "core_inl_lsb", "core_dnl_lsb")
    for variant in VARIANTS:
        if not variant.step or variant.name == reference:
            continue
        for corner in CORNERS:
            log = runs / variant.name / corner / "spec" / "sweep" / corner / "post.log"
            base = runs / reference / corner / "spec" / "sweep" / corner / "post.log"
            if not log.is_file():
                continue
            if not base.is_file():
                raise CollectError(f"{base}: no run of {reference} to compare {variant.name} at {corner} with")
            figures, reference_figures = sweep_figures(log), sweep_figures(base)
            largest = [max(abs(a - b) for a, b in zip(figures[name], reference_figures[name])) for name in names]
            delay = figures["delay_ps"][0] - reference_figures["delay_ps"][0]
            lines.append(f"| {variant.name} | {corner} | " + " | ".join(f"{value:.3f}" for value in largest)
                         + f" | {delay:+.2f} |")
    return lines


def headroom_table(runs):
    lines = ["| Variant | Corner | Code | Lowest unit drain (V) | Lowest tail, I and Q (V) | Gate edge (ps) |",
             "|---|---|---|---|---|---|"]
    for variant in VARIANTS:
        for folder in sorted((runs / variant.name).glob("headroom_*/spec/headroom/*_code_*")):
            corner, code = folder.name.rsplit("_code_", 1)
            figures = headroom_figures(folder / "run.log")
            unit = min(figures[name] for name in HEADROOM[:5])
            lines.append(f"| {variant.name} | {corner} | {float(code):.0f} | {unit:.3f} | "
                         f"{figures['tail_i_v']:.3f}, {figures['tail_q_v']:.3f} | "
                         f"{figures['gate_edge'] * 1e12:.1f} |")
    return lines


SWEEP_INTRO = ["## 1 Code sweep", "", "INL and DNL in LSB over the 16 codes, at out and at the core's own zero crossing.", ""]


def study_lines(runs):
    return (["# Core study results, SKY130", "",
             "Written by studies/core/collect.py from the post logs and run logs of the runs that the core "
             "study lists (doc/studies/core.rst, sections 2 and 6), each `signoff sim` of one variant "
             "configuration at one corner. Run the script again rather than edit.", ""]
            + SWEEP_INTRO + sweep_table(runs)
            + ["", "## 2 Headroom", "",
               "Lowest unit drain and tail voltages over the last of 20 periods at a static code, and the "
               "time that the I pair's differential gate drive takes from -0.15 V to +0.15 V.", ""]
            + headroom_table(runs))


def step_lines(runs):
    return (["# Core study results, SKY130: the sweep bench's transient step", "",
             "Written by studies/core/collect.py --steps from the post logs of the runs that the core study "
             "lists (doc/studies/core.rst, section 2), each `signoff sim` of one step variant at one corner. "
             "Run the script again rather than edit.", ""]
            + SWEEP_INTRO + sweep_table(runs, lambda variant: variant.step)
            + ["", "## 2 Change against the 5 ps step", "",
               "The largest change over the 16 codes, in LSB, of INL and DNL at out and at the core, and the "
               "change of code 0's delay, of each step variant against step_5p at the same corner.", ""]
            + step_table(runs))


def main(argv=None):
    parser = argparse.ArgumentParser(description="core study tables in Markdown")
    parser.add_argument("runs", help="folder with VARIANT/CORNER run folders of signoff sim --out")
    parser.add_argument("--steps", action="store_true", help="only the transient step variants, against step_5p")
    arguments = parser.parse_args(argv)
    try:
        runs = Path(arguments.runs)
        if not runs.is_dir():
            raise CollectError(f"{runs}: no such folder of runs")
        lines = (step_lines if arguments.steps else study_lines)(runs)
    except (CollectError, OSError) as error:
        print(f"collect.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
