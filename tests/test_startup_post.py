# ----------------------------------------------------------------------
# test_startup_post.py
# Start-up post script on synthetic waves and run folders
# ----------------------------------------------------------------------

import numpy as np
import pytest

from nagphasecells.__main__ import main
from nagphasecells.waveforms import WaveformError
from nagphasecells.waveforms.startup import (DUTY_HIGH_PCT, DUTY_LOW_PCT, LAST_CYCLES, Setup, command, measure,
                                             read_startup_setup)

import run_folders
from run_folders import printed

NAMES  = ["time", "v(out)", "v(vdd)"]
VDD    = 1.8
PERIOD = 1e-9
SETUP  = Setup(period_s=PERIOD, ready_s=2e-9, warm_periods=6)
STEP_S = 2e-12
RAMP_S = 20e-12
CYCLES = 20


def wave_of(duties, supply=None, period=PERIOD, first_rise=2.2e-9):
    """out rising once a period from first_rise, with the given duty (a fraction) in each cycle."""
    time = np.arange(0, first_rise + (len(duties) + 1) * period, STEP_S)
    edges = []
    for index, duty in enumerate(duties):
        rise = first_rise + index * period
        edges += [(rise, True), (rise + duty * period, False)]
    edges.append((first_rise + len(duties) * period, True))
    out = run_folders.pulse_wave(time, edges, 0.0, VDD, RAMP_S)
    vdd = np.full_like(time, VDD) if supply is None else supply(time)
    return {"time": time, "v(out)": out * vdd / VDD, "v(vdd)": vdd}


def folder_with(tmp_path, wave, log=None):
    line = log or (f"startup_setup period_s={SETUP.period_s:g} ready_s={SETUP.ready_s:g} "
                   f"warm_periods={SETUP.warm_periods}")
    return run_folders.run_folder(tmp_path, wave, NAMES, "startup_wave.txt", line)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------
def test_settles_at_the_first_cycle_that_stays_in_the_window():
    duties = [0.62, 0.58, 0.56, 0.52, 0.50] + [0.50] * (CYCLES - 5)
    result = measure(wave_of(duties), SETUP, VDD)
    # the fourth cycle rises 0.2 ns + 3 periods after ready_s
    assert result.settled_periods == pytest.approx(3.2, abs=0.01)
    assert result.duty_pct == pytest.approx(50.0, abs=0.05)
    assert result.cycles == CYCLES


@pytest.mark.parametrize("duty, settled", [(DUTY_HIGH_PCT - 0.05, 0.2), (DUTY_HIGH_PCT + 0.05, 1.2),
                                           (DUTY_LOW_PCT + 0.05, 0.2), (DUTY_LOW_PCT - 0.05, 1.2)])
def test_first_cycle_just_inside_and_past_each_limit(duty, settled):
    duties = [duty / 100] + [0.5] * (CYCLES - 1)
    assert measure(wave_of(duties), SETUP, VDD).settled_periods == pytest.approx(settled, abs=0.01)


@pytest.mark.parametrize("tau", [4.0, 8.0])
def test_decay_time_constant_of_an_exponential_duty(tau):
    # 5 % off at the first cycle, decaying by exp(-k / tau): the 1 % and
    # 0.1 % bands are entered tau ln 5 and tau ln 50 cycles in
    duties = [0.5 + 0.05 * np.exp(-index / tau) for index in range(80)]
    result = measure(wave_of(duties), SETUP, VDD)
    assert result.wide_periods == pytest.approx(0.2 + np.ceil(tau * np.log(5)), abs=0.01)
    assert result.narrow_periods == pytest.approx(0.2 + np.ceil(tau * np.log(50)), abs=0.01)
    assert result.tau_periods == pytest.approx(tau, abs=0.5)


def test_decay_time_constant_reads_both_signs():
    duties = [0.5 - 0.05 * np.exp(-index / 6.0) for index in range(80)]
    assert measure(wave_of(duties), SETUP, VDD).tau_periods == pytest.approx(6.0, abs=0.5)


def test_no_decay_time_constant_when_the_duty_starts_in_the_band(tmp_path, capsys):
    duties = [0.505] + [0.5] * (CYCLES - 1)
    assert measure(wave_of(duties), SETUP, VDD).tau_periods is None
    folder = folder_with(tmp_path, wave_of(duties))
    assert command(run_folders.environ(folder, VDD)) == 0
    text = capsys.readouterr().out
    assert printed(text, "tau_periods") == [] and "no decay time constant" in text


def test_a_cycle_out_of_the_window_after_good_ones_moves_the_figure_on():
    duties = [0.5] * 5 + [0.57] + [0.5] * (CYCLES - 6)
    assert measure(wave_of(duties), SETUP, VDD).settled_periods == pytest.approx(6.2, abs=0.01)


def test_a_missing_cycle_counts_as_out_of_the_window():
    # out stays high through the sixth period: that cycle lasts two periods
    duties = [0.5] * 5 + [1.5] + [0.5] * (CYCLES - 6)
    assert measure(wave_of(duties), SETUP, VDD).settled_periods == pytest.approx(7.2, abs=0.01)


def test_crossings_follow_a_ramping_supply():
    ramp = lambda time: np.clip(time / 4e-9, 0.2, 1.0) * VDD  # noqa: E731
    duties = [0.5] * CYCLES
    assert measure(wave_of(duties, supply=ramp), SETUP, VDD).settled_periods == pytest.approx(0.2, abs=0.01)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------
def test_last_cycles_out_of_the_window_fail():
    duties = [0.5] * (CYCLES - 1) + [0.56]
    with pytest.raises(WaveformError, match="last 4 cycles"):
        measure(wave_of(duties), SETUP, VDD)


def test_out_that_never_toggles_fails():
    time = np.arange(0, 30e-9, STEP_S)
    wave = {"time": time, "v(out)": np.full_like(time, VDD), "v(vdd)": np.full_like(time, VDD)}
    with pytest.raises(WaveformError, match="fewer than"):
        measure(wave, SETUP, VDD)


def test_too_few_cycles_fail():
    with pytest.raises(WaveformError, match="fewer than"):
        measure(wave_of([0.5] * (LAST_CYCLES - 1)), SETUP, VDD)


def test_supply_that_ends_off_the_corner_fails():
    ramp = lambda time: np.full_like(time, VDD - 0.01)  # noqa: E731
    with pytest.raises(WaveformError, match="SIGNOFF_VDD"):
        measure(wave_of([0.5] * CYCLES, supply=ramp), SETUP, VDD)


@pytest.mark.parametrize("log", ["startup_setup period_s=1e-9 ready_s=2e-9",
                                 "startup_setup period_s=0 ready_s=2e-9 warm_periods=6",
                                 "startup_setup period_s=1e-9 ready_s=2e-9 warm_periods=six",
                                 "no setup line here"])
def test_missing_or_garbled_setup_fails(tmp_path, log):
    folder = folder_with(tmp_path, wave_of([0.5] * CYCLES), log=log)
    with pytest.raises(WaveformError):
        read_startup_setup(folder / "run.log")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def test_command_prints_the_figures(tmp_path, capsys):
    folder = folder_with(tmp_path, wave_of([0.6, 0.55] + [0.5] * (CYCLES - 2)))
    assert command(run_folders.environ(folder, VDD)) == 0
    text = capsys.readouterr().out
    assert printed(text, "settled_periods") == [pytest.approx(1.2, abs=0.01)]
    assert printed(text, "duty_pct") == [pytest.approx(50.0, abs=0.05)]


def test_command_fails_on_a_garbled_wave(tmp_path, capsys):
    folder = folder_with(tmp_path, wave_of([0.5] * CYCLES))
    path = folder / "startup_wave.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    assert command(run_folders.environ(folder, VDD)) == 1
    assert "post-startup:" in capsys.readouterr().err


def test_command_fails_without_a_wave(tmp_path, capsys):
    folder = run_folders.log_folder(tmp_path, "startup_setup period_s=1e-9 ready_s=2e-9 warm_periods=6")
    assert command(run_folders.environ(folder, VDD)) == 1
    assert "no wave file" in capsys.readouterr().err


def test_subcommand_reads_the_environment(tmp_path, monkeypatch, capsys):
    folder = folder_with(tmp_path, wave_of([0.5] * CYCLES))
    for name, value in run_folders.environ(folder, VDD).items():
        monkeypatch.setenv(name, value)
    assert main(["post-startup"]) == 0
    assert printed(capsys.readouterr().out, "settled_periods") == [pytest.approx(0.2, abs=0.01)]
