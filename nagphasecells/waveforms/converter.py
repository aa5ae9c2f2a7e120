# ----------------------------------------------------------------------
# converter.py
# CML-to-CMOS converter figures over the sixteen codes
# ----------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import WaveformError
from .crossings import (crossings, edge_delay, last_crossing, mean_between, next_crossing, read_setup, read_wrdata,
                        unsettled, value_at)

CODES       = 16
WAVE_FILE   = "converter_wave.txt"
LOG_FILE    = "run.log"
SETUP_TAG   = "converter_setup"

TIME        = "time"
STIMULUS    = "diff"
OUTPUT      = "v(out)"
CODE        = "v(code)"
SUPPLY      = "i(vsupply)"
SUPPLY_NODE = "v(vdd)"
STAGE_SET   = "v(xdut.stage_set)"
STAGE_RESET = "v(xdut.stage_reset)"

# The code column is a staircase of one volt per code.
CODE_TOLERANCE_V = 0.25

# The run's supply against the corner's, and how near each rail out must
# come in every measured cycle, as a fraction of the supply
SUPPLY_TOLERANCE_V = 1e-3
RAIL_FRACTION      = 0.1

# The converter's output edge lags its stimulus edge by up to a period,
# and its linear stages still integrate the stimulus after that edge. The
# measured periods therefore end two periods before the code changes, so
# that no measured edge sees the next code's stimulus.
GUARD_PERIODS = 2


# ----------------------------------------------------------------------
# Run setup
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Setup:
    period_s: float
    start_s: float
    warm_periods: int
    hold_periods: int
    settle_periods: int
    slowest_tau_periods: float

    @property
    def slowest_ratio(self):
        """How much the slowest time constant lets a step shrink over one settling spacing."""
        return math.exp(-self.settle_periods / self.slowest_tau_periods)

    def code_end(self, code):
        return self.start_s + (self.warm_periods + (code + 1) * self.hold_periods) * self.period_s


def read_converter_setup(path):
    return read_bench_setup(path, SETUP_TAG)


def read_bench_setup(path, tag):
    """The setup line of a code-sweep bench, with room in each hold for the measured and guard periods."""
    values = read_setup(path, tag, integers=("warm_periods", "hold_periods", "settle_periods"),
                        numbers=("period_s", "start_s", "slowest_tau_periods"))
    setup = Setup(**values)
    if setup.period_s <= 0:
        raise WaveformError(f"{Path(path).name}: period_s = {setup.period_s:g} is not positive")
    if not setup.slowest_tau_periods > 0:
        raise WaveformError(f"{Path(path).name}: slowest_tau_periods = {setup.slowest_tau_periods:g} is not positive")
    if setup.settle_periods < 1:
        raise WaveformError(f"{Path(path).name}: settle_periods must be at least 1")
    if 2 * setup.settle_periods + 2 + GUARD_PERIODS > setup.hold_periods:
        raise WaveformError(f"{Path(path).name}: hold_periods = {setup.hold_periods} leaves no room for "
                            f"{2 * setup.settle_periods + 2} measured periods and {GUARD_PERIODS} guard periods")
    return setup


def read_converter_wave(path):
    """The wave columns; both latch stage columns or neither."""
    wave = read_wrdata(path, required=(TIME, STIMULUS, OUTPUT, CODE, SUPPLY, SUPPLY_NODE),
                       optional=(STAGE_SET, STAGE_RESET))
    stages = [name for name in (STAGE_SET, STAGE_RESET) if name in wave]
    if len(stages) == 1:
        raise WaveformError(f"{Path(path).name} has {stages[0]} without its partner latch stage column")
    return wave


def check_schedule(wave, setup):
    """The code column at the middle of each code's last period against the setup line."""
    for code in range(CODES):
        instant = setup.code_end(code) - setup.period_s / 2
        try:
            level = value_at(wave[TIME], wave[CODE], instant)
        except WaveformError as error:
            raise WaveformError(f"code {code}: {error}") from error
        if abs(level - code) > CODE_TOLERANCE_V:
            raise WaveformError(f"code {code}: {CODE} = {level:.3f} V at {instant * 1e9:.4f} ns, where the setup "
                                f"line puts code {code}")


def check_supply(wave, vdd):
    """The supply node against SIGNOFF_VDD over the whole run."""
    deviation = wave[SUPPLY_NODE] - vdd
    worst = int(np.argmax(np.abs(deviation)))
    if abs(deviation[worst]) > SUPPLY_TOLERANCE_V:
        raise WaveformError(f"{SUPPLY_NODE} = {wave[SUPPLY_NODE][worst]:.4f} V at {wave[TIME][worst] * 1e9:.4f} ns "
                            f"differs from SIGNOFF_VDD = {vdd:g} V by more than "
                            f"{SUPPLY_TOLERANCE_V * 1e3:g} mV")


# ----------------------------------------------------------------------
# Figures of one code
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class CodeFigures:
    code: int
    delay_s: float
    duty_pct: float
    supply_a: float
    set_reset_s: float | None
    out_mean_pct: float = math.nan


@dataclass(frozen=True)
class Edges:
    stimulus_rises: np.ndarray
    output_rises: np.ndarray
    output_falls: np.ndarray
    set_rises: np.ndarray | None
    reset_rises: np.ndarray | None


def wave_edges(wave, vdd):
    time = wave[TIME]
    latch = STAGE_SET in wave
    return Edges(stimulus_rises=crossings(time, wave[STIMULUS], 0.0),
                 output_rises=crossings(time, wave[OUTPUT], vdd / 2),
                 output_falls=crossings(time, wave[OUTPUT], vdd / 2, rising=False),
                 set_rises=crossings(time, wave[STAGE_SET], vdd / 2) if latch else None,
                 reset_rises=crossings(time, wave[STAGE_RESET], vdd / 2) if latch else None)


def stage_lead(stage_rises, output_edge, period_s, stage, what):
    """Time from the stage's last rising edge to an output edge, within one period."""
    stage_edge = last_crossing(stage_rises, output_edge)
    if stage_edge is None or stage_edge <= output_edge - period_s:
        raise WaveformError(f"{stage} does not rise in the period before the {what} output edge "
                            f"at {output_edge * 1e9:.4f} ns")
    return output_edge - stage_edge


def cycle_duty(wave, edges, vdd, start, end):
    """Duty of the output cycle between two rising edges, which must reach both rails."""
    fall = next_crossing(edges.output_falls, start, strict=True)
    if next_crossing(edges.output_rises, start, strict=True) != end or fall is None:
        raise WaveformError(f"the output does not make exactly one cycle from {start * 1e9:.4f} ns "
                            f"to {end * 1e9:.4f} ns")

    inside = (wave[TIME] >= start) & (wave[TIME] <= end)
    low, high = float(np.min(wave[OUTPUT][inside])), float(np.max(wave[OUTPUT][inside]))
    if low > RAIL_FRACTION * vdd or high < (1 - RAIL_FRACTION) * vdd:
        raise WaveformError(f"out swings from {low:.3f} V to {high:.3f} V in the cycle from {start * 1e9:.4f} ns "
                            f"to {end * 1e9:.4f} ns, not within {RAIL_FRACTION:.0%} of both rails "
                            f"({RAIL_FRACTION * vdd:.3f} V and {(1 - RAIL_FRACTION) * vdd:.3f} V)")
    return (fall - start) / (end - start) * 100


def measure_code(wave, edges, setup, vdd, code):
    period, spacing = setup.period_s, setup.settle_periods
    end = setup.code_end(code) - GUARD_PERIODS * setup.period_s

    # Delay of every period over the last two spacings, and the one before
    recent = [edge_delay(edges.stimulus_rises, edges.output_rises, end - (back + 1) * period, end - back * period)
              for back in range(2 * spacing + 1, -1, -1)]
    problem = unsettled("delay", [edge.delay_s for edge in recent[1:]], spacing, setup.slowest_ratio)
    if problem:
        raise WaveformError(problem)

    # Duty of every output cycle that ends in those periods, in time of a period
    duties = [cycle_duty(wave, edges, vdd, before.output_s, after.output_s)
              for before, after in zip(recent, recent[1:])]
    problem = unsettled("duty", [duty * period / 100 for duty in duties], spacing, setup.slowest_ratio)
    if problem:
        raise WaveformError(problem)

    # Supply current
    supply = -mean_between(wave[TIME], wave[SUPPLY], end - spacing * period, end)

    # Latch set against reset, on the last cycle
    before, last = recent[-2], recent[-1]
    set_reset = None
    if edges.set_rises is not None:
        fall = next_crossing(edges.output_falls, before.output_s, strict=True)
        set_reset = (stage_lead(edges.set_rises, before.output_s, period, "stage_set", "rising")
                     - stage_lead(edges.reset_rises, fall, period, "stage_reset", "falling"))
    # Mean of out over the last cycle against the supply: what a loop that
    # compares the mean of out with half the supply would read as the duty
    out_mean = mean_between(wave[TIME], wave[OUTPUT], before.output_s, last.output_s) / vdd * 100
    return CodeFigures(code, last.delay_s, duties[-1], supply, set_reset, out_mean)


def measure(wave, setup, vdd):
    """Figures of every code; every code that cannot be measured is named in one error."""
    check_supply(wave, vdd)
    check_schedule(wave, setup)
    edges = wave_edges(wave, vdd)
    figures, problems = [], []
    for code in range(CODES):
        try:
            figures.append(measure_code(wave, edges, setup, vdd, code))
        except WaveformError as error:
            problems.append(f"code {code}: {error}")
    if problems:
        raise WaveformError("\n".join(problems))
    return figures


# ----------------------------------------------------------------------
# Figures over the codes
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Summary:
    spread_s: float
    largest: int
    smallest: int
    step_s: float
    step_from: int
    step_to: int
    supply_a: float
    supply_code: int


def summarize(figures):
    """Spread, worst adjacent step (code 15 back to code 0 included) and largest supply current.

    Ties go to the lower code.
    """
    delays = [figure.delay_s for figure in figures]
    largest = smallest = 0
    for code, delay in enumerate(delays):
        if delay > delays[largest]:
            largest = code
        if delay < delays[smallest]:
            smallest = code

    step, step_from = -1.0, 0
    for code in range(len(delays)):
        size = abs(delays[(code + 1) % len(delays)] - delays[code])
        if size > step:
            step, step_from = size, code

    supply_code = 0
    for figure in figures:
        if figure.supply_a > figures[supply_code].supply_a:
            supply_code = figure.code
    return Summary(spread_s=delays[largest] - delays[smallest], largest=largest, smallest=smallest,
                   step_s=step, step_from=step_from, step_to=(step_from + 1) % len(delays),
                   supply_a=figures[supply_code].supply_a, supply_code=supply_code)


def plain(value, digits):
    """Fixed-point text, with a value that rounds to zero printed without a sign."""
    return f"{round(value, digits) + 0.0:.{digits}f}"


def report_lines(figures, corner):
    summary = summarize(figures)
    delays = [figure.delay_s * 1e12 for figure in figures]
    lines = [f"duty_pct = {plain(figure.duty_pct, 3)}" for figure in figures]
    lines += [f"delay_ps = {plain(delay, 3)}" for delay in delays]
    lines += [f"out_mean_pct = {plain(figure.out_mean_pct, 3)}" for figure in figures]
    lines += [f"delay_spread_ps = {plain(summary.spread_s * 1e12, 3)}",
              f"delay_step_ps = {plain(summary.step_s * 1e12, 3)}",
              f"idd_ua = {plain(summary.supply_a * 1e6, 4)}"]
    if all(figure.set_reset_s is not None for figure in figures):
        lines += [f"set_reset_ps = {plain(figure.set_reset_s * 1e12, 3)}" for figure in figures]
    else:
        lines.append(f"# set_reset_ps not measured: the wave has no {STAGE_SET} and {STAGE_RESET} columns")

    # Worst picks
    lines += [f"# corner {corner}: worst delay step from code {summary.step_from} to code {summary.step_to} "
              f"({plain(summary.step_s * 1e12, 3)} ps)",
              f"# corner {corner}: largest delay at code {summary.largest} ({plain(delays[summary.largest], 3)} ps), "
              f"smallest at code {summary.smallest} ({plain(delays[summary.smallest], 3)} ps)",
              f"# corner {corner}: largest supply current at code {summary.supply_code} "
              f"({plain(summary.supply_a * 1e6, 4)} uA)",
              "# each delay is read within one stimulus period, so a steady lag of more than a period "
              "would print less whole periods"]
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def environment(environ):
    """Run folder, supply and corner from the sign-off environment."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not environ.get(name, "").strip()]
    if missing:
        raise WaveformError(f"{', '.join(missing)} not set")
    folder = Path(environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise WaveformError(f"SIGNOFF_DIR {folder} is not a folder")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise WaveformError(f"SIGNOFF_VDD = '{environ['SIGNOFF_VDD']}' is not a positive supply in volts")
    return folder, vdd, environ["SIGNOFF_CORNER"].strip()


def command(environ=None):
    environ = os.environ if environ is None else environ
    try:
        folder, vdd, corner = environment(environ)
        setup = read_converter_setup(folder / LOG_FILE)
        wave = read_converter_wave(folder / WAVE_FILE)
        figures = measure(wave, setup, vdd)
    except WaveformError as error:
        for line in str(error).splitlines():
            print(f"post-converter: {line}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(figures, corner)))
    return 0
