# ----------------------------------------------------------------------
# startup.py
# Converter start-up: when out's duty enters its window and stays there
# ----------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import WaveformError
from .converter import environment
from .crossings import read_setup, read_wrdata

WAVE_FILE = "startup_wave.txt"
LOG_FILE  = "run.log"
SETUP_TAG = "startup_setup"

TIME        = "time"
OUTPUT      = "v(out)"
SUPPLY_NODE = "v(vdd)"

# The block's duty row, which the start-up must reach within the warm-up
DUTY_LOW_PCT  = 45.0
DUTY_HIGH_PCT = 55.0

# A cycle of out counts only when it lasts one clock period within this
# fraction, so that a missed or extra edge never passes as a duty.
PERIOD_TOLERANCE = 0.1

# cycles at the end of the run that must all be in the window, and whose
# mean duty is the final duty
LAST_CYCLES = 4

# Bands around the final duty, in % of the period, whose entry times give
# the loop's slowest time constant: (t(0.1 %) - t(1 %)) / ln 10
WIDE_BAND_PCT   = 1.0
NARROW_BAND_PCT = 0.1


@dataclass(frozen=True)
class Setup:
    period_s: float
    ready_s: float
    warm_periods: int


@dataclass(frozen=True)
class Startup:
    settled_periods: float
    duty_pct: float
    cycles: int
    wide_periods: float
    narrow_periods: float
    starts_wide: bool

    @property
    def tau_periods(self):
        """The decay time constant between the two bands, or None when the duty starts inside the wide one."""
        if self.starts_wide or not self.narrow_periods > self.wide_periods:
            return None
        return (self.narrow_periods - self.wide_periods) / math.log(WIDE_BAND_PCT / NARROW_BAND_PCT)


def read_startup_setup(path):
    values = read_setup(path, SETUP_TAG, integers=("warm_periods",), numbers=("period_s", "ready_s"))
    setup = Setup(**values)
    if not setup.period_s > 0:
        raise WaveformError(f"{Path(path).name}: period_s = {setup.period_s:g} is not positive")
    if setup.ready_s < 0 or setup.warm_periods < 1:
        raise WaveformError(f"{Path(path).name}: ready_s must not be negative and warm_periods must be at least 1")
    return setup


def half_supply_crossings(wave):
    """Rising and falling instants of out through half of the supply node at each sample."""
    time, level = wave[TIME], wave[OUTPUT] - wave[SUPPLY_NODE] / 2
    above = level > 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    instants = time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])
    return instants[above[index + 1]], instants[~above[index + 1]]


def cycle_duties(wave, setup):
    """(rising instant, duty in %, whether the cycle lasts one period) of every cycle after ready_s."""
    rises, falls = half_supply_crossings(wave)
    rises = rises[rises >= setup.ready_s]
    found = []
    for start, end in zip(rises, rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        length = end - start
        whole = len(inside) == 1 and abs(length - setup.period_s) <= PERIOD_TOLERANCE * setup.period_s
        duty = (inside[0] - start) / length * 100 if len(inside) == 1 else float("nan")
        found.append((start, duty, whole))
    return found


def measure(wave, setup, vdd):
    """The time from ready_s after which every cycle of out is whole and within the duty window."""
    final = wave[SUPPLY_NODE][-1]
    if abs(final - vdd) > 1e-3:
        raise WaveformError(f"{SUPPLY_NODE} ends at {final:.4f} V, not at SIGNOFF_VDD = {vdd:g} V")
    cycles = cycle_duties(wave, setup)
    if len(cycles) < LAST_CYCLES:
        raise WaveformError(f"out makes {len(cycles)} cycles after {setup.ready_s * 1e9:.3f} ns, "
                            f"fewer than the {LAST_CYCLES} that the check needs")
    good = [whole and DUTY_LOW_PCT <= duty <= DUTY_HIGH_PCT for _, duty, whole in cycles]
    if not all(good[-LAST_CYCLES:]):
        duties = ", ".join(f"{duty:.2f}" for _, duty, _ in cycles[-LAST_CYCLES:])
        raise WaveformError(f"out's last {LAST_CYCLES} cycles are not all one period long and within "
                            f"{DUTY_LOW_PCT:g} to {DUTY_HIGH_PCT:g} % (duty {duties} %)")
    final = sum(duty for _, duty, _ in cycles[-LAST_CYCLES:]) / LAST_CYCLES
    wide, narrow = (band_entry(cycles, final, band) for band in (WIDE_BAND_PCT, NARROW_BAND_PCT))
    return Startup(periods(cycles, entered(good), setup), final, len(cycles), periods(cycles, wide, setup),
                   periods(cycles, narrow, setup), wide == 0)


def entered(good):
    """Index of the first cycle after which every cycle is good."""
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    return first


def band_entry(cycles, final, band):
    return entered([whole and abs(duty - final) <= band for _, duty, whole in cycles])


def periods(cycles, index, setup):
    return (cycles[index][0] - setup.ready_s) / setup.period_s


def report_lines(result, setup, corner):
    tau = result.tau_periods
    decay = [f"tau_periods = {tau:.2f}"] if tau is not None else [
        f"# corner {corner}: no decay time constant: the duty is within {WIDE_BAND_PCT:g} % of its final value "
        f"from the start"]
    return [f"settled_periods = {result.settled_periods:.2f}",
            f"duty_pct = {result.duty_pct:.3f}",
            f"wide_band_periods = {result.wide_periods:.2f}",
            f"narrow_band_periods = {result.narrow_periods:.2f}",
            *decay,
            f"# corner {corner}: out's duty stays within {DUTY_LOW_PCT:g} to {DUTY_HIGH_PCT:g} % from "
            f"{result.settled_periods:.2f} periods after {setup.ready_s * 1e9:.3f} ns, against a warm-up of "
            f"{setup.warm_periods} periods, over {result.cycles} cycles"]


def command(environ=None):
    environ = os.environ if environ is None else environ
    try:
        folder, vdd, corner = environment(environ)
        setup = read_startup_setup(folder / LOG_FILE)
        wave = read_wrdata(folder / WAVE_FILE, required=(TIME, OUTPUT, SUPPLY_NODE))
        result = measure(wave, setup, vdd)
    except WaveformError as error:
        for line in str(error).splitlines():
            print(f"post-startup: {line}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result, setup, corner)))
    return 0
