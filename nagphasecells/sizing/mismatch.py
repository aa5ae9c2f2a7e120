# ----------------------------------------------------------------------
# mismatch.py
# Pair statistics and the C1 fit of the Monte Carlo study
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from . import SizingError

# Threshold criterion per square of W/L, a common constant-current definition
THRESHOLD_CURRENT_PER_SQUARE_A = 100e-9


@dataclass(frozen=True)
class PairSweep:
    width_um: float
    length_um: float
    gate_v: np.ndarray          # gate drive magnitude, rising
    current_a: np.ndarray       # [pair, device, point], magnitude


@dataclass(frozen=True)
class SizeResult:
    width_um: float
    length_um: float
    pairs: int
    sigma_dvt_v: float
    threshold_v: float
    extrapolated_threshold_v: float
    bias_current_a: float
    gate_bias_v: float
    overdrive_v: float
    gm_over_id: float
    sigma_current: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def c1_v_um(self):
        return self.sigma_dvt_v * math.sqrt(self.area_um2)


# ----------------------------------------------------------------------
# Sweep reading
# ----------------------------------------------------------------------
def pair_vector(pair_index, side):
    """Sense-source current name of one device in the study decks."""
    hundreds, rest = divmod(pair_index, 100)
    tens, ones = divmod(rest, 10)
    return f"i(v.xpairs.xc{hundreds}.xb{tens}.xp{ones}.vsense_{side})"


def pair_sweep(vectors, width_um, length_um, pairs):
    if "v(v-sweep)" not in vectors:
        raise SizingError("raw file has no sweep vector v(v-sweep)")
    gate = np.abs(vectors["v(v-sweep)"])
    if gate.size < 3 or not np.all(np.diff(gate) > 0):
        raise SizingError("gate sweep must rise in magnitude over at least three points")

    current = np.empty((pairs, 2, gate.size))
    for pair_index in range(pairs):
        for side_index, side in enumerate("ab"):
            name = pair_vector(pair_index, side)
            if name not in vectors:
                raise SizingError(f"raw file has no vector {name}")
            current[pair_index, side_index] = np.abs(vectors[name])
    return PairSweep(width_um, length_um, gate, current)


# ----------------------------------------------------------------------
# Threshold and bias point
# ----------------------------------------------------------------------
def gate_at_current(gate_v, current_a, target_a):
    """Gate drive at which a rising current curve reaches target_a, log-interpolated."""
    above = np.nonzero(current_a >= target_a)[0]
    if above.size == 0 or above[0] == 0:
        raise SizingError(f"current {target_a:.3e} A lies outside the swept range")
    index = above[0]
    low, high = current_a[index - 1], current_a[index]
    if low <= 0:
        raise SizingError("current curve is not positive below the criterion")
    fraction = (math.log(target_a) - math.log(low)) / (math.log(high) - math.log(low))
    return float(gate_v[index - 1] + fraction * (gate_v[index] - gate_v[index - 1]))


def extrapolated_threshold(gate_v, current_a):
    """Threshold from the square law: sqrt(I) extrapolated to zero at its steepest point."""
    root = np.sqrt(current_a)
    slope = np.gradient(root, gate_v)
    index = int(np.argmax(slope[1:-1])) + 1
    if slope[index] <= 0:
        raise SizingError("current curve never rises")
    return float(gate_v[index] - root[index] / slope[index])


def size_statistics(sweep, unit_density_a):
    """Threshold spread, overdrive and current spread of one size.

    unit_density_a is the bias current per square of W/L, so that every
    size runs at the unit's current density.
    """
    pairs = sweep.current_a.shape[0]
    if pairs < 2:
        raise SizingError("a size needs at least two pairs")
    squares = sweep.width_um / sweep.length_um

    criterion = THRESHOLD_CURRENT_PER_SQUARE_A * squares
    thresholds = np.array([[gate_at_current(sweep.gate_v, curve, criterion) for curve in pair]
                           for pair in sweep.current_a])
    delta = thresholds[:, 0] - thresholds[:, 1]

    mean_curve = sweep.current_a.mean(axis=(0, 1))
    bias = unit_density_a * squares
    gate_bias = gate_at_current(sweep.gate_v, mean_curve, bias)
    extrapolated = extrapolated_threshold(sweep.gate_v, mean_curve)
    log_slope = np.gradient(np.log(mean_curve), sweep.gate_v)

    at_bias = np.array([[np.interp(gate_bias, sweep.gate_v, curve) for curve in pair]
                        for pair in sweep.current_a])
    spread = (at_bias[:, 0] - at_bias[:, 1]) / at_bias.mean(axis=1)

    return SizeResult(width_um=sweep.width_um, length_um=sweep.length_um, pairs=pairs,
                      sigma_dvt_v=float(np.std(delta, ddof=1)),
                      threshold_v=float(thresholds.mean()),
                      extrapolated_threshold_v=extrapolated,
                      bias_current_a=bias, gate_bias_v=gate_bias,
                      overdrive_v=gate_bias - extrapolated,
                      gm_over_id=float(np.interp(gate_bias, sweep.gate_v, log_slope)),
                      sigma_current=float(np.std(spread, ddof=1)))


# ----------------------------------------------------------------------
# Pelgrom fit
# ----------------------------------------------------------------------
def fit_c1(results):
    """C1 in V um from sigma(dVT) = C1 / sqrt(WL), least squares in relative error."""
    if len(results) < 2:
        raise SizingError("the C1 fit needs at least two sizes")
    weights = []
    for result in results:
        if not (result.sigma_dvt_v > 0 and math.isfinite(result.sigma_dvt_v)):
            raise SizingError(f"size {result.width_um} x {result.length_um} um has no positive sigma(dVT)")
        weights.append((1 / math.sqrt(result.area_um2), result.sigma_dvt_v))
    numerator = sum(x / sigma for x, sigma in weights)
    denominator = sum((x / sigma) ** 2 for x, sigma in weights)
    return numerator / denominator
