# ----------------------------------------------------------------------
# crossings.py
# Wave reader, level crossings and settling of edge delays
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import WaveformError

SETTLE_LIMIT_S = 0.5e-12

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


# ----------------------------------------------------------------------
# Deck output
# ----------------------------------------------------------------------
def read_wrdata(path, required, optional=()):
    """Columns of an ngspice wrdata table, by lower-case name.

    The table must have been written with wr_singlescale and wr_vecnames,
    so that its first line names every column once. Every required name
    must be there, an optional name is returned only when present, and
    other columns are passed over.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no wave file at {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path.name} is not a text table: {error}") from error
    lines = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path.name} is empty")

    # Header
    header_number, names = lines[0]
    names = [name.lower() for name in names]
    if any(NUMBER.fullmatch(name) for name in names):
        raise WaveformError(f"{path.name}: line {header_number} holds numbers, not column names "
                            "(write it with set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path.name}: column {', '.join(repeated)} named more than once "
                            "(write it with set wr_singlescale)")
    if names[0] != "time":
        raise WaveformError(f"{path.name}: the first column is {names[0]}, not time")
    missing = [name for name in required if name.lower() not in names]
    if missing:
        raise WaveformError(f"{path.name} has no column {', '.join(missing)} (columns: {' '.join(names)})")

    # Rows
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path.name} holds {len(rows)} rows of numbers, too few for a waveform")
    try:
        table = np.loadtxt([" ".join(fields) for _, fields in rows], ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape != (len(rows), len(names)):
        raise WaveformError(f"{path.name}: {garbled_row(rows, len(names))}")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path.name} holds a value that is not finite")

    wanted = [name.lower() for name in required] + [name.lower() for name in optional if name.lower() in names]
    columns = {name: table[:, names.index(name)] for name in wanted}
    time = table[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise WaveformError(f"{path.name}: time runs backwards after line {rows[backwards[0]][0]}")
    if time[-1] <= time[0]:
        raise WaveformError(f"{path.name}: time does not advance")
    columns["time"] = time
    return columns


def garbled_row(rows, width):
    """The first row that is not exactly width plain numbers, described."""
    for number, fields in rows:
        if len(fields) != width:
            return f"line {number} has {len(fields)} fields for {width} columns"
        for field in fields:
            if not NUMBER.fullmatch(field):
                return f"line {number}: '{field}' is not a number"
    return "rows that numpy cannot read"


def read_setup(path, tag, integers, numbers):
    """The values of the one line 'TAG key=value ...' in a run log.

    Every key of integers and numbers must be given once and no other;
    integers must be whole and not negative, numbers finite.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no run log at {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path.name} is not text: {error}") from error
    found = [line.split() for line in text.splitlines() if line.split()[:1] == [tag]]
    if len(found) != 1:
        raise WaveformError(f"{path.name} holds {len(found)} '{tag}' lines, not one")

    values = {}
    for field in found[0][1:]:
        key, equals, value = field.partition("=")
        if not equals or key in values:
            raise WaveformError(f"{path.name}: '{tag}' field '{field}' not understood")
        if key not in integers and key not in numbers:
            raise WaveformError(f"{path.name}: '{tag}' has unknown key {key}")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise WaveformError(f"{path.name}: '{tag}' {key} = '{value}' is not a number")
        number = float(value)
        if key in integers:
            if number != round(number) or number < 0:
                raise WaveformError(f"{path.name}: '{tag}' {key} = {value} is not a whole count")
            number = int(round(number))
        values[key] = number
    missing = [key for key in (*integers, *numbers) if key not in values]
    if missing:
        raise WaveformError(f"{path.name}: '{tag}' has no {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
def crossings(time, values, level, rising=True):
    """Instants where values pass level in the given direction, interpolated linearly.

    A sample exactly at the level counts as above it, so a wave that
    touches the level and turns back gives one crossing each way.
    """
    above = values >= level
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[starts], values[starts + 1]
    fraction = (level - before) / (after - before)
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def crossing_in(instants, start, end, what):
    """The one crossing in [start, end); none or several fail."""
    inside = instants[(instants >= start) & (instants < end)]
    if inside.size != 1:
        raise WaveformError(f"{inside.size} {what} crossings between {start * 1e9:.4f} ns and {end * 1e9:.4f} ns, "
                            "not one")
    return float(inside[0])


def next_crossing(instants, instant, strict=False):
    """The first crossing at or after instant (after it when strict), or None."""
    index = np.searchsorted(instants, instant, side="right" if strict else "left")
    return float(instants[index]) if index < instants.size else None


def last_crossing(instants, instant):
    """The last crossing at or before instant, or None."""
    index = np.searchsorted(instants, instant, side="right")
    return float(instants[index - 1]) if index > 0 else None


# ----------------------------------------------------------------------
# Values and means
# ----------------------------------------------------------------------
def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant * 1e9:.4f} ns lies outside the wave "
                            f"({time[0] * 1e9:.4f} ns to {time[-1] * 1e9:.4f} ns)")
    return float(np.interp(instant, time, values))


def mean_between(time, values, start, end):
    """Time average over [start, end] by the trapezoid rule, the ends interpolated."""
    if not end > start:
        raise WaveformError(f"empty span {start * 1e9:.4f} ns to {end * 1e9:.4f} ns")
    inside = (time > start) & (time < end)
    span = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, end)]))
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(span))
    return float(area / (end - start))


# ----------------------------------------------------------------------
# Edge delay
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Edge:
    stimulus_s: float
    output_s: float
    next_stimulus_s: float

    @property
    def delay_s(self):
        return self.output_s - self.stimulus_s


def edge_delay(stimulus_edges, output_edges, start, end):
    """The stimulus edge in [start, end) and the first output edge after it.

    The output edge must come before the next stimulus edge, so a period
    without an output edge fails. The delay is read within one stimulus
    period: a steady lag of more than a period pairs each output edge with
    a later stimulus edge and reads as the lag less whole periods (1.2
    periods read as 0.2), and only a lag that changes by a period from one
    period to the next leaves a period without an edge and fails.
    """
    stimulus = crossing_in(stimulus_edges, start, end, "stimulus")
    following = next_crossing(stimulus_edges, stimulus, strict=True)
    output = next_crossing(output_edges, stimulus)
    if following is None:
        raise WaveformError(f"no stimulus edge after the one at {stimulus * 1e9:.4f} ns, "
                            "so the output edge cannot be bounded")
    if output is None:
        raise WaveformError(f"the output has no edge after the stimulus edge at {stimulus * 1e9:.4f} ns")
    if output >= following:
        raise WaveformError(f"the output has no edge between the stimulus edges at {stimulus * 1e9:.4f} ns "
                            f"and {following * 1e9:.4f} ns (next output edge at {output * 1e9:.4f} ns)")
    return Edge(stimulus, output, following)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Settling:
    step_s: float
    ratio: float | None
    residual_s: float | None
    settled: bool


def settling(earliest_s, middle_s, last_s, slowest_ratio, limit_s=SETTLE_LIMIT_S):
    """Whether three delays, taken at equal spacing, have settled within limit_s.

    The steps still to come are summed as a geometric series. Its ratio is
    the measured one where the steps shrink, but never more than
    slowest_ratio, the shrink that the circuit's slowest time constant
    gives over one spacing. Steps that do not shrink, that change sign or
    that shrink slower than that are noise or a drift, and take the
    slowest ratio, so a slow drift cannot pass on a small last step.
    """
    if not 0 < slowest_ratio < 1:
        raise WaveformError(f"the slowest ratio must lie between 0 and 1, not {slowest_ratio}")
    step = last_s - middle_s
    earlier_step = middle_s - earliest_s
    ratio = step / earlier_step if earlier_step != 0 else None
    shrink = ratio if ratio is not None and 0 < ratio < slowest_ratio else slowest_ratio
    residual = abs(step) * shrink / (1 - shrink)
    settled = abs(step) <= limit_s and residual <= limit_s
    return Settling(step, ratio, residual, settled)


def unsettled(what, values_s, spacing, slowest_ratio, limit_s=SETTLE_LIMIT_S):
    """Why values_s, one a period over the last two spacings, have not settled, or None.

    The values of the last spacing must span at most limit_s, and the
    values two spacings, one spacing and no spacing back must leave an
    extrapolated residual within it (settling).
    """
    if spacing < 1 or len(values_s) < 2 * spacing + 1:
        raise WaveformError(f"{len(values_s)} {what} values are too few for two spacings of {spacing} periods")
    last = values_s[-spacing - 1:]
    span = max(last) - min(last)
    settled = settling(values_s[-2 * spacing - 1], values_s[-spacing - 1], values_s[-1], slowest_ratio, limit_s)
    if settled.settled and span <= limit_s:
        return None
    return (f"the {what} has not settled: it spans {span * 1e12:.3f} ps over the last {spacing + 1} periods, "
            f"moved {settled.step_s * 1e12:+.3f} ps over the last {spacing} periods, extrapolated residual "
            f"{settled.residual_s * 1e12:.3f} ps (limit {limit_s * 1e12:.2f} ps)")
