# ----------------------------------------------------------------------
# test_crossings.py
# Wave reader, crossings, means and settling
# ----------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nagphasecells.waveforms import WaveformError
from nagphasecells.waveforms.crossings import (crossing_in, crossings, edge_delay, last_crossing, mean_between,
                                               next_crossing, read_setup, read_wrdata, settling, unsettled,
                                               value_at)

CASES    = Path(__file__).parent / "cases" / "converter_post"
COLUMNS  = ["time", "diff", "v(out)", "v(code)", "i(vsupply)", "v(xdut.stage_set)", "v(xdut.stage_reset)"]
INTEGERS = ("warm_periods", "hold_periods", "settle_periods")
NUMBERS  = ("period_s", "start_s", "slowest_tau_periods")

TAU_S   = 100e-12
SLOPE   = 1e9
LEVEL_V = 2.5
PEAK_S  = 5e-9


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------
# Wave reader
# ----------------------------------------------------------------------
def test_ngspice_table_comes_back_by_name():
    wave = read_wrdata(CASES / "wave_columns.txt", required=COLUMNS[:5], optional=COLUMNS[5:])
    assert sorted(wave) == sorted(COLUMNS)
    assert wave["time"][-1] == pytest.approx(1e-10)
    assert wave["v(code)"][-1] == 1.0
    assert wave["i(vsupply)"][0] == pytest.approx(-7.5e-5)
    assert wave["v(xdut.stage_reset)"][0] == pytest.approx(0.9)


def test_columns_are_matched_by_name_not_position(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "v(out)", "diff"], [[0, 1.0, 2.0], [1e-9, 3.0, 4.0]])
    wave = read_wrdata(path, required=["time", "diff", "V(OUT)"])
    assert wave["diff"].tolist() == [2.0, 4.0]
    assert wave["v(out)"].tolist() == [1.0, 3.0]


def test_absent_optional_column_is_left_out(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "diff"], [[0, 1.0], [1e-9, 2.0]])
    assert sorted(read_wrdata(path, required=["time", "diff"], optional=["v(xdut.stage_set)"])) == ["diff", "time"]


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "diff"], [[0, 1.0], [1e-9, 2.0]])
    with pytest.raises(WaveformError, match=r"no column v\(out\)"):
        read_wrdata(path, required=["time", "diff", "v(out)"])


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no wave file"):
        read_wrdata(tmp_path / "none.txt", required=["time"])


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_wave_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match="empty"):
        read_wrdata(path, required=["time"])


def test_header_without_rows_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time diff\n")
    with pytest.raises(WaveformError, match="0 rows"):
        read_wrdata(path, required=["time", "diff"])


def test_cut_row_fails():
    with pytest.raises(WaveformError, match="line 13 has 4 fields for 8 columns"):
        read_wrdata(CASES / "garbled_wave.txt", required=COLUMNS[:5])


@pytest.mark.parametrize("field, message", [("1.0e-0x", "'1.0e-0x' is not a number"), ("nan", "not finite")])
def test_garbled_number_fails(tmp_path, field, message):
    path = tmp_path / "wave.txt"
    path.write_text(f"time diff\n0 1\n1e-9 {field}\n")
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path, required=["time", "diff"])


def test_table_without_names_fails(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["0", "1"], [[1e-9, 2.0], [2e-9, 3.0]])
    with pytest.raises(WaveformError, match="wr_vecnames"):
        read_wrdata(path, required=["time"])


def test_table_with_a_scale_per_vector_fails(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "diff", "time", "v(out)"], [[0, 1, 0, 2], [1e-9, 1, 1e-9, 2]])
    with pytest.raises(WaveformError, match="wr_singlescale"):
        read_wrdata(path, required=["time", "diff"])


def test_time_running_backwards_fails(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "diff"], [[0, 1], [2e-9, 1], [1e-9, 1]])
    with pytest.raises(WaveformError, match="time runs backwards after line 3"):
        read_wrdata(path, required=["time", "diff"])


def test_time_that_does_not_advance_fails(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "diff"], [[1e-9, 0.0], [1e-9, 1.0], [1e-9, 2.0]])
    with pytest.raises(WaveformError, match="time does not advance"):
        read_wrdata(path, required=["time", "diff"])


def test_one_row_fails(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "diff"], [[0.0, 1.0]])
    with pytest.raises(WaveformError, match="holds 1 rows of numbers, too few"):
        read_wrdata(path, required=["time", "diff"])


# ----------------------------------------------------------------------
# Setup line
# ----------------------------------------------------------------------
def test_setup_line_from_an_ngspice_log():
    values = read_setup(CASES / "run_log.txt", "converter_setup", INTEGERS, NUMBERS)
    assert values == {"period_s": 2.5e-9, "start_s": 1e-9, "warm_periods": 16, "hold_periods": 24,
                      "settle_periods": 4, "slowest_tau_periods": 25.0}


def test_garbled_setup_line_fails():
    with pytest.raises(WaveformError, match="period_s = '2.5e-O9' is not a number"):
        read_setup(CASES / "garbled_run_log.txt", "converter_setup", INTEGERS, NUMBERS)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(WaveformError, match="no run log"):
        read_setup(tmp_path / "run.log", "converter_setup", INTEGERS, NUMBERS)


LINE = "converter_setup period_s=2.5e-09 start_s=1e-09 warm_periods=16 hold_periods=24 settle_periods=4"


@pytest.mark.parametrize("text, message", [
    ("ngspice output\n", "0 'converter_setup' lines"),
    (f"{LINE}\n{LINE}\n", "2 'converter_setup' lines"),
    (LINE.replace(" settle_periods=4", ""), "has no settle_periods"),
    (LINE + " gain=3", "unknown key gain"),
    (LINE + " period_s=1e-9", "field 'period_s=1e-9' not understood"),
    (LINE.replace("hold_periods=24", "hold_periods=24.5"), "not a whole count"),
    (LINE.replace("hold_periods=24", "hold_periods=-24"), "not a whole count"),
    (LINE.replace("start_s=1e-09", "start_s"), "field 'start_s' not understood"),
])
def test_bad_setup_line_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_setup(path, "converter_setup", INTEGERS, NUMBERS)


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
def test_crossings_each_way_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 4.0])
    assert crossings(time, values, 1.0).tolist() == [0.5, 3.25]
    assert crossings(time, values, 1.0, rising=False).tolist() == [2.5]


def test_sample_on_the_level_counts_once():
    time = np.arange(5.0)
    values = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert crossings(time, values, 1.0).tolist() == [1.0]
    assert crossings(time, values, 1.0, rising=False).tolist() == [3.0]


def test_crossing_in_a_window_must_be_one():
    instants = np.array([1.0, 2.0, 2.5])
    assert crossing_in(instants, 0.5, 1.5, "test") == 1.0
    assert crossing_in(instants, 1.0, 1.5, "test") == 1.0
    with pytest.raises(WaveformError, match="0 test crossings"):
        crossing_in(instants, 1.1, 2.0, "test")
    with pytest.raises(WaveformError, match="2 test crossings"):
        crossing_in(instants, 1.5, 3.0, "test")


def test_next_and_last_crossing():
    instants = np.array([1.0, 2.0])
    assert next_crossing(instants, 1.0) == 1.0
    assert next_crossing(instants, 1.0, strict=True) == 2.0
    assert next_crossing(instants, 2.5) is None
    assert last_crossing(instants, 2.0) == 2.0
    assert last_crossing(instants, 0.5) is None


def test_edge_delay_within_one_stimulus_period():
    edge = edge_delay(np.array([1.0, 2.0, 3.0]), np.array([0.4, 2.3, 3.3]), 1.5, 2.5)
    assert (edge.stimulus_s, edge.output_s, edge.next_stimulus_s) == (2.0, 2.3, 3.0)
    assert edge.delay_s == pytest.approx(0.3)


def test_steady_lag_of_more_than_a_period_reads_less_a_period():
    # Every output edge 1.2 periods after its stimulus edge pairs with the next stimulus edge
    stimulus = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    edge = edge_delay(stimulus, stimulus + 1.2, 2.5, 3.5)
    assert (edge.stimulus_s, edge.output_s) == (3.0, pytest.approx(3.2))
    assert edge.delay_s == pytest.approx(0.2)


def test_output_edge_past_the_next_stimulus_edge_fails():
    with pytest.raises(WaveformError, match="no edge between the stimulus edges"):
        edge_delay(np.array([1.0, 2.0, 3.0]), np.array([0.4, 3.3]), 1.5, 2.5)


def test_output_edge_on_the_next_stimulus_edge_fails():
    with pytest.raises(WaveformError, match="no edge between the stimulus edges"):
        edge_delay(np.array([1.0, 2.0, 3.0]), np.array([0.4, 3.0]), 1.5, 2.5)


def test_missing_output_edge_fails():
    with pytest.raises(WaveformError, match="no edge after the stimulus edge"):
        edge_delay(np.array([1.0, 2.0, 3.0]), np.array([0.4]), 1.5, 2.5)


def test_missing_following_stimulus_edge_fails():
    with pytest.raises(WaveformError, match="cannot be bounded"):
        edge_delay(np.array([1.0, 2.0]), np.array([2.3]), 1.5, 2.5)


# ----------------------------------------------------------------------
# Values and means
# ----------------------------------------------------------------------
def test_mean_of_a_ramp_with_interpolated_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 2.0, 6.0])
    # Area from 0.5 to 2.5 is 0.375 + 1.5 + 1.5, over 2.0
    assert mean_between(time, values, 0.5, 2.5) == pytest.approx(1.6875)
    assert mean_between(time, values, 1.0, 2.0) == pytest.approx(1.5)


def test_mean_outside_the_wave_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveformError, match="outside the wave"):
        mean_between(time, time, 0.5, 1.5)
    with pytest.raises(WaveformError, match="empty span"):
        mean_between(time, time, 0.5, 0.5)
    with pytest.raises(WaveformError, match="outside the wave"):
        value_at(time, time, -0.1)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------
SLOWEST = 0.9


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step_ps, settled", [(0.49, True), (0.51, False)])
def test_plain_step_just_under_and_over_the_limit(sign, step_ps, settled):
    # A fast decay (ratio 0.01) leaves almost nothing to come, so the step decides
    last_step = sign * step_ps * 1e-12
    result = settling(100e-12, 100e-12 + last_step / 0.01, 100e-12 + last_step / 0.01 + last_step, SLOWEST)
    assert result.ratio == pytest.approx(0.01)
    assert result.step_s == pytest.approx(last_step)
    assert result.settled is settled


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step_ps, settled", [(0.12, True), (0.13, False)])
def test_extrapolated_residual_just_under_and_over_the_limit(sign, step_ps, settled):
    # Ratio 0.8 leaves four more steps of the last one's size still to come
    last_step = sign * step_ps * 1e-12
    result = settling(100e-12, 100e-12 + last_step / 0.8, 100e-12 + last_step / 0.8 + last_step, SLOWEST)
    assert result.ratio == pytest.approx(0.8)
    assert result.residual_s == pytest.approx(4 * step_ps * 1e-12)
    assert result.settled is settled


# Ratios 3 (a drift that grows), -0.5 (a sign change), 0.999 (slower than the
# circuit can settle) and none: each takes the slowest ratio, 9 steps to come
@pytest.mark.parametrize("earlier_step_ps", [0.01, -0.1, 0.05005, 0.0])
@pytest.mark.parametrize("step_ps, settled", [(0.055, True), (0.0560, False)])
def test_steps_that_do_not_shrink_take_the_slowest_ratio(earlier_step_ps, step_ps, settled):
    if earlier_step_ps == 0.05005:
        earlier_step_ps = step_ps / 0.999
    result = settling(100e-12, 100e-12 + earlier_step_ps * 1e-12,
                      100e-12 + (earlier_step_ps + step_ps) * 1e-12, SLOWEST)
    assert result.residual_s == pytest.approx(9 * step_ps * 1e-12)
    assert result.settled is settled


def test_a_large_drift_with_a_tiny_last_step_is_bounded():
    # Two tiny equal steps read as a ratio of one, which would sum to any size
    result = settling(100e-12, 100.004e-12, 100.008e-12, SLOWEST)
    assert result.ratio == pytest.approx(1.0)
    assert result.residual_s == pytest.approx(9 * 0.004e-12)
    assert result.settled


@pytest.mark.parametrize("slowest", [0.0, 1.0, -0.5, 1.5])
def test_slowest_ratio_outside_zero_to_one_fails(slowest):
    with pytest.raises(WaveformError, match="slowest ratio"):
        settling(100e-12, 100e-12, 100e-12, slowest)


# Nine values of a spacing of four; the sampled ones (0, 4, 8) stay at 100 ps
@pytest.mark.parametrize("position", [5, 7])
@pytest.mark.parametrize("offset_ps, settled", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_span_between_the_sampled_values(position, offset_ps, settled):
    values = [100e-12] * 9
    values[position] += offset_ps * 1e-12
    message = unsettled("delay", values, 4, SLOWEST)
    if settled:
        assert message is None
        return
    assert message.startswith(f"the delay has not settled: it spans {abs(offset_ps):.3f} ps over the last 5 periods")


def test_span_counts_only_the_last_spacing():
    values = [100e-12] * 9
    values[3] += 5e-12
    assert unsettled("duty", values, 4, SLOWEST) is None


def test_drift_fails_on_its_residual_with_a_small_span():
    # Steps of 0.13 ps over each spacing take the slowest ratio 0.9, which leaves 1.17 ps
    values = [100e-12 + 0.13e-12 * index / 4 for index in range(9)]
    message = unsettled("delay", values, 4, SLOWEST)
    assert "spans 0.130 ps" in message
    assert "extrapolated residual 1.170 ps" in message


@pytest.mark.parametrize("count, spacing", [(8, 4), (3, 0)])
def test_too_few_values_for_two_spacings_fail(count, spacing):
    with pytest.raises(WaveformError, match="too few for two spacings"):
        unsettled("delay", [100e-12] * count, spacing, SLOWEST)


# ----------------------------------------------------------------------
# Delay of an RC low-pass on a ramp
# ----------------------------------------------------------------------
def rc_triangle(time):
    """Exact response of the RC low-pass to two periods of a triangle wave, from rest."""
    def ramp_response(since):
        since = np.maximum(since, 0.0)
        return SLOPE * (since - TAU_S * (1 - np.exp(-since / TAU_S)))
    corners = [(0.0, 1), (PEAK_S, -2), (2 * PEAK_S, 2), (3 * PEAK_S, -2)]
    stimulus = sum(weight * SLOPE * np.maximum(time - corner, 0.0) for corner, weight in corners)
    response = sum(weight * ramp_response(time - corner) for corner, weight in corners)
    return stimulus, response


def check_rc_delays(time, stimulus, response):
    # Rising edge at 2.5 ns, falling edge at 7.5 ns, both 25 tau after the last corner
    rising = edge_delay(crossings(time, stimulus, LEVEL_V), crossings(time, response, LEVEL_V), 0, PEAK_S * 2)
    falling = edge_delay(crossings(time, stimulus, LEVEL_V, rising=False),
                         crossings(time, response, LEVEL_V, rising=False), 0, PEAK_S * 2)
    assert rising.stimulus_s == pytest.approx(2.5e-9, abs=0.5e-12)
    assert falling.stimulus_s == pytest.approx(7.5e-9, abs=0.5e-12)
    assert rising.delay_s == pytest.approx(TAU_S, abs=0.5e-12)
    assert falling.delay_s == pytest.approx(TAU_S, abs=0.5e-12)


def test_rc_delay_on_a_ramp_is_tau_numpy():
    time = np.arange(0, 4 * PEAK_S, 5e-12)
    stimulus, response = rc_triangle(time)
    check_rc_delays(time, stimulus, response)


def test_rc_delay_on_a_ramp_is_tau_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = tmp_path / "rc.sp"
    deck.write_text("""rc low-pass on a ramp
vin in 0 pwl(0 0 5n 5 10n 0 15n 5 20n 0)
r1 in out 1k
c1 out 0 100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 20n 0 1p
wrdata rc_wave.txt v(in) v(out)
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    wave = read_wrdata(tmp_path / "rc_wave.txt", required=["time", "v(in)", "v(out)"])
    check_rc_delays(wave["time"], wave["v(in)"], wave["v(out)"])
