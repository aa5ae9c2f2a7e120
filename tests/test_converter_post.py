# ----------------------------------------------------------------------
# test_converter_post.py
# Converter post script on synthetic waves and run folders
# ----------------------------------------------------------------------

import dataclasses
import functools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nagphasecells.__main__ import main
from nagphasecells.waveforms import WaveformError
from nagphasecells.waveforms.converter import (CODES, GUARD_PERIODS, CodeFigures, Setup, command, measure,
                                               read_converter_setup, read_converter_wave, report_lines, summarize)

import run_folders
from run_folders import log_folder, printed

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "converter_post"

NAMES = ["time", "diff", "v(out)", "v(code)", "i(vsupply)", "v(vdd)", "v(xdut.stage_set)", "v(xdut.stage_reset)"]

# Synthetic run
SETUP     = Setup(period_s=1e-9, start_s=0.5e-9, warm_periods=2, hold_periods=10, settle_periods=3,
                  slowest_tau_periods=1.0)

# A slow circuit, whose steps may shrink by up to 0.86 over one spacing
SLOW      = dataclasses.replace(SETUP, slowest_tau_periods=20.0)

# An even spacing, as the bench has, with the least hold that leaves room
EVEN      = dataclasses.replace(SETUP, hold_periods=12, settle_periods=4)
VDD       = 1.8
STEP_S    = 2e-12
RAMP_S    = 20e-12
PHASE     = 0.3013
AMPLITUDE = 0.2
EXTRA     = 3

# A current step on a sample is spread over one sample step, which moves
# the mean over three periods by up to 0.017 uA.
SUPPLY_TOLERANCE_A = 0.02e-6

# Figures of each code
DELAYS_S   = [(150 + 3.1 * code + (7 if code == 9 else 0)) * 1e-12 for code in range(CODES)]
DUTIES     = [0.48 + 0.002 * code for code in range(CODES)]
SUPPLY_A   = [(300 + 5 * code) * 1e-6 for code in range(CODES)]
SET_LEAD   = [(40 + code) * 1e-12 for code in range(CODES)]
RESET_LEAD = [(30 + 2 * code) * 1e-12 for code in range(CODES)]

# Shared helpers at this file's setup and constants
period_codes    = functools.partial(run_folders.period_codes, extra=EXTRA)
measured_period = functools.partial(run_folders.measured_period, setup=SETUP)
pulse_wave      = functools.partial(run_folders.pulse_wave, ramp_s=RAMP_S)
setup_line      = functools.partial(run_folders.setup_line, "converter_setup", SETUP)
run_folder      = functools.partial(run_folders.run_folder, names=NAMES, wave_name="converter_wave.txt",
                                    log=setup_line())
environ         = functools.partial(run_folders.environ, vdd=VDD)


# ----------------------------------------------------------------------
# Synthetic waves
# ----------------------------------------------------------------------
def synthetic_wave(delay_s=None, duty=None, supply_a=None, latch=True, silent=(), code_setup=None, setup=SETUP):
    """Triangle stimulus and square output with chosen figures per code.

    delay_s, duty and supply_a take the code and the whole periods left in
    its hold; silent lists periods in which the output does not switch,
    and code_setup gives the code column a schedule of its own.
    """
    delay_s = delay_s or (lambda code, left: DELAYS_S[code])
    duty = duty or (lambda code, left: DUTIES[code])
    supply_a = supply_a or (lambda code, left: SUPPLY_A[code])
    period, start = setup.period_s, setup.start_s
    listing = period_codes(setup)
    time = np.arange(0, start + (len(listing) + 1) * period, STEP_S)

    # Stimulus
    phase = np.mod((time - start) / period - PHASE, 1.0)
    stimulus = AMPLITUDE * np.where(phase < 0.25, 4 * phase, np.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))

    # Output and latch stages
    output_edges, set_edges, reset_edges = [], [], []
    for index, (code, left) in enumerate(listing):
        if index in silent:
            continue
        rise = start + (index + PHASE) * period + delay_s(code, left)
        fall = rise + duty(code, left) * period
        output_edges += [(rise, True), (fall, False)]
        set_edges += [(rise - SET_LEAD[code], True), (rise - SET_LEAD[code] + period / 4, False)]
        reset_edges += [(fall - RESET_LEAD[code], True), (fall - RESET_LEAD[code] + period / 4, False)]

    # Code staircase and supply, period by period
    period_index = np.clip(np.floor((time - start) / period).astype(int), 0, len(listing) - 1)
    current = np.array([supply_a(code, left) for code, left in listing])[period_index]
    ripple = 50e-6 * np.sin(2 * np.pi * (time - start) / period)
    staircase = period_codes(code_setup or setup)[:len(listing)]
    codes = np.array([code for code, _ in staircase], dtype=float)[np.minimum(period_index, len(staircase) - 1)]

    wave = {"time": time, "diff": stimulus, "v(out)": pulse_wave(time, output_edges, 0.0, VDD), "v(code)": codes,
            "i(vsupply)": -(current + ripple), "v(vdd)": np.full_like(time, VDD)}
    if latch:
        wave["v(xdut.stage_set)"] = pulse_wave(time, sorted(set_edges), 0.0, VDD)
        wave["v(xdut.stage_reset)"] = pulse_wave(time, sorted(reset_edges), 0.0, VDD)
    return wave


@pytest.fixture(scope="module")
def good_wave():
    return synthetic_wave()


@pytest.fixture(scope="module")
def good_folder(tmp_path_factory, good_wave):
    return run_folder(tmp_path_factory.mktemp("run"), good_wave)


def measure_error(wave, setup=SETUP):
    with pytest.raises(WaveformError) as error:
        measure(wave, setup, VDD)
    return str(error.value)


# ----------------------------------------------------------------------
# Figures of each code
# ----------------------------------------------------------------------
def test_figures_of_every_code(good_wave):
    figures = measure(good_wave, SETUP, VDD)
    assert [figure.code for figure in figures] == list(range(CODES))
    for figure in figures:
        code = figure.code
        assert figure.delay_s == pytest.approx(DELAYS_S[code], abs=0.01e-12)
        assert figure.duty_pct == pytest.approx(DUTIES[code] * 100, abs=1e-3)
        assert figure.supply_a == pytest.approx(SUPPLY_A[code], abs=SUPPLY_TOLERANCE_A)
        assert figure.set_reset_s == pytest.approx(SET_LEAD[code] - RESET_LEAD[code], abs=0.01e-12)


def outside_measured(left, setup=SETUP):
    """Whether a period lies in a code's guard or before its measured periods."""
    return left < GUARD_PERIODS or left > GUARD_PERIODS + 2 * setup.settle_periods + 1


def test_mean_of_out_equals_the_duty_for_straight_edges(good_wave):
    # straight ramps centred on the crossings add as much area as they take
    for figure in measure(good_wave, SETUP, VDD):
        assert figure.out_mean_pct == pytest.approx(DUTIES[figure.code] * 100, abs=1e-3)


@pytest.mark.parametrize("lift_v, moved_pct", [(0.018, 1.0), (-0.036, -2.0)])
def test_mean_of_out_follows_a_level_that_the_crossings_barely_see(good_wave, lift_v, moved_pct):
    # a lifted or lowered out moves its mean by lift / vdd, and its duty
    # only by the ramp's share of the lift at each edge: 2 x 20 ps x
    # lift / 1.8 V of the 1 ns period, 0.04 % for 18 mV
    wave = dict(good_wave, **{"v(out)": good_wave["v(out)"] + lift_v})
    edges_pct = 2 * RAMP_S * lift_v / VDD / SETUP.period_s * 100
    for figure in measure(wave, SETUP, VDD):
        assert figure.duty_pct == pytest.approx(DUTIES[figure.code] * 100 + edges_pct, abs=1e-3)
        assert figure.out_mean_pct == pytest.approx(DUTIES[figure.code] * 100 + moved_pct, abs=1e-3)


def test_figures_come_from_the_measured_periods_of_each_code():
    # The other measured periods of a code are 0.3 ps slower, the guard
    # periods and the periods before the measured ones are 5 ps slower
    # with 1 % more duty, and the periods on both sides of the supply
    # window draw 50 uA more
    guard, spacing = GUARD_PERIODS, SETUP.settle_periods
    wave = synthetic_wave(delay_s=lambda code, left: DELAYS_S[code] + (
                              5e-12 if outside_measured(left) else 0.3e-12 if left != guard else 0.0),
                          duty=lambda code, left: DUTIES[code] + (0.01 if outside_measured(left) else 0.0),
                          supply_a=lambda code, left: SUPPLY_A[code] + (
                              50e-6 if left == guard + spacing or left < guard else 0))
    figures = measure(wave, SETUP, VDD)
    for figure in figures:
        code = figure.code
        assert figure.delay_s == pytest.approx(DELAYS_S[code], abs=0.01e-12)
        assert figure.duty_pct == pytest.approx(DUTIES[code] * 100 * 1e-9 / (1e-9 - 0.3e-12), abs=1e-4)

        # current steps at both ends of the window
        assert figure.supply_a == pytest.approx(SUPPLY_A[code], abs=2 * SUPPLY_TOLERANCE_A)
        assert figure.set_reset_s == pytest.approx(SET_LEAD[code] - RESET_LEAD[code], abs=0.01e-12)


def test_duty_cycle_ends_inside_the_hold():
    # A longer first period of each code leaves the duty of the code before
    # it unchanged
    wave = synthetic_wave(delay_s=lambda code, left: DELAYS_S[code] + (40e-12 if left == SETUP.hold_periods - 1 else 0))
    for figure in measure(wave, SETUP, VDD):
        assert figure.duty_pct == pytest.approx(DUTIES[figure.code] * 100, abs=1e-4)


def test_figures_printed_by_the_command(good_folder, capsys):
    assert command(environ(good_folder, corner="ss")) == 0
    text = capsys.readouterr().out
    assert printed(text, "duty_pct") == pytest.approx([duty * 100 for duty in DUTIES], abs=1e-3)
    assert printed(text, "delay_ps") == pytest.approx([delay * 1e12 for delay in DELAYS_S], abs=0.01)
    assert printed(text, "out_mean_pct") == pytest.approx([duty * 100 for duty in DUTIES], abs=1e-3)
    assert printed(text, "set_reset_ps") == pytest.approx(
        [(lead - reset) * 1e12 for lead, reset in zip(SET_LEAD, RESET_LEAD)], abs=0.01)
    assert "set_reset_ps = 0.000" in text.splitlines()

    # Code 9 carries 7 ps extra, so its steps are the largest and 15 to 0 is 46.5 ps
    delays_ps = [delay * 1e12 for delay in DELAYS_S]
    assert printed(text, "delay_spread_ps") == pytest.approx([max(delays_ps) - min(delays_ps)], abs=0.01)
    assert printed(text, "delay_step_ps") == pytest.approx([46.5], abs=0.01)
    assert printed(text, "idd_ua") == pytest.approx([SUPPLY_A[-1] * 1e6], abs=1e-3)
    assert "# corner ss: worst delay step from code 15 to code 0 (46.500 ps)" in text
    assert "# corner ss: largest delay at code 15" in text
    assert "smallest at code 0 (150.000 ps)" in text
    assert all(line.startswith("#") or " = " in line for line in text.splitlines())


def test_wave_without_latch_stages_says_so(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", synthetic_wave(latch=False))
    assert command(environ(folder)) == 0
    text = capsys.readouterr().out
    assert printed(text, "set_reset_ps") == []
    assert len(printed(text, "delay_ps")) == CODES
    assert "# set_reset_ps not measured" in text


def test_one_latch_stage_column_alone_fails(tmp_path, good_wave):
    wave = dict(good_wave)
    del wave["v(xdut.stage_reset)"]
    run_folder(tmp_path, wave)
    with pytest.raises(WaveformError, match="without its partner"):
        read_converter_wave(tmp_path / "converter_wave.txt")


def test_command_line_in_the_project_root(good_folder):
    run = subprocess.run([sys.executable, "-m", "nagphasecells", "post-converter"], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, **environ(good_folder)}, timeout=120)
    assert run.returncode == 0, run.stderr
    assert len(printed(run.stdout, "duty_pct")) == CODES


def test_subcommand_reads_the_environment(good_folder, monkeypatch, capsys):
    for name, value in environ(good_folder).items():
        monkeypatch.setenv(name, value)
    assert main(["post-converter"]) == 0
    assert len(printed(capsys.readouterr().out, "delay_ps")) == CODES


def test_command_line_failure_exits_non_zero(tmp_path):
    run = subprocess.run([sys.executable, "-m", "nagphasecells", "post-converter"], cwd=ROOT, capture_output=True,
                         text=True, env={**os.environ, **environ(tmp_path)}, timeout=120)
    assert run.returncode != 0
    assert "post-converter: no run log" in run.stderr
    assert run.stdout == ""


# ----------------------------------------------------------------------
# Settling of each code
# ----------------------------------------------------------------------
def stepped_delays(code_under_test, steps_ps):
    """Delays of one code as (two spacings back, one spacing back, measured) in ps above its own figure."""
    spacing = SETUP.settle_periods

    def delay_s(code, left):
        if code != code_under_test:
            return DELAYS_S[code]
        return DELAYS_S[code] + steps_ps[2 - min(max(left - GUARD_PERIODS, 0) // spacing, 2)] * 1e-12
    return delay_s


@pytest.mark.parametrize("steps_ps, settled", [
    ((0.51, 0.51, 0.0), False),
    ((0.49, 0.49, 0.0), True),
    ((-0.51, -0.51, 0.0), False),
    ((-0.49, -0.49, 0.0), True),
])
def test_plain_settling_step_just_under_and_over(steps_ps, settled):
    # The fast setup leaves a residual of 0.05 of the step, so the step decides
    wave = synthetic_wave(delay_s=stepped_delays(6, steps_ps))
    if settled:
        assert measure(wave, SETUP, VDD)[6].delay_s == pytest.approx(DELAYS_S[6], abs=0.01e-12)
        return
    message = measure_error(wave)
    assert message.startswith("code 6: the delay has not settled")
    assert f"moved {-steps_ps[1]:+.3f} ps" in message
    residual = abs(steps_ps[1]) * SETUP.slowest_ratio / (1 - SETUP.slowest_ratio)
    assert f"extrapolated residual {residual:.3f} ps" in message
    assert message.count("code") == 1


def drifting(what, last_step_ps):
    """A wave whose delay or duty of code 11 drifts with ratio 0.8 and a last step of last_step_ps."""
    middle = -last_step_ps
    steps = stepped_delays(11, (middle - last_step_ps / 0.8, middle, 0.0))
    if what == "delay":
        return synthetic_wave(delay_s=steps)

    # The cycle that ends in a period starts in the one before it
    return synthetic_wave(duty=lambda code, left: DUTIES[code] + (
        steps(code, left - 1) - DELAYS_S[code]) / SLOW.period_s)


@pytest.mark.parametrize("what", ["delay", "duty"])
@pytest.mark.parametrize("last_step_ps, settled", [(0.12, True), (0.13, False), (-0.12, True), (-0.13, False)])
def test_extrapolated_settling_just_under_and_over(what, last_step_ps, settled):
    # Ratio 0.8 leaves four more steps of the last one's size
    wave = drifting(what, last_step_ps)
    if settled:
        measure(wave, SLOW, VDD)
        return
    message = measure_error(wave, SLOW)
    assert message.startswith(f"code 11: the {what} has not settled")
    assert f"moved {last_step_ps:+.3f} ps" in message
    assert f"extrapolated residual {4 * abs(last_step_ps):.3f} ps" in message


def bench_setup_values():
    line = next(line for line in (ROOT / "benches" / "sky130" / "converter.sp").read_text().splitlines()
                if line.startswith('echo "converter_setup '))
    return dict(field.split("=") for field in line.strip('echo "').split()[1:])


@pytest.mark.parametrize("residual_ps, settled", [(0.45, True), (0.55, False), (-0.45, True), (-0.55, False)])
def test_decay_at_the_benchs_stated_time_constant(residual_ps, settled):
    # The converter bench states the duty loop's slowest time constant. A
    # code whose delay still decays with that time constant, and is
    # residual_ps from its end at the last measured period, must pass
    # under 0.5 ps and fail past it.
    values = bench_setup_values()
    tau, spacing = float(values["slowest_tau_periods"]), int(values["settle_periods"])
    setup = dataclasses.replace(SETUP, hold_periods=2 * spacing + 2 + GUARD_PERIODS + 2, settle_periods=spacing,
                                slowest_tau_periods=tau)

    def delay_s(code, left):
        if code != 11:
            return DELAYS_S[code]
        return DELAYS_S[code] + residual_ps * 1e-12 * math.exp(-(GUARD_PERIODS - left) / tau)
    wave = synthetic_wave(delay_s=delay_s, setup=setup)
    if settled:
        assert measure(wave, setup, VDD)[11].delay_s == pytest.approx(DELAYS_S[11] + residual_ps * 1e-12, abs=1e-15)
        return
    assert measure_error(wave, setup).startswith("code 11: the delay has not settled")


def test_unsettled_code_fails_the_command(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", synthetic_wave(delay_s=stepped_delays(3, (2.0, 1.0, 0.0))))
    assert command(environ(folder)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "post-converter: code 3: the delay has not settled" in output.err


# ----------------------------------------------------------------------
# Settling between the sampled periods
# ----------------------------------------------------------------------
def alternating(code_under_test, swing, sign, base):
    """base of each code, with plus and minus swing in turn on one code."""
    def value(code, left):
        if code != code_under_test:
            return base[code]
        return base[code] + sign * swing * (1 if left % 2 == 0 else -1)
    return value


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("swing_ps, settled", [(0.26, False), (0.24, True)])
def test_alternating_delay_with_an_even_spacing(sign, swing_ps, settled):
    # The periods an even spacing apart all carry the same sign
    wave = synthetic_wave(delay_s=alternating(6, swing_ps * 1e-12, sign, DELAYS_S), setup=EVEN)
    if settled:
        measured = DELAYS_S[6] + sign * swing_ps * 1e-12 * (1 if GUARD_PERIODS % 2 == 0 else -1)
        assert measure(wave, EVEN, VDD)[6].delay_s == pytest.approx(measured, abs=0.01e-12)
        return
    message = measure_error(wave, EVEN)
    assert message.startswith(f"code 6: the delay has not settled: it spans {2 * swing_ps:.3f} ps over the last "
                              f"{EVEN.settle_periods + 1} periods")
    assert message.count("code") == 1


def test_oscillation_with_the_period_of_the_spacing_fails():
    # Plus and minus 3 ps with a period of three, the spacing of the setup
    swing = {0: 3.0, 1: -3.0, 2: 0.0}
    wave = synthetic_wave(delay_s=lambda code, left: DELAYS_S[code] + (swing[left % 3] * 1e-12 if code == 6 else 0.0))
    assert measure_error(wave).startswith("code 6: the delay has not settled: it spans 6.000 ps")


def test_jump_between_the_sampled_periods_fails():
    # 5 ps in the two periods between the measured one and the one a spacing back
    jumped = {GUARD_PERIODS + 1, GUARD_PERIODS + 2}
    wave = synthetic_wave(delay_s=lambda code, left: DELAYS_S[code] + (5e-12 if code == 6 and left in jumped else 0.0))
    assert measure_error(wave).startswith("code 6: the delay has not settled: it spans 5.000 ps")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("swing_ps, settled", [(0.26, False), (0.24, True)])
def test_alternating_duty_with_an_even_spacing(sign, swing_ps, settled):
    swing = swing_ps * 1e-12 / EVEN.period_s
    wave = synthetic_wave(duty=alternating(9, swing, sign, DUTIES), setup=EVEN)
    if settled:
        assert measure(wave, EVEN, VDD)[9].delay_s == pytest.approx(DELAYS_S[9], abs=0.01e-12)
        return
    message = measure_error(wave, EVEN)
    assert message.startswith(f"code 9: the duty has not settled: it spans {2 * swing_ps:.3f} ps over the last "
                              f"{EVEN.settle_periods + 1} periods")


# ----------------------------------------------------------------------
# Missing and late edges
# ----------------------------------------------------------------------
def test_output_silent_in_one_measured_period_fails_naming_the_code():
    message = measure_error(synthetic_wave(silent={measured_period(5)}))
    assert message.startswith("code 5: the output has no edge between the stimulus edges")
    assert message.count("\n") == 0


def test_output_that_stops_fails_naming_the_code():
    listing = period_codes(SETUP)
    message = measure_error(synthetic_wave(silent=set(range(measured_period(15), len(listing)))))
    assert message.startswith("code 15: the output has no edge after the stimulus edge")


def test_output_lagging_past_the_next_stimulus_edge_fails_naming_the_code():
    wave = synthetic_wave(delay_s=lambda code, left: 1.2e-9 if (code, left) == (8, GUARD_PERIODS) else DELAYS_S[code])
    message = measure_error(wave)
    assert message.startswith("code 8: the output has no edge between the stimulus edges")
    assert message.count("\n") == 0


def test_output_glitch_in_the_duty_cycle_fails_naming_the_code(good_wave):
    wave = dict(good_wave)
    output = wave["v(out)"].copy()
    before = SETUP.start_s + (measured_period(4) - 1 + PHASE) * SETUP.period_s + DELAYS_S[4]
    output[(wave["time"] > before + 0.1e-9) & (wave["time"] < before + 0.15e-9)] = 0.0
    wave["v(out)"] = output
    message = measure_error(wave)
    assert message.startswith("code 4: the output does not make exactly one cycle")


@pytest.mark.parametrize("stage", ["v(xdut.stage_set)", "v(xdut.stage_reset)"])
def test_latch_stage_that_never_rises_fails_naming_the_code(good_wave, stage):
    wave = dict(good_wave, **{stage: np.zeros_like(good_wave[stage])})
    message = measure_error(wave)
    assert message.startswith(f"code 0: {stage[7:-1]} does not rise in the period before")
    assert message.count("\n") == CODES - 1


@pytest.mark.parametrize("stage, lead_s", [("v(xdut.stage_set)", 0.0), ("v(xdut.stage_reset)", DUTIES[4] * 1e-9)])
def test_latch_stage_edge_a_period_old_fails_naming_the_code(good_wave, stage, lead_s):
    # The stage skips its edge of code 4's duty cycle, so the one before it is a period old
    wave = dict(good_wave)
    before = SETUP.start_s + (measured_period(4) - 1 + PHASE) * SETUP.period_s + DELAYS_S[4] + lead_s
    levels = wave[stage].copy()
    levels[(wave["time"] > before - 0.1e-9) & (wave["time"] < before + 0.3e-9)] = 0.0
    wave[stage] = levels
    message = measure_error(wave)
    assert message.startswith(f"code 4: {stage[7:-1]} does not rise in the period before")
    assert message.count("\n") == 0


def test_wave_must_cover_the_schedule_and_no_more(good_wave):
    # The measured periods end before the code changes, so the wave may stop where code 15 ends
    end = np.searchsorted(good_wave["time"], SETUP.code_end(15))
    exact = {name: values[:end + 1] for name, values in good_wave.items()}
    assert measure(exact, SETUP, VDD)[15].delay_s == pytest.approx(DELAYS_S[15], abs=0.01e-12)

    end = np.searchsorted(good_wave["time"], SETUP.code_end(15) - 0.6 * SETUP.period_s)
    short = {name: values[:end] for name, values in good_wave.items()}
    assert measure_error(short).startswith("code 15:")


def test_code_column_that_disagrees_with_the_schedule_fails():
    code_setup = dataclasses.replace(SETUP, hold_periods=11)
    message = measure_error(synthetic_wave(code_setup=code_setup))
    assert message.startswith("code 10: v(code) = 9.000 V")


def test_code_column_one_code_ahead_fails(good_wave):
    wave = dict(good_wave, **{"v(code)": good_wave["v(code)"] + 1})
    assert measure_error(wave).startswith("code 0: v(code) = 1.000 V")


@pytest.mark.parametrize("offset_v, passes", [(0.2, True), (-0.2, True), (0.3, False), (-0.3, False)])
def test_code_column_a_fraction_of_a_code_off(good_wave, offset_v, passes):
    wave = dict(good_wave, **{"v(code)": good_wave["v(code)"] + offset_v})
    if passes:
        assert len(measure(wave, SETUP, VDD)) == CODES
        return
    assert measure_error(wave).startswith(f"code 0: v(code) = {offset_v:.3f} V")


# ----------------------------------------------------------------------
# Supply and output levels
# ----------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
def test_supply_node_just_inside_and_past_the_corner_supply(good_wave, offset_mv, passes):
    wave = dict(good_wave, **{"v(vdd)": good_wave["v(vdd)"] + offset_mv * 1e-3})
    if passes:
        assert measure(wave, SETUP, VDD)[0].delay_s == pytest.approx(DELAYS_S[0], abs=0.01e-12)
        return
    message = measure_error(wave)
    assert message.startswith(f"v(vdd) = {VDD + offset_mv * 1e-3:.4f} V")
    assert "differs from SIGNOFF_VDD = 1.8 V by more than 1 mV" in message


def test_supply_node_off_at_one_instant_fails(good_wave):
    supply = good_wave["v(vdd)"].copy()
    supply[len(supply) // 3] += 1.1e-3
    assert measure_error(dict(good_wave, **{"v(vdd)": supply})).startswith("v(vdd) = 1.8011 V")


@pytest.mark.parametrize("vdd", ["3.3", "1.98"])
def test_run_at_another_supply_fails(good_folder, capsys, vdd):
    assert f"differs from SIGNOFF_VDD = {vdd} V" in failure(environ(good_folder, vdd=vdd), capsys)


def test_wave_without_the_supply_node_fails(tmp_path, good_wave, capsys):
    folder = run_folder(tmp_path / "run", {name: values for name, values in good_wave.items() if name != "v(vdd)"})
    assert "no column v(vdd)" in failure(environ(folder), capsys)


@pytest.mark.parametrize("low, high, passes", [
    (0.0, 0.905, True),
    (0.0, 0.895, False),
    (0.095, 1.0, True),
    (0.105, 1.0, False),
])
def test_output_levels_just_inside_and_past_the_rails(good_wave, low, high, passes):
    wave = dict(good_wave, **{"v(out)": np.clip(good_wave["v(out)"], low * VDD, high * VDD)})
    if passes:
        assert measure(wave, SETUP, VDD)[0].duty_pct == pytest.approx(DUTIES[0] * 100, abs=1e-3)
        return
    message = measure_error(wave)
    assert message.startswith(f"code 0: out swings from {low * VDD:.3f} V to {high * VDD:.3f} V in the cycle")
    assert message.count("\n") == CODES - 1


def test_output_squeezed_around_the_middle_fails(good_wave):
    # 0.85 to 0.95 V still crosses vdd / 2 on every edge
    wave = dict(good_wave, **{"v(out)": 0.85 + 0.1 * good_wave["v(out)"] / VDD})
    assert measure_error(wave).startswith("code 0: out swings from 0.850 V to 0.950 V")


def test_one_weak_cycle_in_the_earliest_measured_period_fails(good_wave):
    # Code 7's cycle that ends two spacings before its measured edge
    period = SETUP.period_s
    first = measured_period(7) - 2 * SETUP.settle_periods - 1
    rise = SETUP.start_s + (first + PHASE) * period + DELAYS_S[7]
    output = good_wave["v(out)"].copy()
    cycle = (good_wave["time"] > rise) & (good_wave["time"] < rise + period)
    output[cycle] = np.minimum(output[cycle], 0.85 * VDD)
    message = measure_error(dict(good_wave, **{"v(out)": output}))
    assert message.startswith("code 7: out swings from 0.000 V to 1.530 V in the cycle")
    assert message.count("\n") == 0


# ----------------------------------------------------------------------
# Figures over the codes
# ----------------------------------------------------------------------
def figures_of(delays_ps, supply_ua=None):
    supply_ua = supply_ua or [100.0] * len(delays_ps)
    return [CodeFigures(code, delay * 1e-12, 50.0, supply * 1e-6, None)
            for code, (delay, supply) in enumerate(zip(delays_ps, supply_ua))]


def flat_with(changes):
    delays = [100.0] * CODES
    for code, value in changes.items():
        delays[code] = value
    return delays


@pytest.mark.parametrize("changes, largest, smallest", [
    ({2: 130.0, 5: 120.0, 9: 80.0, 12: 90.0}, 2, 9),
    ({2: 90.0, 5: 80.0, 9: 120.0, 12: 130.0}, 12, 5),
])
def test_spread_and_its_codes_in_both_orders(changes, largest, smallest):
    summary = summarize(figures_of(flat_with(changes)))
    assert (summary.largest, summary.smallest) == (largest, smallest)
    assert summary.spread_s == pytest.approx(50e-12)


@pytest.mark.parametrize("changes, step_ps, step_from", [
    ({4: 112.0, 10: 108.0}, 12.0, 3),
    ({4: 108.0, 10: 112.0}, 12.0, 9),
    ({4: 91.0, 10: 95.0}, 9.0, 3),
    ({4: 95.0, 10: 91.0}, 9.0, 9),
])
def test_worst_step_in_both_orders(changes, step_ps, step_from):
    summary = summarize(figures_of(flat_with(changes)))
    assert summary.step_s == pytest.approx(step_ps * 1e-12)
    assert (summary.step_from, summary.step_to) == (step_from, step_from + 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_closing_step_from_code_15_to_code_0_can_be_the_worst(sign):
    delays = [100.0 + sign * 2.0 * code for code in range(CODES)]
    summary = summarize(figures_of(delays))
    assert summary.step_s == pytest.approx(30e-12)
    assert (summary.step_from, summary.step_to) == (15, 0)
    lines = report_lines(figures_of(delays), "ff")
    assert "delay_step_ps = 30.000" in lines
    assert "# corner ff: worst delay step from code 15 to code 0 (30.000 ps)" in lines


@pytest.mark.parametrize("supply_ua, code", [
    ([100.0] * 3 + [140.0] + [100.0] * 8 + [130.0] + [100.0] * 3, 3),
    ([100.0] * 3 + [130.0] + [100.0] * 8 + [140.0] + [100.0] * 3, 12),
])
def test_largest_supply_current_in_both_orders(supply_ua, code):
    lines = report_lines(figures_of([100.0] * CODES, supply_ua), "tt")
    assert "idd_ua = 140.0000" in lines
    assert f"# corner tt: largest supply current at code {code} (140.0000 uA)" in lines


def test_tied_delays_and_steps_go_to_the_lower_code():
    # Steps of 50 ps from code 3 and from code 10 tie as well
    summary = summarize(figures_of(flat_with({3: 130.0, 4: 80.0, 10: 130.0, 11: 80.0})))
    assert (summary.largest, summary.smallest) == (3, 4)
    assert (summary.step_from, summary.step_to) == (3, 4)
    assert summary.step_s == pytest.approx(50e-12)


def test_tied_supply_currents_go_to_the_lower_code():
    supply_ua = [100.0] * CODES
    supply_ua[5] = supply_ua[12] = 140.0
    lines = report_lines(figures_of([100.0] * CODES, supply_ua), "tt")
    assert "# corner tt: largest supply current at code 5 (140.0000 uA)" in lines


# ----------------------------------------------------------------------
# Run folder and environment
# ----------------------------------------------------------------------
def failure(environment, capsys):
    assert command(environment) == 1
    output = capsys.readouterr()
    assert output.out == ""
    return output.err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"])
def test_missing_environment_fails(good_folder, capsys, name):
    environment = environ(good_folder)
    del environment[name]
    assert f"{name} not set" in failure(environment, capsys)


@pytest.mark.parametrize("vdd", ["1.8V", "0", "-1.8", "nan"])
def test_garbled_supply_fails(good_folder, capsys, vdd):
    assert "is not a positive supply" in failure(environ(good_folder, vdd=vdd), capsys)


def test_run_folder_that_is_not_there_fails(tmp_path, capsys):
    assert "is not a folder" in failure(environ(tmp_path / "none"), capsys)


def test_missing_run_log_fails(tmp_path, good_folder, capsys):
    (tmp_path / "converter_wave.txt").symlink_to(good_folder / "converter_wave.txt")
    assert "no run log" in failure(environ(tmp_path), capsys)


@pytest.mark.parametrize("log, message", [
    ("", "0 'converter_setup' lines"),
    (setup_line().replace("period_s=1e-09", "period_s=1e-O9"), "is not a number"),
    (setup_line().replace("settle_periods=3", "settle_periods=0"), "settle_periods must be at least 1"),
    (setup_line().replace("hold_periods=10", "hold_periods=6"), "leaves no room"),
    (setup_line().replace("period_s=1e-09", "period_s=0"), "is not positive"),
    (setup_line().replace("slowest_tau_periods=1", "slowest_tau_periods=0"), "slowest_tau_periods = 0 is not"),
    (setup_line().replace(" slowest_tau_periods=1", ""), "slowest_tau_periods"),
])
def test_bad_setup_line_fails(tmp_path, good_wave, capsys, log, message):
    folder = run_folder(tmp_path / "run", {"time": good_wave["time"][:3], "diff": good_wave["diff"][:3],
                                           "v(out)": good_wave["v(out)"][:3], "v(code)": good_wave["v(code)"][:3],
                                           "i(vsupply)": good_wave["i(vsupply)"][:3]}, log=log)
    assert message in failure(environ(folder), capsys)


def test_garbled_setup_case_fails():
    with pytest.raises(WaveformError, match="is not a number"):
        read_converter_setup(CASES / "garbled_run_log.txt")


def test_setup_from_an_ngspice_log():
    setup = read_converter_setup(CASES / "run_log.txt")
    assert setup == Setup(period_s=2.5e-9, start_s=1e-9, warm_periods=16, hold_periods=24, settle_periods=4,
                          slowest_tau_periods=25.0)
    assert setup.code_end(0) == pytest.approx(1e-9 + 40 * 2.5e-9)
    assert setup.code_end(15) == pytest.approx(1e-9 + 400 * 2.5e-9)


def test_bench_settling_ratio_is_four_periods_over_twenty_five(tmp_path):
    deck = (ROOT / "benches" / "sky130" / "converter.sp").read_text()
    echoed = [line for line in deck.splitlines() if line.startswith('echo "converter_setup ')]
    assert len(echoed) == 1
    (tmp_path / "run.log").write_text(echoed[0][len('echo "'):].rstrip('"') + "\n")
    setup = read_converter_setup(tmp_path / "run.log")
    assert setup.slowest_ratio == pytest.approx(math.exp(-4 / 25), rel=1e-9)
    assert setup.slowest_ratio == pytest.approx(0.852, abs=5e-4)


@pytest.mark.parametrize("extra, room", [(3, False), (4, True)])
def test_hold_just_short_of_and_just_with_room(tmp_path, extra, room):
    # Two spacings and two periods of measurement, and two guard periods
    hold = 2 * SETUP.settle_periods + extra
    (tmp_path / "run.log").write_text(setup_line().replace("hold_periods=10", f"hold_periods={hold}") + "\n")
    if room:
        assert read_converter_setup(tmp_path / "run.log").hold_periods == hold
        return
    with pytest.raises(WaveformError, match=f"hold_periods = {hold} leaves no room"):
        read_converter_setup(tmp_path / "run.log")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time diff v(out) v(code)\n0 0 0 0\n1e-9 0 0 0\n", "no column i(vsupply)"),
])
def test_empty_or_short_wave_file_fails(tmp_path, capsys, text, message):
    folder = log_folder(tmp_path / "run", setup_line())
    (folder / "converter_wave.txt").write_text(text)
    assert message in failure(environ(folder), capsys)


def test_garbled_wave_case_fails(tmp_path, capsys):
    folder = log_folder(tmp_path / "run", setup_line())
    (folder / "converter_wave.txt").write_text((CASES / "garbled_wave.txt").read_text())
    assert "line 13 has 4 fields for 8 columns" in failure(environ(folder), capsys)


def test_missing_wave_file_fails(tmp_path, capsys):
    folder = log_folder(tmp_path / "run", setup_line())
    assert "no wave file" in failure(environ(folder), capsys)


def test_wave_too_short_for_the_schedule_fails(tmp_path, good_wave, capsys):
    end = np.searchsorted(good_wave["time"], SETUP.code_end(7))
    folder = run_folder(tmp_path / "run", {name: values[:end] for name, values in good_wave.items()})
    assert "code 8: 92.0000 ns lies outside the wave" in failure(environ(folder), capsys)
