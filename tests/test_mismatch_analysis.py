# ----------------------------------------------------------------------
# test_mismatch_analysis.py
# Threshold, current spread and C1 fit on drawn curves
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from nagphasecells.sizing import SizingError, mismatch
from nagphasecells.sizing.mismatch import PairSweep, SizeResult

THERMAL_V = 0.02585
SLOPE_FACTOR = 1.3
FACTOR_A_PER_V2 = 300e-6


def ekv_current(gate_v, threshold_v, squares):
    """Smooth weak-to-strong inversion curve; a threshold shift moves it sideways."""
    scale = 2 * SLOPE_FACTOR * FACTOR_A_PER_V2 * squares * THERMAL_V ** 2
    return scale * np.log1p(np.exp((gate_v - threshold_v) / (2 * SLOPE_FACTOR * THERMAL_V))) ** 2


def sweep_of(shifts_v, squares=1.0, step_v=0.001):
    gate = np.arange(0.0, 1.2 + step_v / 2, step_v)
    current = np.array([[ekv_current(gate, 0.45 + a, squares), ekv_current(gate, 0.45 + b, squares)]
                        for a, b in shifts_v])
    return PairSweep(width_um=squares, length_um=1.0, gate_v=gate, current_a=current)


def test_threshold_shift_is_recovered():
    shifts = [(0.002, -0.002), (-0.001, 0.001), (0.0005, 0.0)]
    result = mismatch.size_statistics(sweep_of(shifts), unit_density_a=5e-6)
    expected = np.std([a - b for a, b in shifts], ddof=1)
    assert result.sigma_dvt_v == pytest.approx(expected, rel=1e-3)


def test_current_spread_follows_gm_over_id():
    shifts = [(0.001, -0.001), (-0.001, 0.001)]
    result = mismatch.size_statistics(sweep_of(shifts), unit_density_a=5e-6)
    expected = result.gm_over_id * np.std([a - b for a, b in shifts], ddof=1)
    assert result.sigma_current == pytest.approx(expected, rel=0.01)


def test_extrapolated_threshold_of_a_square_law_is_exact():
    gate = np.linspace(0.0, 1.2, 241)
    current = FACTOR_A_PER_V2 / 2 * np.clip(gate - 0.45, 0.0, None) ** 2
    assert mismatch.extrapolated_threshold(gate, current) == pytest.approx(0.45, abs=1e-9)


def test_current_outside_the_sweep_fails():
    sweep = sweep_of([(0.0, 0.0), (0.0, 0.001)])
    with pytest.raises(SizingError, match="outside the swept range"):
        mismatch.gate_at_current(sweep.gate_v, sweep.current_a[0, 0], 1.0)
    with pytest.raises(SizingError, match="outside the swept range"):
        mismatch.gate_at_current(sweep.gate_v, sweep.current_a[0, 0], 1e-30)


def test_one_pair_is_too_few():
    with pytest.raises(SizingError, match="at least two pairs"):
        mismatch.size_statistics(sweep_of([(0.0, 0.001)]), unit_density_a=5e-6)


def test_sweep_that_does_not_rise_fails():
    vectors = {"v(v-sweep)": np.array([0.0, 0.1, 0.1])}
    with pytest.raises(SizingError, match="must rise"):
        mismatch.pair_sweep(vectors, 1.0, 1.0, 1)


def test_missing_device_vector_fails():
    vectors = {"v(v-sweep)": np.array([0.0, 0.1, 0.2]), mismatch.pair_vector(0, "a"): np.ones(3)}
    with pytest.raises(SizingError, match="vsense_b"):
        mismatch.pair_sweep(vectors, 1.0, 1.0, 1)


def size(area_um2, sigma_v):
    side = math.sqrt(area_um2)
    return SizeResult(side, side, 300, sigma_v, 0.4, 0.45, 1e-5, 0.7, 0.25, 8.0, 0.01)


def test_c1_fit_of_exact_pelgrom_sizes():
    sizes = [size(area, 0.005 / math.sqrt(area)) for area in (1, 4, 16, 64)]
    assert mismatch.fit_c1(sizes) == pytest.approx(0.005, rel=1e-12)


def test_c1_fit_against_written_out_least_squares():
    # x/sigma = 1/0.006 and 0.5/0.0025; C1 = sum(x/sigma) / sum((x/sigma)^2)
    fitted = mismatch.fit_c1([size(1, 0.006), size(4, 0.0025)])
    assert fitted == pytest.approx((1 / 0.006 + 200) / ((1 / 0.006) ** 2 + 200 ** 2), rel=1e-12)
    assert fitted == pytest.approx(5.410e-3, rel=1e-3)


def test_c1_fit_needs_two_sizes_with_spread():
    with pytest.raises(SizingError, match="at least two sizes"):
        mismatch.fit_c1([size(1, 0.005)])
    with pytest.raises(SizingError, match="no positive sigma"):
        mismatch.fit_c1([size(1, 0.005), size(4, 0.0)])
