# ----------------------------------------------------------------------
# test_worked_values.py
# Worked values of the lecture notes and their limits
# ----------------------------------------------------------------------

import math

import pytest

from nagphasecells.sizing import SizingError
from nagphasecells.sizing.rules import pelgrom_sigma_dvt_v
from nagphasecells.sizing.worked import NOT_REPRODUCED, WORKED_VALUES, check_all, compare

NAMES = [value.name for value in WORKED_VALUES]


def test_printed_figures_and_names():
    printed = {value.name: value.printed for value in WORKED_VALUES}
    assert printed == pytest.approx({
        "resistor_1kohm": 4.09,
        "ktc_1pf":        65.0,
        "ktc_100pf":      6.5,
        "shot_50ua":      4.0,
        "area_4x_offset": 0.5,
    }, rel=1e-12)
    for value in WORKED_VALUES:
        assert value.section.startswith("Mixed Signal Electronic Circuits, Lecture 02, section ")
        assert value.reason


# ----------------------------------------------------------------------
# Within and past each tolerance
# ----------------------------------------------------------------------
@pytest.mark.parametrize("value", WORKED_VALUES, ids=NAMES)
def test_worked_value_within_tolerance(value):
    difference = compare(value.computed, value.printed, value.tolerance)
    assert abs(difference) <= value.tolerance


@pytest.mark.parametrize("sign", [+1, -1], ids=["just_inside_high", "just_inside_low"])
@pytest.mark.parametrize("value", WORKED_VALUES, ids=NAMES)
def test_just_inside_tolerance_passes(value, sign):
    printed = value.computed / (1 + sign * 0.99 * value.tolerance)
    assert compare(value.computed, printed, value.tolerance) == pytest.approx(sign * 0.99 * value.tolerance)


@pytest.mark.parametrize("sign", [-1, +1], ids=["printed_too_high", "printed_too_low"])
@pytest.mark.parametrize("value", WORKED_VALUES, ids=NAMES)
def test_just_past_tolerance_fails(value, sign):
    printed = value.computed / (1 + sign * 1.01 * value.tolerance)
    with pytest.raises(SizingError, match="beyond the tolerance"):
        compare(value.computed, printed, value.tolerance)


def test_check_all_covers_every_value():
    rows = check_all()
    assert [row[0] for row in rows] == NAMES
    for (name, computed, printed, difference), value in zip(rows, WORKED_VALUES):
        assert (computed, printed) == (value.computed, value.printed)
        assert difference == pytest.approx(computed / printed - 1, rel=1e-12, abs=1e-15)


# ----------------------------------------------------------------------
# Missing and garbled figures
# ----------------------------------------------------------------------
@pytest.mark.parametrize("printed", [None, "4.09 nV", "", 0.0, -4.09, math.nan, math.inf, True])
def test_compare_rejects_bad_printed(printed):
    with pytest.raises(SizingError, match="printed"):
        compare(4.07, printed, 0.005)


@pytest.mark.parametrize("tolerance", [None, "1 %", 0.0, -0.01, math.nan])
def test_compare_rejects_bad_tolerance(tolerance):
    with pytest.raises(SizingError, match="tolerance"):
        compare(4.07, 4.09, tolerance)


@pytest.mark.parametrize("computed", [None, "4.07", 0.0, math.inf])
def test_compare_rejects_bad_computed(computed):
    with pytest.raises(SizingError, match="computed"):
        compare(computed, 4.09, 0.005)


# ----------------------------------------------------------------------
# Pelgrom area ratios
# ----------------------------------------------------------------------
@pytest.mark.parametrize("c1_v_um, area_um2", [(6e-3, 1.0), (4.5e-3, 0.18), (10e-3, 37.5)])
def test_area_ratios(c1_v_um, area_um2):
    quadrupled = pelgrom_sigma_dvt_v(c1_v_um, 4 * area_um2) / pelgrom_sigma_dvt_v(c1_v_um, area_um2)
    doubled = pelgrom_sigma_dvt_v(c1_v_um, 2 * area_um2) / pelgrom_sigma_dvt_v(c1_v_um, area_um2)
    assert quadrupled == 0.5
    assert doubled == pytest.approx(1 / math.sqrt(2), rel=1e-12)


# ----------------------------------------------------------------------
# Figure the rules do not give
# ----------------------------------------------------------------------
def test_mos_figure_stays_reported():
    (entry,) = NOT_REPRODUCED
    assert entry.name not in NAMES
    assert entry.tolerance is None
    assert entry.printed == 2.7
    assert entry.computed == pytest.approx(math.sqrt(8 * 1.380649e-23 * 300 / (3 * 1e-3)) / 1e-9, rel=1e-12)
    with pytest.raises(SizingError, match="beyond the tolerance"):
        compare(entry.computed, entry.printed, 0.1)
    with pytest.raises(SizingError, match="tolerance"):
        compare(entry.computed, entry.printed, entry.tolerance)
