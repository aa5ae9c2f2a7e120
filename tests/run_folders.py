# ----------------------------------------------------------------------
# run_folders.py
# Synthetic run folders for the post script tests
# ----------------------------------------------------------------------

import numpy as np

from nagphasecells.waveforms.converter import CODES, GUARD_PERIODS


# ----------------------------------------------------------------------
# Code schedule
# ----------------------------------------------------------------------
def period_codes(setup, extra):
    """Code and whole periods left in its hold, for every period of the wave."""
    listing = []
    for code in range(CODES):
        first = 0 if code == 0 else setup.warm_periods + code * setup.hold_periods
        last = setup.warm_periods + (code + 1) * setup.hold_periods
        listing += [(code, last - 1 - index) for index in range(first, last)]
    return listing + [(CODES - 1, 0)] * extra


def measured_period(code, setup):
    return setup.warm_periods + (code + 1) * setup.hold_periods - 1 - GUARD_PERIODS


# ----------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------
def pulse_wave(time, edges, low, high, ramp_s):
    """A wave of straight ramps through the given (instant, rising) edges, starting low.

    An edge that keeps the level, or comes within a ramp of the edge
    taken before it, is passed over.
    """
    points, level, previous = [(time[0], low)], low, -np.inf
    for instant, rising in edges:
        if rising == (level == high) or instant - ramp_s <= previous:
            continue
        target = high if rising else low
        points += [(instant - ramp_s / 2, level), (instant + ramp_s / 2, target)]
        level, previous = target, instant
    points.append((time[-1], level))
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------
def setup_line(name, setup):
    """The setup line the deck echoes into run.log."""
    return (f"{name} period_s={setup.period_s:g} start_s={setup.start_s:g} warm_periods={setup.warm_periods} "
            f"hold_periods={setup.hold_periods} settle_periods={setup.settle_periods} "
            f"slowest_tau_periods={setup.slowest_tau_periods:g}")


def log_folder(folder, log):
    """A run folder with run.log alone."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(log + "\n")
    return folder


def run_folder(folder, wave, names, wave_name, log):
    """A run folder as the deck leaves it: the wave table and run.log."""
    log_folder(folder, "ngspice output\n" + log)
    columns = [name for name in names if name in wave]
    table = np.column_stack([wave[name] for name in columns])
    np.savetxt(folder / wave_name, table, fmt="%.9e", header=" ".join(columns), comments="")
    return folder


# ----------------------------------------------------------------------
# Environment and printed figures
# ----------------------------------------------------------------------
def environ(folder, vdd, corner="tt"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": corner}


def printed(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.split("=")[0].strip() == name]
