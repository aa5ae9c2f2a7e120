#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py
# Sizing studies: Monte Carlo, noise and headroom runs
# ----------------------------------------------------------------------

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nagphasecells.sizes import load_sizes                     # noqa: E402
from nagphasecells.sizing import SizingError                   # noqa: E402
from nagphasecells.sizing import design, mismatch, results     # noqa: E402
from nagphasecells.sizing.spice_raw import read_raw            # noqa: E402

STUDY_FOLDER = ROOT / "studies"
BUILD_FOLDER = ROOT / "build" / "study"
STUDIES = ("mismatch", "noise", "headroom")
PAIRS = 300
SIZES_UM = [(1.0, 1.0, 1), (2.0, 2.0, 1), (4.0, 4.0, 1), (8.0, 8.0, 1)]
TYPICAL_TEMPERATURES_C = [-40, 27, 125]
NOISE_TEMPERATURE_C = 27
NOISE_FREQUENCY_HZ = 10e6
WIDTH_MULTIPLES = (1, 2, 4)

# ----------------------------------------------------------------------
# Kit set-up
# ----------------------------------------------------------------------
# One seed per kit, device and size: every temperature and section sees
# the same drawn pairs, so their C1 differ by the model alone. The seed is
# set by .option seed, because ngspice draws the agauss() of the model
# parameters from that generator and not from the rndseed variable.
KITS = {
    "sky130": {
        "library":   "sky130A/libs.tech/combined/sky130.lib.spice",
        "section":   "{process}_mm",
        "typical":   "{process}",
        "channel":   "onoise.m.xdut.msky130_fd_pr__nfet_01v8.id",
        "osdi":      [],
        "micron":    "",
        "devices":   {"nmos": ("sky130_fd_pr__nfet_01v8", "sky130_nfet.sp", 1301),
                      "pmos": ("sky130_fd_pr__pfet_01v8", "sky130_pfet.sp", 1302)},
    },
    "sg13g2": {
        "library":   "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
        "section":   "mos_{process}_mismatch",
        "typical":   "mos_{process}",
        "channel":   "onoise_n.xdut.nsg13_lv_nmos_idid",
        "osdi":      ["psp103.osdi", "psp103_nqs.osdi"],
        "osdi_path": "ihp-sg13g2/libs.tech/ngspice/osdi",
        "micron":    "u",
        "devices":   {"nmos": ("sg13_lv_nmos", "sg13g2_nmos.sp", 1311),
                      "pmos": ("sg13_lv_pmos", "sg13g2_pmos.sp", 1312)},
    },
}


@dataclass
class Run:
    kit: str
    study: str
    name: str
    deck: str
    section: str
    temp_c: float
    seed: int = 1
    params: str = ""
    device: str = "nmos"
    process: str = "tt"
    corner: str = ""
    size_um: tuple = ()

    @property
    def folder(self):
        return BUILD_FOLDER / self.kit / self.study / self.name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise SizingError("PDK_ROOT is not set to a folder")
    return Path(root)


def locked_corners(kit):
    with open(ROOT / "signoff" / f"interpolator_{kit}.limits.toml", "rb") as handle:
        return tomllib.load(handle)["corner"]


def unit_of(kit):
    """Unit size (W, L, fingers) of the weight DAC and its current."""
    table = load_sizes(kit)["weight_dac"]
    width = table["unit_width_um"]["b0"][0]
    size = (float(width), float(table["length_um"]), int(table["unit_fingers"]))
    return size, design.unit_current_a(kit)


def length(kit, value_um):
    return f"{value_um:g}{KITS[kit]['micron']}"


# ----------------------------------------------------------------------
# Run lists
# ----------------------------------------------------------------------
def mismatch_runs(kit):
    setup = KITS[kit]
    unit_um, _ = unit_of(kit)
    corners = locked_corners(kit)
    points = [(device, "tt", temp) for device in setup["devices"] for temp in TYPICAL_TEMPERATURES_C]
    points += [("nmos", corner["process"], corner["temp"]) for corner in corners if corner["process"] != "tt"]

    runs = []
    for device, process, temp in points:
        corner = next((c["name"] for c in corners if c["process"] == process and c["temp"] == temp), "")
        for index, size in enumerate(SIZES_UM + [unit_um]):
            params = f".param size_w={length(kit, size[0])} size_l={length(kit, size[1])} size_nf={size[2]}"
            runs.append(Run(kit, "mismatch", f"{device}_{process}_{temp:g}C_size{index}",
                            setup["devices"][device][1], setup["section"].format(process=process), temp,
                            10 * setup["devices"][device][2] + index, params, device, process, corner, size))
    return runs


def noise_runs(kit):
    unit_um, _ = unit_of(kit)
    corner = next(c for c in locked_corners(kit) if c["name"] == "tt")
    # The unit drain sits near a third of the supply in the core's stack,
    # well in saturation, where the channel noise hardly moves with it.
    params = (f".param unit_w={length(kit, unit_um[0])} unit_l={length(kit, unit_um[1])} "
              f"unit_nf={unit_um[2]} drain_v={corner['vdd'] / 3:.3f}")
    return [Run(kit, "noise", "nmos_tt", f"{kit}.sp", KITS[kit]["typical"].format(process="tt"),
                NOISE_TEMPERATURE_C, params=params)]


def headroom_runs(kit):
    core = load_sizes(kit)["core"]
    peak = core["peak_current_ua"] * 1e-6
    runs = []
    for corner in locked_corners(kit):
        params = (f".param pair_w={length(kit, core['pair_width_um'])} "
                  f"pair_l={length(kit, core['pair_length_um'])} pair_nf={core['pair_fingers']} "
                  f"peak_current={peak:g}\n"
                  f".param drain_v={corner['vdd'] - peak * core['load_ohm']:.4f} "
                  f"gate_v={corner['vdd'] - core['input_cm_drop_v']:.4f}")
        runs.append(Run(kit, "headroom", f"pair_{corner['name']}", f"{kit}.sp",
                        KITS[kit]["typical"].format(process=corner["process"]), corner["temp"], params=params,
                        process=corner["process"], corner=corner["name"]))
    return runs


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------
def inputs_of(run):
    """The files that a run folder starts with, by name."""
    setup = KITS[run.kit]
    root = pdk_root()
    init = ["set num_threads=1"]
    init += [f"osdi '{root / setup['osdi_path'] / name}'" for name in setup["osdi"]]
    return {
        ".spiceinit": "\n".join(init) + "\n",
        "setup.inc": (f"* Models, temperature, seed and sizes of run {run.name}\n"
                      f".lib {root / setup['library']} {run.section}\n"
                      f".temp {run.temp_c:g}\n.option seed={run.seed}\n{run.params}\n"),
        run.deck: (STUDY_FOLDER / run.study / run.deck).read_text(),
    }


def prepare(run):
    """Fresh run folder; False where an earlier run had exactly these inputs and finished.

    The kit's model files are not among the inputs, so a changed PDK needs
    an empty build/study folder.
    """
    inputs = inputs_of(run)
    finished = run.folder / "finished"
    if finished.is_file() and all((run.folder / name).is_file() and (run.folder / name).read_text() == text
                                  for name, text in inputs.items()):
        return False
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    for name, text in inputs.items():
        (run.folder / name).write_text(text)
    return True


def simulate(run):
    with open(run.folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", run.deck], cwd=run.folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise SizingError(f"ngspice failed in {run.folder} (exit {status.returncode})")
    (run.folder / "finished").write_text("")
    return run


def printed(run, names):
    """Figures that a deck printed as 'name = number'; each must be there once."""
    text = (run.folder / "ngspice.log").read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1:
            raise SizingError(f"{run.folder}/ngspice.log prints '{name}' {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise SizingError(f"{run.folder}/ngspice.log prints '{name}' as {found[0]!r}, not a number") from error
    return values


# ----------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------
def analyse_mismatch(runs):
    """One result per device, section and temperature, from its runs of every size."""
    unit_um, unit_current = unit_of(runs[0].kit)
    density = unit_current / (unit_um[0] / unit_um[1])
    groups = {}
    for run in runs:
        groups.setdefault((run.device, run.process, run.temp_c), []).append(run)

    analysed = []
    for (device, process, temp), members in groups.items():
        statistics = []
        for run in members:
            sweep = mismatch.pair_sweep(read_raw(run.folder / "mismatch.raw"), *run.size_um[:2], PAIRS)
            statistics.append(mismatch.size_statistics(sweep, density))
        first = members[0]
        model, _, seed = KITS[first.kit]["devices"][device]
        analysed.append(results.MismatchRun(
            device=device, model=model, process=process, section=first.section, corner=first.corner,
            temp_c=float(temp), seed=seed, c1_v_um=mismatch.fit_c1(statistics),
            unit_index=[run.size_um for run in members].index(unit_um), sizes=statistics))
    return analysed


def analyse_noise(runs):
    return [noise_result(run) for run in runs]


def noise_result(run):
    channel = KITS[run.kit]["channel"]
    values = printed(run, ["gate_v", "drain_current_a", "gm_s", channel, "onoise_spectrum", "frequency"])
    if abs(values["frequency"] / NOISE_FREQUENCY_HZ - 1) > 1e-6:
        raise SizingError(f"{run.name}: noise summary at {values['frequency']} Hz, not {NOISE_FREQUENCY_HZ}")
    unit_um, _ = unit_of(run.kit)
    return results.NoiseRun(model=KITS[run.kit]["devices"]["nmos"][0], section=run.section,
                            temp_c=float(run.temp_c), width_um=unit_um[0], length_um=unit_um[1],
                            gate_v=values["gate_v"], drain_current_a=values["drain_current_a"],
                            gm_s=values["gm_s"], frequency_hz=values["frequency"],
                            channel_noise_a_per_rt_hz=values[channel],
                            total_noise_a_per_rt_hz=values["onoise_spectrum"])


def analyse_headroom(runs):
    return [headroom_result(run) for run in runs]


def headroom_result(run):
    core = load_sizes(run.kit)["core"]
    corner = next(c for c in locked_corners(run.kit) if c["name"] == run.corner)
    names = [f"{point}_tail_v_{multiple}" for point in ("peak", "crossing") for multiple in WIDTH_MULTIPLES]
    values = printed(run, names)
    return results.HeadroomRun(corner=run.corner, section=run.section, temp_c=float(run.temp_c),
                               vdd_v=float(corner["vdd"]),
                               pair_width_um=float(core["pair_width_um"]),
                               pair_length_um=float(core["pair_length_um"]),
                               pair_fingers=int(core["pair_fingers"]),
                               width_multiples=list(WIDTH_MULTIPLES),
                               peak_current_a=core["peak_current_ua"] * 1e-6,
                               load_ohm=float(core["load_ohm"]),
                               input_cm_drop_v=float(core["input_cm_drop_v"]),
                               peak_tail_v=[values[f"peak_tail_v_{m}"] for m in WIDTH_MULTIPLES],
                               crossing_tail_v=[values[f"crossing_tail_v_{m}"] for m in WIDTH_MULTIPLES])


# ----------------------------------------------------------------------
# Study of one kit
# ----------------------------------------------------------------------
RUN_LISTS = {"mismatch": mismatch_runs, "noise": noise_runs, "headroom": headroom_runs}
ANALYSES = {"mismatch": analyse_mismatch, "noise": analyse_noise, "headroom": analyse_headroom}


def header(kit, source):
    _, unit_current = unit_of(kit)
    return results.RunHeader(generator="studies/run.py (make study)", date=datetime.date.today().isoformat(),
                             source=source, simulator=simulator_version(), pairs=PAIRS,
                             threshold_current_per_square_a=mismatch.THRESHOLD_CURRENT_PER_SQUARE_A,
                             unit_current_a=unit_current)


def study(kit, studies, jobs, source):
    runs = [run for name in studies for run in RUN_LISTS[name](kit)]
    pending = [run for run in runs if prepare(run)]
    print(f"study {kit}: {len(pending)} of {len(runs)} runs to simulate")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(simulate, pending))

    written = []
    for name in studies:
        analysed = ANALYSES[name]([run for run in runs if run.study == name])
        path = results.RESULTS_FOLDER / f"{name}_{kit}.toml"
        results.write_results(path, kit, header(kit, source), analysed, name)
        written.append((path, analysed))
    return written


def source_revision():
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return commit.stdout.strip() or "unknown"


def simulator_version():
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in version.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *").split(":")[0].strip()
    raise SizingError("ngspice -v printed no version")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="studies/run.py")
    parser.add_argument("--kit", action="append", choices=sorted(KITS))
    parser.add_argument("--study", action="append", choices=STUDIES)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    # taken before any result is written, which would mark the tree as changed
    source = source_revision()
    status = 0
    for kit in arguments.kit or sorted(KITS):
        try:
            written = study(kit, arguments.study or list(STUDIES), max(1, arguments.jobs), source)
        except (SizingError, OSError, KeyError) as error:
            print(f"study {kit}: {error}", file=sys.stderr)
            status = 1
            continue
        for path, _ in written:
            print(f"study {kit}: wrote {path.relative_to(ROOT)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
