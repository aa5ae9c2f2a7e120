# ----------------------------------------------------------------------
# test_sizing_rules.py
# Noise and mismatch rules against written-out calculations
# ----------------------------------------------------------------------

import math

import pytest

from nagphasecells.sizing import SizingError
from nagphasecells.sizing.rules import (
    area_for_offset_um2,
    current_mismatch,
    ktc_noise_v_rms,
    mos_drain_noise_a2_per_hz,
    mos_input_noise_v2_per_hz,
    pelgrom_sigma_dvt_v,
    resistor_noise_v2_per_hz,
    shot_noise_a2_per_hz,
    thermal_energy_j,
)

TEMP_300K_C = 26.85


# ----------------------------------------------------------------------
# Written-out calculations
# ----------------------------------------------------------------------
@pytest.mark.parametrize("result, expected", [
    (thermal_energy_j(TEMP_300K_C),                    1.380649e-23 * 300),
    (thermal_energy_j(0),                              1.380649e-23 * 273.15),
    (resistor_noise_v2_per_hz(1000, TEMP_300K_C),      4 * 1.380649e-23 * 300 * 1000),
    (ktc_noise_v_rms(1e-12, TEMP_300K_C),              math.sqrt(1.380649e-23 * 300 / 1e-12)),
    (shot_noise_a2_per_hz(50e-6),                      2 * 1.602176634e-19 * 50e-6),
    (mos_input_noise_v2_per_hz(1e-3, TEMP_300K_C),     8 * 1.380649e-23 * 300 / (3 * 1e-3)),
    (mos_drain_noise_a2_per_hz(1e-3, TEMP_300K_C),     8 * 1.380649e-23 * 300 * 1e-3 / 3),
    (pelgrom_sigma_dvt_v(5e-3, 2.5),                   5e-3 / math.sqrt(2.5)),
    (current_mismatch(3e-3, 0.2),                      2 * 3e-3 / 0.2),
    (area_for_offset_um2(6e-3, 1e-3),                  (6e-3 / 1e-3) ** 2),
])
def test_rule_matches_written_out_value(result, expected):
    assert result == pytest.approx(expected, rel=1e-12)


def test_area_for_offset_inverts_pelgrom():
    area = area_for_offset_um2(4.5e-3, 0.7e-3)
    assert pelgrom_sigma_dvt_v(4.5e-3, area) == pytest.approx(0.7e-3, rel=1e-12)


# ----------------------------------------------------------------------
# Rejected inputs
# ----------------------------------------------------------------------
PLAIN_ARGUMENTS = [
    (resistor_noise_v2_per_hz,  (1e3, 27.0),   0, "resistance_ohm"),
    (ktc_noise_v_rms,           (1e-12, 27.0), 0, "capacitance_f"),
    (shot_noise_a2_per_hz,      (50e-6,),      0, "current_a"),
    (mos_input_noise_v2_per_hz, (1e-3, 27.0),  0, "gm_s"),
    (mos_drain_noise_a2_per_hz, (1e-3, 27.0),  0, "gm_s"),
    (pelgrom_sigma_dvt_v,       (5e-3, 1.0),   0, "c1_v_um"),
    (pelgrom_sigma_dvt_v,       (5e-3, 1.0),   1, "area_um2"),
    (current_mismatch,          (1e-3, 0.2),   0, "sigma_dvt_v"),
    (current_mismatch,          (1e-3, 0.2),   1, "overdrive_v"),
    (area_for_offset_um2,       (5e-3, 1e-3),  0, "c1_v_um"),
    (area_for_offset_um2,       (5e-3, 1e-3),  1, "sigma_dvt_v"),
]

TEMPERATURE_ARGUMENTS = [
    (thermal_energy_j,          (27.0,),       0),
    (resistor_noise_v2_per_hz,  (1e3, 27.0),   1),
    (ktc_noise_v_rms,           (1e-12, 27.0), 1),
    (mos_input_noise_v2_per_hz, (1e-3, 27.0),  1),
    (mos_drain_noise_a2_per_hz, (1e-3, 27.0),  1),
]


def _with(arguments, index, value):
    changed = list(arguments)
    changed[index] = value
    return changed


@pytest.mark.parametrize("bad", [0, 0.0, -1.0, math.nan, math.inf, -math.inf, True, False, None, "1e3"])
@pytest.mark.parametrize("function, arguments, index, name", PLAIN_ARGUMENTS)
def test_plain_argument_rejects(function, arguments, index, name, bad):
    assert function(*arguments) > 0
    with pytest.raises(SizingError, match=name):
        function(*_with(arguments, index, bad))


@pytest.mark.parametrize("bad", [-273.15, -300.0, math.nan, math.inf, True, None, "27 C"])
@pytest.mark.parametrize("function, arguments, index", TEMPERATURE_ARGUMENTS)
def test_temperature_rejects(function, arguments, index, bad):
    with pytest.raises(SizingError, match="temp_c"):
        function(*_with(arguments, index, bad))


@pytest.mark.parametrize("legal", [0, 0.0, -273.14, -40.0])
@pytest.mark.parametrize("function, arguments, index", TEMPERATURE_ARGUMENTS)
def test_temperature_accepts(function, arguments, index, legal):
    assert function(*_with(arguments, index, legal)) > 0


def test_out_of_range_result_fails():
    with pytest.raises(SizingError, match="out of floating-point range"):
        area_for_offset_um2(1.0, 1e-200)
    with pytest.raises(SizingError, match="out of floating-point range"):
        resistor_noise_v2_per_hz(1e-320, 27.0)
