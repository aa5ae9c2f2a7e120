# ----------------------------------------------------------------------
# test_sweep_post.py
# Interpolator sweep post script on synthetic waves and run folders
# ----------------------------------------------------------------------

import dataclasses
import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from nagphasecells.__main__ import main
from nagphasecells.waveforms import WaveformError
from nagphasecells.waveforms.converter import CODES, GUARD_PERIODS, Setup
from nagphasecells.waveforms.crossings import crossings
from nagphasecells.waveforms.sweep import (Linearity, command, measure, read_sweep_setup, read_sweep_wave,
                                           report_lines, unwrap, worst)

import run_folders
from run_folders import log_folder, printed

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sweep_post"

NAMES = ["time", "clock", "v(out)", "v(code)", "i(vsupply)", "v(vdd)", "core"]

# Synthetic run, at the bench's period
SETUP   = Setup(period_s=2.5e-9, start_s=0.6875e-9, warm_periods=2, hold_periods=10, settle_periods=3,
                slowest_tau_periods=1.0)

# A slow circuit, whose steps may shrink by up to 0.86 over one spacing
SLOW    = dataclasses.replace(SETUP, slowest_tau_periods=20.0)
PERIOD  = SETUP.period_s
LSB_S   = PERIOD / 64
VDD     = 1.8
STEP_S  = 5e-12
RAMP_S  = 20e-12
PHASE   = 0.3013
CLOCK_V = 0.4
CORE_V  = 0.03
EXTRA   = 3

# Hand calculation. The LSB is 2500 / 64 = 39.0625 ps, and 1 / 39.0625 =
# 0.0256 exactly, so INL(k) = 0.0256 * (delay(k) - 1125) - k and
# DNL(k) = 0.0256 * (delay(k + 1) - delay(k)) - 1. The seventeenth
# crossing closes the quadrant at 1125 + 16 * 39.0625 = 1750 ps.
#
#   code  out edge after the clock edge  step   0.0256 * span   INL       DNL
#      0  1125 ps                          38   0.0000           0.0000   -0.0272
#      1  1163                             41   0.9728          -0.0272    0.0496
#      2  1204                             36   2.0224           0.0224   -0.0784
#      3  1240                             43   2.9440          -0.0560    0.1008
#      4  1283                             37   4.0448           0.0448   -0.0528
#      5  1320                             42   4.9920          -0.0080    0.0752
#      6  1362                             36   6.0672           0.0672   -0.0784
#      7  1398                             33   6.9888          -0.0112   -0.1552
#      8  1431                             46   7.8336          -0.1664    0.1776
#      9  1477                             38   9.0112           0.0112   -0.0272
#     10  1515                             41   9.9840          -0.0160    0.0496
#     11  1556                             38  11.0336           0.0336   -0.0272
#     12  1594                             38  12.0064           0.0064   -0.0272
#     13  1632                             43  12.9792          -0.0208    0.1008
#     14  1675                             34  14.0800           0.0800   -0.1296
#     15  1709                             41  14.9504          -0.0496    0.0496
#     16  1750                                16.0000           0.0000
HAND_DELAYS_PS = [1125, 1163, 1204, 1240, 1283, 1320, 1362, 1398, 1431, 1477, 1515, 1556, 1594, 1632, 1675, 1709]
HAND_INL = [0.0, -0.0272, 0.0224, -0.0560, 0.0448, -0.0080, 0.0672, -0.0112, -0.1664, 0.0112, -0.0160, 0.0336,
            0.0064, -0.0208, 0.0800, -0.0496]
HAND_DNL = [-0.0272, 0.0496, -0.0784, 0.1008, -0.0528, 0.0752, -0.0784, -0.1552, 0.1776, -0.0272, 0.0496, -0.0272,
            -0.0272, 0.1008, -0.1296, 0.0496]

# Core crossings 40 ps apart, 0.9 ps more than an LSB, so INL(k) =
# 0.0256 * 40 * k - k = 0.024 * k, each DNL is 0.024 and the closing
# step of 25 ps is 0.64 - 1 = -0.36.
CORE_DELAYS_PS = [500 + 40 * code for code in range(CODES)]
CORE_INL = [0.024 * code for code in range(CODES)]
CORE_DNL = [0.024] * (CODES - 1) + [-0.36]

# Shared helpers at this file's setup and constants
period_codes    = functools.partial(run_folders.period_codes, extra=EXTRA)
measured_period = functools.partial(run_folders.measured_period, setup=SETUP)
pulse_wave      = functools.partial(run_folders.pulse_wave, ramp_s=RAMP_S)
setup_line      = functools.partial(run_folders.setup_line, "sweep_setup", SETUP)
run_folder      = functools.partial(run_folders.run_folder, names=NAMES, wave_name="sweep_wave.txt", log=setup_line())
environ         = functools.partial(run_folders.environ, vdd=VDD)


# ----------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------
def clock_edge(index, setup=SETUP):
    return setup.start_s + (index + PHASE) * setup.period_s


def core_ramps(time, crossings_s):
    """A core wave rising straight through zero at each given instant and falling in between."""
    instants = [crossing + offset for crossing in crossings_s for offset in (-0.2 * PERIOD, 0.2 * PERIOD)]
    levels = [level for _ in crossings_s for level in (-CORE_V, CORE_V)]
    return np.interp(time, instants, levels)


def synthetic_wave(out_delay=None, core_delay=None, silent_out=(), silent_core=(), code_setup=None, setup=SETUP):
    """Clock, out and core with chosen delays per period.

    The delays take the code and the whole periods left in its hold; the
    silent sets list periods in which out or the core makes no rising
    edge, and code_setup gives the code column a schedule of its own.
    """
    out_delay = out_delay or (lambda code, left: HAND_DELAYS_PS[code] * 1e-12)
    core_delay = core_delay or (lambda code, left: CORE_DELAYS_PS[code] * 1e-12)
    period, listing = setup.period_s, period_codes(setup)
    edges = range(len(listing))

    # Every I and Q edge is a sample, so that the model core's kinks never
    # fall between two samples around a crossing.
    quarters = [clock_edge(index, setup) + quarter * period / 4 for index in edges for quarter in range(4)]
    time = np.union1d(np.arange(0, setup.start_s + (len(listing) + 1) * period, STEP_S), quarters)

    # Clock and out
    clock = [(clock_edge(index, setup) + shift, shift == 0) for index in edges for shift in (0, period / 2)]
    out = [(clock_edge(index, setup) + out_delay(code, left) + shift, shift == 0)
           for index, (code, left) in enumerate(listing) if index not in silent_out for shift in (0, period / 2)]
    core = [clock_edge(index, setup) + core_delay(code, left)
            for index, (code, left) in enumerate(listing) if index not in silent_core]

    # Code staircase
    period_index = np.clip(np.floor((time - setup.start_s) / period).astype(int), 0, len(listing) - 1)
    staircase = period_codes(code_setup or setup)[:len(listing)]
    codes = np.array([code for code, _ in staircase], dtype=float)[np.minimum(period_index, len(staircase) - 1)]

    return {"time": time, "clock": pulse_wave(time, clock, -CLOCK_V, CLOCK_V),
            "v(out)": pulse_wave(time, out, 0.0, VDD), "v(code)": codes, "i(vsupply)": np.full_like(time, -1.2e-3),
            "v(vdd)": np.full_like(time, VDD), "core": core_ramps(time, core)}


@pytest.fixture(scope="module")
def good_wave():
    return synthetic_wave()


@pytest.fixture(scope="module")
def good_folder(tmp_path_factory, good_wave):
    return run_folder(tmp_path_factory.mktemp("run"), good_wave)


def measure_error(wave, setup=SETUP, core=True):
    with pytest.raises(WaveformError) as error:
        measure(wave, setup, VDD, core)
    return str(error.value)


def failure(environment, capsys, core=False):
    assert command(environment, core) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert all(line.startswith("post-sweep: ") for line in output.err.splitlines())
    return output.err


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------
def test_hand_calculation(good_wave):
    results = measure(good_wave, SETUP, VDD, core=True)
    assert results["out"].inl() == pytest.approx(HAND_INL, abs=1e-4)
    assert results["out"].dnl() == pytest.approx(HAND_DNL, abs=1e-4)
    assert results["out"].delays_s[0] == pytest.approx(1125e-12, abs=0.01e-12)
    assert results["core"].inl() == pytest.approx(CORE_INL, abs=1e-4)
    assert results["core"].dnl() == pytest.approx(CORE_DNL, abs=1e-4)


def test_hand_calculation_printed_by_the_command(good_folder, capsys):
    assert command(environ(good_folder, corner="ss"), core=True) == 0
    text = capsys.readouterr().out
    assert printed(text, "inl_lsb") == HAND_INL
    assert printed(text, "dnl_lsb") == HAND_DNL
    assert printed(text, "phase_ps") == [delay - 1125.0 for delay in HAND_DELAYS_PS]
    assert printed(text, "delay_ps") == [1125.0]
    assert printed(text, "core_inl_lsb") == pytest.approx(CORE_INL, abs=1e-9)
    assert printed(text, "core_dnl_lsb") == pytest.approx(CORE_DNL, abs=1e-9)
    assert printed(text, "core_phase_ps") == [40.0 * code for code in range(CODES)]
    lines = text.splitlines()
    assert "inl_lsb = 0.0000" in lines
    assert "# corner ss: worst INL at code 8 (-0.1664 LSB)" in lines
    assert "# corner ss: worst DNL at code 8, the step to code 9 (+0.1776 LSB)" in lines
    assert "# corner ss: worst core INL at code 15 (+0.3600 LSB)" in lines
    assert "# corner ss: worst core DNL at code 15, the step to code 0 a quadrant on (-0.3600 LSB)" in lines
    assert lines[-1].endswith("(period boundaries crossed: out 0, core 0)")
    assert all(line.startswith("#") or " = " in line for line in lines)


def test_figures_come_from_the_last_measured_period():
    # The other measured periods are 0.3 ps later, the guard periods and
    # those before the measured ones 20 ps later
    guard, spacing = GUARD_PERIODS, SETUP.settle_periods

    def delay_s(code, left):
        late = 20.0 if left < guard or left > guard + 2 * spacing else 0.3 if left != guard else 0.0
        return (HAND_DELAYS_PS[code] + late) * 1e-12
    results = measure(synthetic_wave(out_delay=delay_s), SETUP, VDD)
    assert list(results) == ["out"]
    assert results["out"].delays_s == pytest.approx([delay * 1e-12 for delay in HAND_DELAYS_PS], abs=0.01e-12)
    assert results["out"].inl() == pytest.approx(HAND_INL, abs=1e-4)


# ----------------------------------------------------------------------
# Settling of each code
# ----------------------------------------------------------------------
def stepped(base_ps, code_under_test, steps_ps):
    """Delays of one code as (two spacings back, one spacing back, measured) in ps above its own figure."""
    spacing = SETUP.settle_periods

    def delay_s(code, left):
        if code != code_under_test:
            return base_ps[code] * 1e-12
        return (base_ps[code] + steps_ps[2 - min(max(left - GUARD_PERIODS, 0) // spacing, 2)]) * 1e-12
    return delay_s


def stepped_wave(signal, code, steps_ps):
    if signal == "out":
        return synthetic_wave(out_delay=stepped(HAND_DELAYS_PS, code, steps_ps))
    return synthetic_wave(core_delay=stepped(CORE_DELAYS_PS, code, steps_ps))


@pytest.mark.parametrize("signal", ["out", "core"])
@pytest.mark.parametrize("steps_ps, settled", [
    ((0.51, 0.51, 0.0), False),
    ((0.49, 0.49, 0.0), True),
    ((-0.51, -0.51, 0.0), False),
    ((-0.49, -0.49, 0.0), True),
])
def test_settling_step_just_under_and_over(signal, steps_ps, settled):
    # The fast setup leaves a residual of 0.05 of the step, so the step decides
    wave = stepped_wave(signal, 6, steps_ps)
    if settled:
        assert len(measure(wave, SETUP, VDD, core=True)[signal].inl()) == CODES
        return
    message = measure_error(wave)
    assert message.startswith(f"code 6: {signal}: the delay has not settled: it spans {abs(steps_ps[1]):.3f} ps")
    assert f"moved {-steps_ps[1]:+.3f} ps" in message
    assert message.count("\n") == 0


@pytest.mark.parametrize("signal", ["out", "core"])
@pytest.mark.parametrize("last_step_ps, settled", [(0.12, True), (0.13, False), (-0.12, True), (-0.13, False)])
def test_settling_residual_just_under_and_over(signal, last_step_ps, settled):
    # A drift with ratio 0.8 leaves four more steps of the last one's size
    middle = -last_step_ps
    wave = stepped_wave(signal, 11, (middle - last_step_ps / 0.8, middle, 0.0))
    if settled:
        assert len(measure(wave, SLOW, VDD, core=True)[signal].inl()) == CODES
        return
    message = measure_error(wave, SLOW)
    assert message.startswith(f"code 11: {signal}: the delay has not settled")
    assert f"extrapolated residual {4 * abs(last_step_ps):.3f} ps" in message
    assert message.count("\n") == 0


def test_unsettled_core_passes_without_the_core_flag():
    wave = stepped_wave("core", 6, (2.0, 1.0, 0.0))
    assert measure(wave, SETUP, VDD)["out"].inl() == pytest.approx(HAND_INL, abs=1e-4)
    assert measure_error(wave).startswith("code 6: core: the delay has not settled")


def test_unsettled_code_fails_the_command(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", stepped_wave("out", 3, (2.0, 1.0, 0.0)))
    assert "post-sweep: code 3: out: the delay has not settled" in failure(environ(folder), capsys)


# ----------------------------------------------------------------------
# Missing crossings
# ----------------------------------------------------------------------
def test_out_silent_in_one_measured_period_fails_naming_the_code():
    message = measure_error(synthetic_wave(silent_out={measured_period(5)}))
    assert message.startswith("code 5: out: the output has no edge between the stimulus edges")
    assert message.count("\n") == 0


def test_core_silent_in_one_measured_period_fails_naming_the_code():
    message = measure_error(synthetic_wave(silent_core={measured_period(9) - 2}))
    assert message.startswith("code 9: core: the output has no edge between the stimulus edges")
    assert message.count("\n") == 0


def test_every_code_without_crossings_is_named_in_one_error():
    message = measure_error(synthetic_wave(silent_out={measured_period(12)}, silent_core={measured_period(4)}))
    assert [line.split(":")[:2] for line in message.splitlines()] == [["code 4", " core"], ["code 12", " out"]]


def test_clock_without_an_edge_fails_naming_the_code(good_wave):
    clock = good_wave["clock"].copy()
    window = good_wave["time"] >= SETUP.start_s + measured_period(2) * PERIOD
    window &= good_wave["time"] < SETUP.start_s + (measured_period(2) + 1) * PERIOD
    clock[window] = -CLOCK_V
    message = measure_error(dict(good_wave, clock=clock))
    assert message.startswith("code 2: out: 0 stimulus crossings between")
    assert message.splitlines()[1].startswith("code 2: core: 0 stimulus crossings")


def test_wave_that_stops_early_fails(good_wave):
    end = np.searchsorted(good_wave["time"], SETUP.code_end(15) - 0.6 * PERIOD)
    message = measure_error({name: values[:end] for name, values in good_wave.items()})
    assert message.startswith("code 15:")


# ----------------------------------------------------------------------
# Full cycles of out
# ----------------------------------------------------------------------
# The checked cycles run from the rise of the first measured period of a
# code to the rise of its last one.
RAIL_V = 0.1 * VDD


def out_rise(index, code):
    return clock_edge(index) + HAND_DELAYS_PS[code] * 1e-12


def squeezed(wave, code, rail, level):
    """The good wave with the low or high level of out held at level over the code's last checked cycle."""
    last = measured_period(code)
    time, out = wave["time"], wave["v(out)"].copy()
    inside = (time > out_rise(last - 1, code)) & (time < out_rise(last, code))
    out[inside] = np.maximum(out[inside], level) if rail == "low" else np.minimum(out[inside], level)
    return dict(wave, **{"v(out)": out})


def glitched(wave, code, index, width_s=40e-12):
    """The good wave with out turned over for width_s, 0.4 ns after its rise in the given period."""
    centre = out_rise(index, code) + 0.4e-9
    out = wave["v(out)"].copy()
    inside = np.abs(wave["time"] - centre) < width_s / 2
    out[inside] = VDD - out[inside]
    return dict(wave, **{"v(out)": out})


@pytest.mark.parametrize("rail, code, level, passes", [
    ("low", 4, RAIL_V + 1e-3, False),
    ("low", 4, RAIL_V - 1e-3, True),
    ("high", 13, VDD - RAIL_V - 1e-3, False),
    ("high", 13, VDD - RAIL_V + 1e-3, True),
])
def test_out_level_just_inside_and_past_the_rail_band(good_wave, rail, code, level, passes):
    wave = squeezed(good_wave, code, rail, level)
    if passes:
        assert measure(wave, SETUP, VDD, core=True)["out"].inl() == pytest.approx(HAND_INL, abs=1e-4)
        return
    low, high = (level, VDD) if rail == "low" else (0.0, level)
    message = measure_error(wave)
    assert message.startswith(f"code {code}: out: out swings from {low:.3f} V to {high:.3f} V in the cycle from "
                              f"{out_rise(measured_period(code) - 1, code) * 1e9:.4f} ns")
    assert "not within 10% of both rails (0.180 V and 1.620 V)" in message
    assert message.count("\n") == 0


@pytest.mark.parametrize("back", [2 * SETUP.settle_periods, 1], ids=["first checked cycle", "last checked cycle"])
def test_out_glitch_in_a_measured_period_fails_naming_the_code(good_wave, back):
    index = measured_period(5) - back
    message = measure_error(glitched(good_wave, 5, index))
    assert message.startswith("code 5: out: the output does not make exactly one cycle from "
                              f"{out_rise(index, 5) * 1e9:.4f} ns to {out_rise(index + 1, 5) * 1e9:.4f} ns")
    assert message.count("\n") == 0


@pytest.mark.parametrize("index", [
    SETUP.warm_periods + 5 * SETUP.hold_periods,
    measured_period(5),
    measured_period(5) + 1,
], ids=["first period after the code change", "after the last measured rise", "guard period"])
def test_out_glitch_outside_the_checked_cycles_passes(good_wave, index):
    wave = glitched(good_wave, 5, index)
    assert crossings(wave["time"], wave["v(out)"], VDD / 2).size == crossings(
        good_wave["time"], good_wave["v(out)"], VDD / 2).size + 1
    assert measure(wave, SETUP, VDD, core=True)["out"].inl() == pytest.approx(HAND_INL, abs=1e-4)


def test_every_code_with_a_broken_cycle_is_named_in_one_error(good_wave):
    wave = squeezed(glitched(good_wave, 12, measured_period(12) - 3), 3, "low", 0.5)
    lines = measure_error(wave).splitlines()
    assert [line.split(":")[:2] for line in lines] == [["code 3", " out"], ["code 12", " out"]]
    assert lines[0].startswith("code 3: out: out swings from 0.500 V to 1.800 V")
    assert lines[1].startswith("code 12: out: the output does not make exactly one cycle")


def test_out_glitch_fails_the_command(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", glitched(synthetic_wave(), 9, measured_period(9) - 2))
    assert "post-sweep: code 9: out: the output does not make exactly one cycle from" in \
        failure(environ(folder), capsys)


# ----------------------------------------------------------------------
# Unwrapping over a period boundary
# ----------------------------------------------------------------------
@pytest.mark.parametrize("step, crossed, offset", [
    (-0.5001, 1, 1.0),
    (-0.4999, 0, 0.0),
    (0.5001, 1, -1.0),
    (0.4999, 0, 0.0),
])
def test_unwrap_just_inside_and_past_half_a_period(step, crossed, offset):
    phases, count = unwrap([0.6 * PERIOD, (0.6 + step) * PERIOD], PERIOD)
    assert count == crossed
    assert phases[1] == pytest.approx((0.6 + step + offset) * PERIOD, abs=1e-18)


def test_unwrap_is_cumulative():
    phases, count = unwrap([2.3e-9, 0.1e-9, 0.2e-9, 2.4e-9, 2.45e-9], PERIOD)
    assert phases == pytest.approx([2.3e-9, 2.6e-9, 2.7e-9, 2.4e-9, 2.45e-9], abs=1e-18)
    assert count == 2


def test_delays_across_a_period_boundary_give_the_same_inl(tmp_path, capsys):
    # 1000 ps later puts codes 10 to 15 past 2500 ps, where each reads a period less
    later = [delay + 1000 for delay in HAND_DELAYS_PS]
    wave = synthetic_wave(out_delay=lambda code, left: later[code] * 1e-12)
    result = measure(wave, SETUP, VDD)["out"]
    assert result.delays_s[10] == pytest.approx(15e-12, abs=0.01e-12)
    assert result.crossed == 1
    assert result.inl() == pytest.approx(HAND_INL, abs=1e-4)
    assert result.dnl() == pytest.approx(HAND_DNL, abs=1e-4)

    lines = report_lines({"out": result}, "tt")
    assert "delay_ps = 2125.000" in lines
    assert "phase_ps = 390.000" in lines
    assert lines[-1].endswith("(period boundaries crossed: out 1)")


# ----------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------
# An LSB of 2^-35 s (29.1 ps) keeps every phase and figure exact, so that ties are ties.
EXACT_LSB = 2.0 ** -35


def exact_linearity(steps):
    """Phases whose DNL is the step given in LSB at each listed code and zero elsewhere."""
    phases, position = [], 0.0
    for code in range(CODES):
        phases.append((code + position) * EXACT_LSB)
        position += steps.get(code, 0.0)
    return Linearity(tuple(phases), tuple(phases), 0, 64 * EXACT_LSB)


def deviations(inl):
    """Steps that give the INL asked for at codes apart from each other, and zero elsewhere."""
    steps = {}
    for code, value in inl.items():
        steps[code - 1] = value
        steps[code] = -value
    return steps


@pytest.mark.parametrize("inl, code, text", [
    ({3: 0.5, 11: -0.75}, 11, "-0.7500"),
    ({3: -0.75, 11: 0.5}, 3, "-0.7500"),
    ({3: 0.75, 11: -0.5}, 3, "+0.7500"),
    ({3: -0.5, 11: 0.75}, 11, "+0.7500"),
    ({3: 0.5, 11: -0.5}, 3, "+0.5000"),
    ({3: -0.5, 11: 0.5}, 3, "-0.5000"),
])
def test_worst_inl_in_both_orders_and_ties(inl, code, text):
    result = exact_linearity(deviations(inl))
    assert result.inl() == [inl.get(each, 0.0) for each in range(CODES)]
    assert worst(result.inl()) == code
    assert f"# corner tt: worst INL at code {code} ({text} LSB)" in report_lines({"out": result}, "tt")


@pytest.mark.parametrize("steps, code, text", [
    ({2: 0.5, 9: -0.25, 12: -0.25}, 2, "+0.5000"),
    ({2: 0.25, 5: 0.25, 9: -0.5}, 9, "-0.5000"),
    ({2: 0.5, 9: -0.5}, 2, "+0.5000"),
    ({2: -0.5, 9: 0.5}, 2, "-0.5000"),
])
def test_worst_dnl_in_both_orders_and_ties(steps, code, text):
    result = exact_linearity(steps)
    assert result.dnl() == [steps.get(each, 0.0) for each in range(CODES)]
    lines = report_lines({"out": result}, "tt")
    assert f"# corner tt: worst DNL at code {code}, the step to code {code + 1} ({text} LSB)" in lines


def test_closing_step_can_be_the_worst_dnl():
    result = exact_linearity({4: 0.25, 8: 0.25, 12: 0.25})
    assert result.dnl()[15] == -0.75
    lines = report_lines({"out": result}, "ff")
    assert "# corner ff: worst DNL at code 15, the step to code 0 a quadrant on (-0.7500 LSB)" in lines
    assert "# corner ff: worst INL at code 13 (+0.7500 LSB)" in lines


@pytest.mark.parametrize("values, code", [
    ([0.1, -0.3, 0.2, 0.3], 1),
    ([0.1, 0.3, 0.2, -0.3], 1),
    ([0.1, -0.2, 0.2, -0.4], 3),
    ([0.0, 0.0], 0),
])
def test_worst_is_the_largest_magnitude_and_the_lower_code(values, code):
    assert worst(values) == code


def test_core_worst_picks_are_their_own(good_wave):
    lines = report_lines(measure(good_wave, SETUP, VDD, core=True), "tt")
    assert "# corner tt: worst INL at code 8 (-0.1664 LSB)" in lines
    assert "# corner tt: worst core INL at code 15 (+0.3600 LSB)" in lines


# ----------------------------------------------------------------------
# Steering-free core model
# ----------------------------------------------------------------------
def square_response(time, tau, period):
    """Steady state of a first-order low-pass driven by a square wave of +1 and -1 that rises at time 0.

    On the high half the output rises from -peak towards +1, and the
    periodic state needs it to reach +peak at the half period, which
    gives peak = tanh(period / (4 tau)).
    """
    time = np.mod(time, period)
    peak = np.tanh(period / (4 * tau))
    return np.where(time < period / 2, 1 - (1 + peak) * np.exp(-time / tau),
                    -1 + (1 + peak) * np.exp(-(time - period / 2) / tau))


def model_core(time, code, tau, period):
    """Differential voltage of I (16 - code) / 16 switched by the I clock and I code / 16 by the Q clock, over I R.

    Each current flows into the R parallel C of one side or the other, so
    the difference of the sides is the steered current through one pole
    of tau = R C.
    """
    return ((CODES - code) * square_response(time, tau, period)
            + code * square_response(time - period / 4, tau, period)) / CODES


def model_crossings(tau, period):
    """The rising zero crossing of codes 0 to 16 after the I edge, by root finding."""
    grid = np.linspace(0.0, period, 4001)
    found = []
    for code in range(CODES + 1):
        values = model_core(grid, code, tau, period)
        starts = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
        assert starts.size == 1
        found.append(brentq(lambda instant: float(model_core(instant, code, tau, period)),
                            grid[starts[0]], grid[starts[0] + 1], xtol=1e-18))
    return np.array(found)


def model_wave(tau):
    """The good wave with its core column replaced by the model's, code by code."""
    wave = dict(synthetic_wave())
    listing = period_codes(SETUP)
    index = np.clip(np.floor((wave["time"] - SETUP.start_s) / PERIOD).astype(int), 0, len(listing) - 1)
    codes = np.array([code for code, _ in listing])[index]
    relative = wave["time"] - clock_edge(0)
    core = np.zeros_like(relative)
    for code in range(CODES):
        chosen = codes == code
        core[chosen] = CORE_V * model_core(relative[chosen], code, tau, PERIOD)
    wave["core"] = core
    return wave


@pytest.mark.parametrize("tau_periods, inl_lsb, dnl_lsb", [(1.4, 0.36, 0.12), (0.5, 1.0, 0.54)])
def test_core_figures_match_the_steering_free_model(tmp_path, capsys, tau_periods, inl_lsb, dnl_lsb):
    instants = model_crossings(tau_periods * PERIOD, PERIOD)
    model_inl = (instants[:CODES] - instants[0]) / LSB_S - np.arange(CODES)
    model_dnl = np.diff(instants) / LSB_S - 1

    # Code 16 is code 0 a quarter period on
    assert instants[CODES] - instants[0] == pytest.approx(PERIOD / 4, abs=1e-6 * LSB_S)

    # Largest INL and DNL of a single pole at this time constant
    assert np.max(np.abs(model_inl)) == pytest.approx(inl_lsb, rel=0.15)
    assert np.max(np.abs(model_dnl)) == pytest.approx(dnl_lsb, rel=0.15)

    folder = run_folder(tmp_path / "run", model_wave(tau_periods * PERIOD))
    assert command(environ(folder), core=True) == 0
    text = capsys.readouterr().out
    assert printed(text, "core_inl_lsb") == pytest.approx(model_inl, abs=0.01)
    assert printed(text, "core_dnl_lsb") == pytest.approx(model_dnl, abs=0.01)
    assert printed(text, "inl_lsb") == HAND_INL


# ----------------------------------------------------------------------
# Supply and code schedule
# ----------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_supply_node_just_inside_and_past_the_corner_supply(good_wave, offset_mv, passes):
    wave = dict(good_wave, **{"v(vdd)": good_wave["v(vdd)"] + offset_mv * 1e-3})
    if passes:
        assert measure(wave, SETUP, VDD)["out"].inl() == pytest.approx(HAND_INL, abs=1e-4)
        return
    message = measure_error(wave)
    assert message.startswith(f"v(vdd) = {VDD + offset_mv * 1e-3:.4f} V")
    assert "differs from SIGNOFF_VDD = 1.8 V by more than 1 mV" in message


def test_run_at_another_supply_fails(good_folder, capsys):
    assert "differs from SIGNOFF_VDD = 1.62 V" in failure(environ(good_folder, vdd="1.62"), capsys)


def test_code_column_that_disagrees_with_the_schedule_fails():
    message = measure_error(synthetic_wave(code_setup=dataclasses.replace(SETUP, hold_periods=11)))
    assert message.startswith("code 10: v(code) = 9.000 V")


def test_code_column_one_code_ahead_fails(good_wave):
    wave = dict(good_wave, **{"v(code)": good_wave["v(code)"] + 1})
    assert measure_error(wave).startswith("code 0: v(code) = 1.000 V")


# ----------------------------------------------------------------------
# Run folder and columns
# ----------------------------------------------------------------------
def test_subcommand_reads_the_environment(good_folder, monkeypatch, capsys):
    for name, value in environ(good_folder).items():
        monkeypatch.setenv(name, value)
    assert main(["post-sweep"]) == 0
    text = capsys.readouterr().out
    assert printed(text, "inl_lsb") == HAND_INL
    assert printed(text, "dnl_lsb") == HAND_DNL
    assert len(printed(text, "phase_ps")) == CODES
    assert printed(text, "core_inl_lsb") == []

    assert main(["post-sweep", "--core"]) == 0
    text = capsys.readouterr().out
    assert printed(text, "inl_lsb") == HAND_INL
    assert printed(text, "core_inl_lsb") == pytest.approx(CORE_INL, abs=1e-9)
    assert printed(text, "core_dnl_lsb") == pytest.approx(CORE_DNL, abs=1e-9)
    assert len(printed(text, "core_phase_ps")) == CODES


def test_command_line_failure_exits_non_zero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "nagphasecells", "post-sweep", "--core"], cwd=ROOT,
                         capture_output=True, text=True, env={**os.environ, **environ(tmp_path)}, timeout=120)
    assert run.returncode != 0
    assert "post-sweep: no run log" in run.stderr
    assert run.stdout == ""


def test_missing_environment_fails(good_folder, capsys):
    environment = environ(good_folder)
    del environment["SIGNOFF_CORNER"]
    assert "SIGNOFF_CORNER not set" in failure(environment, capsys)


def test_core_column_needed_only_with_the_core_flag(tmp_path, good_wave, capsys):
    folder = run_folder(tmp_path / "run", {name: values for name, values in good_wave.items() if name != "core"})
    assert command(environ(folder)) == 0
    assert printed(capsys.readouterr().out, "inl_lsb") == HAND_INL
    assert "no column core" in failure(environ(folder), capsys, core=True)


def test_measuring_the_core_without_its_column_fails(good_wave):
    wave = {name: values for name, values in good_wave.items() if name != "core"}
    assert measure_error(wave) == "the wave has no core column"


@pytest.mark.parametrize("name", ["clock", "v(out)", "v(code)", "v(vdd)"])
def test_wave_without_a_measured_column_fails(tmp_path, capsys, name):
    folder = log_folder(tmp_path / "run", setup_line())
    names = [each for each in NAMES if each != name]
    rows = "\n".join(" ".join(f"{row * 1e-12:.3e}" for _ in names) for row in range(3))
    (folder / "sweep_wave.txt").write_text(" ".join(names) + "\n" + rows + "\n")
    assert f"no column {name}" in failure(environ(folder), capsys)
    with pytest.raises(WaveformError, match=f"no column {re.escape(name)}"):
        read_sweep_wave(folder / "sweep_wave.txt")


def test_missing_run_log_fails(tmp_path, good_folder, capsys):
    (tmp_path / "sweep_wave.txt").symlink_to(good_folder / "sweep_wave.txt")
    assert "no run log" in failure(environ(tmp_path), capsys)


@pytest.mark.parametrize("log, message", [
    ("", "0 'sweep_setup' lines"),
    (setup_line().replace("period_s=2.5e-09", "period_s=2.5e-O9"), "is not a number"),
    (setup_line().replace("settle_periods=3", "settle_periods=0"), "settle_periods must be at least 1"),
    (setup_line().replace("hold_periods=10", "hold_periods=9"), "hold_periods = 9 leaves no room"),
    (setup_line().replace(" slowest_tau_periods=1", ""), "has no slowest_tau_periods"),
    (setup_line().replace("sweep_setup", "converter_setup"), "0 'sweep_setup' lines"),
    (setup_line() + "\n" + setup_line(), "2 'sweep_setup' lines"),
])
def test_bad_setup_line_fails(tmp_path, good_folder, capsys, log, message):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "sweep_wave.txt").symlink_to(good_folder / "sweep_wave.txt")
    (folder / "run.log").write_text(log)
    assert message in failure(environ(folder), capsys)


def test_empty_run_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(WaveformError, match="0 'sweep_setup' lines"):
        read_sweep_setup(tmp_path / "run.log")


def test_garbled_setup_case_fails():
    with pytest.raises(WaveformError, match="field 'hold_peri' not understood"):
        read_sweep_setup(CASES / "garbled_run_log.txt")


def test_setup_from_an_ngspice_log():
    setup = read_sweep_setup(CASES / "run_log.txt")
    assert setup == Setup(period_s=2.5e-9, start_s=6.875e-10, warm_periods=24, hold_periods=32, settle_periods=4,
                          slowest_tau_periods=25.0)


def test_bench_setup_line_and_schedule(tmp_path):
    deck = (ROOT / "benches" / "sky130" / "sweep.sp").read_text()
    echoed = [line for line in deck.splitlines() if line.startswith('echo "sweep_setup ')]
    assert len(echoed) == 1
    (tmp_path / "run.log").write_text(echoed[0][len('echo "'):].rstrip('"') + "\n")
    setup = read_sweep_setup(tmp_path / "run.log")
    assert setup.slowest_ratio == pytest.approx(math.exp(-4 / 25), rel=1e-9)

    # Code 15 ends where the transient stops, and the hold is the deck's
    stop = [line.split()[2] for line in deck.splitlines() if line.startswith(".tran ")]
    assert len(stop) == 1 and stop[0].endswith("n")
    assert setup.code_end(15) == pytest.approx(float(stop[0][:-1]) * 1e-9, abs=1e-15)
    holds = [line.split("=")[1].strip() for line in deck.splitlines() if line.startswith(".param hold ")]
    assert holds == [str(setup.hold_periods)]


@pytest.mark.parametrize("extra, room", [(3, False), (4, True)])
def test_hold_just_short_of_and_just_with_room(tmp_path, extra, room):
    hold = 2 * SETUP.settle_periods + extra
    (tmp_path / "run.log").write_text(setup_line().replace("hold_periods=10", f"hold_periods={hold}") + "\n")
    if room:
        assert read_sweep_setup(tmp_path / "run.log").hold_periods == hold
        return
    with pytest.raises(WaveformError, match=f"hold_periods = {hold} leaves no room"):
        read_sweep_setup(tmp_path / "run.log")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time clock v(out) v(code) v(vdd) core\n", "0 rows"),
])
def test_empty_wave_file_fails(tmp_path, capsys, text, message):
    folder = log_folder(tmp_path / "run", setup_line())
    (folder / "sweep_wave.txt").write_text(text)
    assert message in failure(environ(folder), capsys)


def test_garbled_wave_case_fails(tmp_path, capsys):
    folder = log_folder(tmp_path / "run", setup_line())
    (folder / "sweep_wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    assert "line 9 has 3 fields for 7 columns" in failure(environ(folder), capsys)


def test_missing_wave_file_fails(tmp_path, capsys):
    folder = log_folder(tmp_path / "run", setup_line())
    assert "no wave file" in failure(environ(folder), capsys, core=True)
