# ----------------------------------------------------------------------
# sweep.py
# Phase interpolator INL and DNL over the sixteen codes
# ----------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass

from . import WaveformError
from .converter import (CODE, CODES, GUARD_PERIODS, LOG_FILE, SUPPLY_NODE, TIME, Edges, check_schedule, check_supply,
                        cycle_duty, environment, plain, read_bench_setup)
from .crossings import crossings, edge_delay, read_wrdata, unsettled

WAVE_FILE = "sweep_wave.txt"
SETUP_TAG = "sweep_setup"

CLOCK  = "clock"
OUTPUT = "v(out)"
CORE   = "core"

# Sixteen codes span a quadrant, 90 degrees of the clock.
LSB_PER_PERIOD = 64


# ----------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------
def read_sweep_setup(path):
    return read_bench_setup(path, SETUP_TAG)


def read_sweep_wave(path, core=False):
    """The wave columns; the core column is required only when the core is measured."""
    required = (TIME, CLOCK, OUTPUT, CODE, SUPPLY_NODE) + ((CORE,) if core else ())
    return read_wrdata(path, required=required)


# ----------------------------------------------------------------------
# Delay of one code
# ----------------------------------------------------------------------
def code_edges(clock_rises, rises, setup, code):
    """Clock and signal edges of every period over the code's last two spacings."""
    period, spacing = setup.period_s, setup.settle_periods
    end = setup.code_end(code) - GUARD_PERIODS * period
    return [edge_delay(clock_rises, rises, end - (back + 1) * period, end - back * period)
            for back in range(2 * spacing, -1, -1)]


def code_delay(clock_rises, rises, setup, code):
    """Delay of the code's last measured period, after every period of the last two spacings has been checked."""
    delays = [edge.delay_s for edge in code_edges(clock_rises, rises, setup, code)]
    problem = unsettled("delay", delays, setup.settle_periods, setup.slowest_ratio)
    if problem:
        raise WaveformError(problem)
    return delays[-1]


def check_cycles(wave, edges, setup, code, vdd):
    """Out makes one full cycle, reaching both rails, between the rising edges of the measured periods."""
    measured = code_edges(edges.stimulus_rises, edges.output_rises, setup, code)
    for before, after in zip(measured, measured[1:]):
        cycle_duty(wave, edges, vdd, before.output_s, after.output_s)


def signal_rises(wave, vdd, core):
    """Rising edges of out through vdd / 2, and of the core through zero when asked."""
    rises = {"out": crossings(wave[TIME], wave[OUTPUT], vdd / 2)}
    if core:
        rises["core"] = crossings(wave[TIME], wave[CORE], 0.0)
    return rises


# ----------------------------------------------------------------------
# Phase over the codes
# ----------------------------------------------------------------------
def unwrap(delays_s, period_s):
    """Phases of the codes in order, and how many period boundaries were crossed.

    A step of more than half a period back adds a period to this code and
    every later one, and a step of more than half a period forward takes
    one off.
    """
    phases, offset, crossed = [delays_s[0]], 0.0, 0
    for before, after in zip(delays_s, delays_s[1:]):
        if after - before < -period_s / 2:
            offset += period_s
            crossed += 1
        elif after - before > period_s / 2:
            offset -= period_s
            crossed += 1
        phases.append(after + offset)
    return phases, crossed


@dataclass(frozen=True)
class Linearity:
    delays_s: tuple[float, ...]
    phases_s: tuple[float, ...]
    crossed: int
    period_s: float

    @property
    def lsb_s(self):
        return self.period_s / LSB_PER_PERIOD

    def inl(self):
        return [(phase - self.phases_s[0]) / self.lsb_s - code for code, phase in enumerate(self.phases_s)]

    def dnl(self):
        """Step of each code to the next, the last to code 0 a quadrant on."""
        closed = [*self.phases_s, self.phases_s[0] + len(self.phases_s) * self.lsb_s]
        return [(after - before) / self.lsb_s - 1 for before, after in zip(closed, closed[1:])]


def linearity(delays_s, period_s):
    phases, crossed = unwrap(delays_s, period_s)
    return Linearity(tuple(delays_s), tuple(phases), crossed, period_s)


def measure(wave, setup, vdd, core=False):
    """Linearity of out, and of the core when asked; every code that cannot be measured is named in one error."""
    if core and CORE not in wave:
        raise WaveformError(f"the wave has no {CORE} column")
    check_supply(wave, vdd)
    check_schedule(wave, setup)
    clock_rises = crossings(wave[TIME], wave[CLOCK], 0.0)
    rises = signal_rises(wave, vdd, core)

    out_edges = Edges(stimulus_rises=clock_rises, output_rises=rises["out"],
                      output_falls=crossings(wave[TIME], wave[OUTPUT], vdd / 2, rising=False),
                      set_rises=None, reset_rises=None)

    delays, problems = {name: [] for name in rises}, []
    for code in range(CODES):
        for name, edges in rises.items():
            try:
                delays[name].append(code_delay(clock_rises, edges, setup, code))
                if name == "out":
                    check_cycles(wave, out_edges, setup, code, vdd)
            except WaveformError as error:
                problems.append(f"code {code}: {name}: {error}")
    if problems:
        raise WaveformError("\n".join(problems))
    return {name: linearity(values, setup.period_s) for name, values in delays.items()}


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------
def worst(values):
    """Code of the largest magnitude, ties to the lower code."""
    pick = 0
    for code, value in enumerate(values):
        if abs(value) > abs(values[pick]):
            pick = code
    return pick


def signed(value, digits):
    text = plain(value, digits)
    return text if text.startswith("-") or float(text) == 0 else f"+{text}"


def figure_lines(result, prefix):
    lines = [f"{prefix}inl_lsb = {plain(value, 4)}" for value in result.inl()]
    lines += [f"{prefix}dnl_lsb = {plain(value, 4)}" for value in result.dnl()]
    lines += [f"{prefix}phase_ps = {plain((phase - result.phases_s[0]) * 1e12, 3)}" for phase in result.phases_s]
    return lines


def worst_lines(result, corner, label):
    inl, dnl = result.inl(), result.dnl()
    at, step = worst(inl), worst(dnl)
    following = f"code {step + 1}" if step + 1 < len(dnl) else "code 0 a quadrant on"
    return [f"# corner {corner}: worst {label}INL at code {at} ({signed(inl[at], 4)} LSB)",
            f"# corner {corner}: worst {label}DNL at code {step}, the step to {following} "
            f"({signed(dnl[step], 4)} LSB)"]


def report_lines(results, corner):
    out = results["out"]
    lines = figure_lines(out, "")
    lines.append(f"delay_ps = {plain(out.delays_s[0] * 1e12, 3)}")
    if "core" in results:
        lines += figure_lines(results["core"], "core_")

    # Worst picks and notes
    for name, result in results.items():
        lines += worst_lines(result, corner, "" if name == "out" else f"{name} ")
    crossed = ", ".join(f"{name} {result.crossed}" for name, result in results.items())
    lines += [f"# INL and DNL in LSB of a period / {LSB_PER_PERIOD} ({plain(out.lsb_s * 1e12, 4)} ps), INL from "
              f"code 0, the step from code 15 to code 0 a quadrant on",
              "# each delay is read within one clock period, and the phases are unwrapped over the codes in order: "
              "a period is added where a code reads more than half a period before the code below it and taken "
              f"off where it reads more than half a period after (period boundaries crossed: {crossed})"]
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def command(environ=None, core=False):
    environ = os.environ if environ is None else environ
    try:
        folder, vdd, corner = environment(environ)
        setup = read_sweep_setup(folder / LOG_FILE)
        wave = read_sweep_wave(folder / WAVE_FILE, core)
        results = measure(wave, setup, vdd, core)
    except WaveformError as error:
        for line in str(error).splitlines():
            print(f"post-sweep: {line}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(results, corner)))
    return 0
