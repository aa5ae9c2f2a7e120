#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise_lengths.py
# SKY130 channel noise against the rule over lengths
# ----------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies"))

import run as study                                            # noqa: E402
from nagphasecells.sizes import load_sizes                     # noqa: E402
from nagphasecells.sizing import SizingError, rules            # noqa: E402
from nagphasecells.sizing.results import load_results          # noqa: E402

KIT = "sky130"
DECK = "sky130_lengths.sp"
BUILD_FOLDER = ROOT / "build" / "study_lengths"
LENGTHS_UM = (1.0, 2.0, 4.0, 8.0)
TOLERANCE = 0.01
CURRENT_TOLERANCE = 1e-3


@dataclass
class LengthRun(study.Run):
    current_a: float = 0.0

    @property
    def folder(self):
        return BUILD_FOLDER / self.name


# ----------------------------------------------------------------------
# Run list
# ----------------------------------------------------------------------
def study_noise_run():
    """The committed study's own noise run, whose section, temperature and drain voltage are reused."""
    runs = study.noise_runs(KIT)
    if len(runs) != 1:
        raise SizingError(f"studies/run.py lists {len(runs)} noise runs for {KIT}, not one")
    return runs[0]


def drain_voltage(reference):
    found = re.findall(r"\bdrain_v=([-+0-9.eE]+)", reference.params)
    if len(found) != 1:
        raise SizingError(f"study noise run gives drain_v {len(found)} times, not once: {reference.params!r}")
    return found[0]


def length_runs():
    reference = study_noise_run()
    drain_v = drain_voltage(reference)
    unit_um, unit_current = study.unit_of(KIT)
    core = load_sizes(KIT)["core"]
    pair_um = (float(core["pair_width_um"]), float(core["pair_length_um"]), int(core["pair_fingers"]))

    # W = L keeps every length at about the unit's current per square,
    # in strong inversion and saturation at the unit current.
    points = [("unit", unit_um, unit_current)]
    points += [(f"length_{value:g}um", (value, value, 1), unit_current) for value in LENGTHS_UM]
    # The pair device also runs at its own currents, the peak and half of
    # it at the crossing, as in the headroom study.
    peak_current = core["peak_current_ua"] * 1e-6
    points += [("pair", pair_um, unit_current),
               ("pair_crossing", pair_um, peak_current / 2),
               ("pair_peak", pair_um, peak_current)]

    runs = []
    for name, size, current in points:
        params = (f".param device_w={study.length(KIT, size[0])} device_l={study.length(KIT, size[1])} "
                  f"device_nf={size[2]} drain_v={drain_v} device_current={current:g}")
        runs.append(LengthRun(KIT, "noise", name, DECK, reference.section, reference.temp_c,
                              seed=reference.seed, params=params, size_um=size, current_a=current))
    return runs


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
def prepare(run):
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    for name, text in study.inputs_of(run).items():
        (run.folder / name).write_text(text)


def simulate(run):
    prepare(run)
    return study.simulate(run)


def figures(run):
    channel = study.KITS[KIT]["channel"]
    values = study.printed(run, ["gate_v", "drain_current_a", "threshold_v", "saturation_v", "gm_s",
                                 channel, "onoise_spectrum", "frequency"])
    if abs(values["frequency"] / study.NOISE_FREQUENCY_HZ - 1) > 1e-6:
        raise SizingError(f"{run.name}: noise summary at {values['frequency']} Hz, not {study.NOISE_FREQUENCY_HZ}")
    if abs(values["drain_current_a"] / run.current_a - 1) > CURRENT_TOLERANCE:
        raise SizingError(f"{run.name}: biased at {values['drain_current_a']} A, not {run.current_a} A")

    drain_v = float(drain_voltage(run))
    if values["saturation_v"] >= drain_v:
        raise SizingError(f"{run.name}: VDSAT {values['saturation_v']:.3f} V reaches VDS {drain_v} V")

    rule = math.sqrt(rules.mos_drain_noise_a2_per_hz(values["gm_s"], run.temp_c))
    values.update(channel=values[channel], rule=rule, ratio=(values[channel] / rule) ** 2,
                  overdrive_v=values["gate_v"] - values["threshold_v"])
    return values


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def table(runs, measured):
    header = ("Run", "W x L (um)", "ID (uA)", "VGS (V)", "VGS-VT (mV)", "VDSAT (V)", "gm (uS)", "gm/ID (1/V)",
              "Channel (pA/rtHz)", "8kT gm/3 (pA/rtHz)", "Power ratio")
    rows = []
    for run in runs:
        value = measured[run.name]
        rows.append((run.name, f"{run.size_um[0]:g} x {run.size_um[1]:g}",
                     f"{value['drain_current_a'] * 1e6:.2f}", f"{value['gate_v']:.4f}",
                     f"{value['overdrive_v'] * 1e3:.0f}", f"{value['saturation_v']:.3f}",
                     f"{value['gm_s'] * 1e6:.2f}", f"{value['gm_s'] / value['drain_current_a']:.2f}",
                     f"{value['channel'] * 1e12:.4f}", f"{value['rule'] * 1e12:.4f}", f"{value['ratio']:.3f}"))
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [header] + rows)


def reproduction(unit_run, unit):
    """Relative differences of the unit row from the committed study result; a list of misses."""
    committed = load_results("noise", KIT).runs[0]
    if (committed.width_um, committed.length_um) != tuple(unit_run.size_um[:2]):
        return [f"committed unit is {committed.width_um:g} x {committed.length_um:g} um, "
                f"this run {unit_run.size_um[0]:g} x {unit_run.size_um[1]:g} um"], []

    rule = math.sqrt(rules.mos_drain_noise_a2_per_hz(committed.gm_s, committed.temp_c))
    pairs = [("gm", committed.gm_s, unit["gm_s"]),
             ("channel noise", committed.channel_noise_a_per_rt_hz, unit["channel"]),
             ("power ratio", (committed.channel_noise_a_per_rt_hz / rule) ** 2, unit["ratio"])]
    lines = [f"{name:<14} committed {old:.6g}  this run {new:.6g}  difference {(new / old - 1) * 100:+.4f} %"
             for name, old, new in pairs]
    misses = [f"{name} differs by {(new / old - 1) * 100:+.3f} %, over {TOLERANCE * 100:g} %"
              for name, old, new in pairs if abs(new / old - 1) > TOLERANCE]
    return misses, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/noise_lengths.py")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        runs = length_runs()
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            list(pool.map(simulate, runs))
        measured = {run.name: figures(run) for run in runs}
    except (SizingError, OSError, KeyError) as error:
        print(f"noise lengths: {error}", file=sys.stderr)
        return 1

    print(f"{KIT}, {runs[0].section}, {runs[0].temp_c:g} C, VDS {drain_voltage(runs[0])} V, "
          f"{study.NOISE_FREQUENCY_HZ / 1e6:g} MHz, simulator {study.simulator_version()}\n")
    print(table(runs, measured))
    misses, lines = reproduction(runs[0], measured[runs[0].name])
    print("\nunit against studies/results/noise_sky130.toml")
    for line in lines + misses:
        print(f"  {line}")
    print(f"\n{len(runs)} runs in {time.monotonic() - start:.1f} s wall time, {arguments.jobs} jobs")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
