# ----------------------------------------------------------------------
# rules.py
# Noise and mismatch rules of the lecture notes
# ----------------------------------------------------------------------

import math
from numbers import Real

from . import SizingError

BOLTZMANN_J_PER_K   = 1.380649e-23
ELEMENTARY_CHARGE_C = 1.602176634e-19
ZERO_CELSIUS_K      = 273.15


# ----------------------------------------------------------------------
# Input and result checks
# ----------------------------------------------------------------------
def _require_finite(name, value):
    if isinstance(value, Real) and not isinstance(value, bool):
        try:
            number = float(value)
        except OverflowError:
            number = math.inf
        if math.isfinite(number):
            return number
    raise SizingError(f"{name} must be a finite real number, got {value!r}")


def require_positive(name, value):
    number = _require_finite(name, value)
    if number <= 0:
        raise SizingError(f"{name} must be positive, got {value!r}")
    return number


def _kelvin(temp_c):
    kelvin = _require_finite("temp_c", temp_c) + ZERO_CELSIUS_K
    if kelvin <= 0:
        raise SizingError(f"temp_c must lie above absolute zero (-273.15 C), got {temp_c!r}")
    return kelvin


def _result(quantity, value):
    # Extreme inputs can overflow to inf or underflow to zero; refuse them
    # rather than hand back a number that no rule produced.
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{quantity} is out of floating-point range ({value!r}) for these inputs")
    return value


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------
def thermal_energy_j(temp_c):
    return _result("kT", BOLTZMANN_J_PER_K * _kelvin(temp_c))


def resistor_noise_v2_per_hz(resistance_ohm, temp_c):
    resistance = require_positive("resistance_ohm", resistance_ohm)
    return _result("4kTR", 4.0 * thermal_energy_j(temp_c) * resistance)


def ktc_noise_v_rms(capacitance_f, temp_c):
    capacitance = require_positive("capacitance_f", capacitance_f)
    return _result("sqrt(kT/C)", math.sqrt(thermal_energy_j(temp_c) / capacitance))


def shot_noise_a2_per_hz(current_a):
    current = require_positive("current_a", current_a)
    return _result("2qI", 2.0 * ELEMENTARY_CHARGE_C * current)


def mos_input_noise_v2_per_hz(gm_s, temp_c):
    gm = require_positive("gm_s", gm_s)
    return _result("8kT/(3 gm)", 8.0 * thermal_energy_j(temp_c) / (3.0 * gm))


def mos_drain_noise_a2_per_hz(gm_s, temp_c):
    gm = require_positive("gm_s", gm_s)
    return _result("8kT gm/3", 8.0 * thermal_energy_j(temp_c) * gm / 3.0)


# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------
def pelgrom_sigma_dvt_v(c1_v_um, area_um2):
    c1 = require_positive("c1_v_um", c1_v_um)
    area = require_positive("area_um2", area_um2)
    return _result("C1/sqrt(WL)", c1 / math.sqrt(area))


def current_mismatch(sigma_dvt_v, overdrive_v):
    sigma = require_positive("sigma_dvt_v", sigma_dvt_v)
    overdrive = require_positive("overdrive_v", overdrive_v)
    return _result("2 sigma(dVT)/(VGS - VT)", 2.0 * sigma / overdrive)


def area_for_offset_um2(c1_v_um, sigma_dvt_v):
    c1 = require_positive("c1_v_um", c1_v_um)
    sigma = require_positive("sigma_dvt_v", sigma_dvt_v)
    ratio = c1 / sigma
    return _result("(C1/sigma(dVT))^2", ratio * ratio)
