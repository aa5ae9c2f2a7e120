# ----------------------------------------------------------------------
# test_sizing_design.py
# Unit, pair and headroom sizing from the committed studies
# ----------------------------------------------------------------------

import math

import pytest

from nagphasecells.sizes import load_sizes
from nagphasecells.sizing import SizingError, design, rules
from nagphasecells.sizing.design import Corner, HeadroomRow
from nagphasecells.sizing.results import load_results

KITS = ("sky130", "sg13g2")
CURRENT_A = 10e-6


def target(kit):
    return load_sizes(kit)["weight_dac"]["unit_deviation_target_pct"] / 100


# ----------------------------------------------------------------------
# The size tables follow the sizing code
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
def test_weight_dac_units_come_from_the_sizing_code(kit):
    unit = design.size_unit(kit)
    table = load_sizes(kit)["weight_dac"]
    assert table["length_um"] == pytest.approx(unit.length_um)
    for widths in table["unit_width_um"].values():
        assert widths == pytest.approx([unit.width_um] * len(widths))


@pytest.mark.parametrize("kit", KITS)
def test_unit_meets_the_target_at_every_cold_corner_and_not_one_step_shorter(kit):
    unit = design.size_unit(kit)
    corners = design.corners_of(kit)
    for corner in corners.values():
        if corner.temp_c == design.COLD_C:
            assert design.unit_deviation(corner, unit.width_um, unit.length_um, CURRENT_A) <= target(kit)
    shorter = unit.length_um - design.SNAP_UM
    limiting = corners[unit.matching_corner]
    assert design.unit_deviation(limiting, unit.width_um * shorter / unit.length_um, shorter,
                                 CURRENT_A) > target(kit)


@pytest.mark.parametrize("kit", KITS)
def test_unit_fits_the_room_at_every_corner_and_not_one_step_narrower(kit):
    unit = design.size_unit(kit)
    rows = design.headroom(kit, (unit.width_um, unit.length_um))
    assert len(rows) == 6
    assert all(row.margin_v >= 0 for row in rows)
    narrower = design.headroom(kit, (unit.width_um - design.SNAP_UM, unit.length_um))
    assert design.worst(narrower, key=lambda row: row.margin_v).margin_v < 0
    assert design.worst(narrower, key=lambda row: row.margin_v).corner == unit.headroom_corner


def test_missing_study_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        design.size_unit("sky130", folder=tmp_path)


# ----------------------------------------------------------------------
# Picks of the longest, widest and worst
# ----------------------------------------------------------------------
def corner(name, c1_v_um, factor):
    return Corner(name, "tt", -40.0, c1_v_um, factor)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_length_is_picked_in_either_order(order):
    corners = [corner("low", 4e-3, 400e-6), corner("high", 5e-3, 400e-6)][::order]
    name, length = design.required_length(corners, CURRENT_A, 0.007)
    assert name == "high"
    # written out: 5 mV um x sqrt(400 uA/V2 / 10 uA) / 0.007
    assert length == pytest.approx(5e-3 * math.sqrt(40) / 0.007)


def room(name, unit_room_v):
    return HeadroomRow(name, 1.62, 0.32, 1.46, 0.95, unit_room_v + 0.05, 0.05, unit_room_v, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_aspect_is_picked_in_either_order(order):
    corners = {"roomy": corner("roomy", 5e-3, 300e-6), "tight": corner("tight", 5e-3, 300e-6)}
    rooms = dict([("roomy", 0.40), ("tight", 0.30)][::order])
    name, squares = design.required_squares(rooms, corners, CURRENT_A, 0.05)
    assert name == "tight"
    assert squares == pytest.approx(2 * CURRENT_A / (300e-6 * 0.25 ** 2))


def test_no_room_for_a_unit_fails():
    corners = {"shut": corner("shut", 5e-3, 300e-6)}
    with pytest.raises(SizingError, match="no room for a unit"):
        design.required_squares({"shut": 0.05}, corners, CURRENT_A, 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margin_is_picked_in_either_order(order):
    rows = [room("a", 0.30), room("b", 0.20)][::order]
    assert design.worst(rows, key=lambda row: row.margin_v).corner == "b"
    with pytest.raises(SizingError):
        design.worst([], key=lambda row: row.margin_v)


def test_headroom_study_of_another_pair_fails(monkeypatch):
    sizes = load_sizes("sky130")
    sizes["core"]["pair_width_um"] = 5.0
    monkeypatch.setattr(design, "load_sizes", lambda kit: sizes)
    with pytest.raises(SizingError, match="run make study"):
        design.unit_room_v("sky130")


@pytest.mark.parametrize("kit", KITS)
def test_studies_ran_the_size_table_unit(kit):
    table = load_sizes(kit)["weight_dac"]
    unit = load_results("mismatch", kit).one(device="nmos", corner="tt").unit
    assert (unit.width_um, unit.length_um) == (table["unit_width_um"]["b0"][0], table["length_um"])
    noise = load_results("noise", kit).runs[0]
    assert (noise.width_um, noise.length_um) == (table["unit_width_um"]["b0"][0], table["length_um"])


def test_unit_deviation_against_a_written_out_value():
    # C1 = 5 mV um, k' = 400 uA/V2, W = 5 um, L = 4 um, 10 uA:
    # Vov = sqrt(2 x 10 uA / (400 uA/V2 x 1.25)) = 0.2 V; single device
    # 5 mV / sqrt(20) / sqrt(2) = 0.7906 mV; 2 x 0.7906 mV / 0.2 V = 0.7906 %
    value = design.unit_deviation(corner("x", 5e-3, 400e-6), 5.0, 4.0, CURRENT_A)
    assert value == pytest.approx(0.007906, rel=1e-3)
    tail = design.tail_deviation(corner("x", 5e-3, 400e-6), 5.0, 4.0, CURRENT_A)
    assert tail == pytest.approx(value * math.sqrt(15 / 16))


def test_duty_error_against_a_written_out_value():
    # 6 mV offset, 0.3 V swing in 300 ps: difference slope 2 mV/ps, 3 ps,
    # rising and falling 6 ps apart in 2.5 ns: 0.24 %
    assert design.duty_error_pct(6e-3, 0.3, 300e-12, 2.5e-9) == pytest.approx(0.24)
    with pytest.raises(SizingError, match="edge_s"):
        design.duty_error_pct(6e-3, 0.3, 0.0, 2.5e-9)


# ----------------------------------------------------------------------
# Second simulation of the mismatch and noise rules
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
def test_current_mismatch_rule_against_the_same_monte_carlo(kit):
    run = load_results("mismatch", kit).one(device="nmos", corner="tt")
    unit = run.unit
    predicted = rules.current_mismatch(rules.pelgrom_sigma_dvt_v(run.c1_v_um, unit.area_um2), unit.overdrive_v)
    assert 0.75 <= unit.sigma_current / predicted <= 1.33


def channel_noise_ratio(kit):
    run = load_results("noise", kit).one(section=load_results("noise", kit).runs[0].section)
    rule = rules.mos_drain_noise_a2_per_hz(run.gm_s, run.temp_c)
    return run.channel_noise_a_per_rt_hz ** 2 / rule


def test_thermal_noise_rule_against_noise_run_sg13g2():
    assert 0.7 <= channel_noise_ratio("sg13g2") <= 1.43


@pytest.mark.xfail(strict=True, reason="listed miss nagphasecells:miss:noise_rule_sky130: the kit's "
                                       "nfet_01v8 channel noise is about 3.2 times the 8kT gm/3 rule")
def test_thermal_noise_rule_against_noise_run_sky130():
    assert 0.7 <= channel_noise_ratio("sky130") <= 1.43
