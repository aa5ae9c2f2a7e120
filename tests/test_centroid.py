# ----------------------------------------------------------------------
# test_centroid.py
# Common-centroid rule on the drawn weight DAC
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from nagphasecells.blocks import weight_dac
from nagphasecells.checks import CheckError, centroid
from nagphasecells.layout.mirror_array import GROUP_PROPERTY, PITCH_PROPERTY


def layers(drawing):
    layout = drawing.layout
    return (layout.find_layer(*drawing.kit.layer("diff")), layout.find_layer(*drawing.kit.layer("poly")))


def fresh(sky130, sky130_sizes):
    return weight_dac.draw(sky130, sky130_sizes)


def shift_group(drawing, array, group, dx, dy=0):
    for instance in list(array.cell.each_inst()):
        if instance.property(GROUP_PROPERTY) == group:
            instance.transform(db.Trans(dx, dy))


def offsets(drawing, array):
    result = centroid.measure(drawing.layout, array.cell, *layers(drawing))
    return result, {offset.group: offset for offset in result.offsets}


def test_drawn_placement_is_common_centroid(dac):
    result, by_group = offsets(*dac)
    assert result.ok
    for group in ("b1", "b2", "b3", "reference"):
        assert by_group[group].dx_nm == 0 and by_group[group].dy_nm == 0
    column_pitch = by_group["b0"].column_pitch_nm
    assert by_group["b0"].dx_nm == -column_pitch / 2
    assert by_group["fixed"].dx_nm == column_pitch / 2


def test_shift_of_exactly_one_pitch_passes(sky130, sky130_sizes):
    drawing, array = fresh(sky130, sky130_sizes)
    shift_group(drawing, array, "b3", array.column_pitch)
    result, by_group = offsets(drawing, array)
    assert by_group["b3"].ok and result.ok


def test_shift_of_one_grid_step_passes(sky130, sky130_sizes):
    drawing, array = fresh(sky130, sky130_sizes)
    shift_group(drawing, array, "b3", sky130.grid_nm)
    result, by_group = offsets(drawing, array)
    assert result.ok
    assert by_group["b3"].column_pitch_nm == array.column_pitch
    assert by_group["b3"].excess == pytest.approx(sky130.grid_nm / array.column_pitch)


def test_shift_of_one_pitch_and_one_grid_step_fails(sky130, sky130_sizes):
    drawing, array = fresh(sky130, sky130_sizes)
    shift_group(drawing, array, "b3", array.column_pitch + sky130.grid_nm)
    result, by_group = offsets(drawing, array)
    assert not by_group["b3"].ok and not result.ok
    assert result.worst.group == "b3"
    assert by_group["b3"].column_pitch_nm == array.column_pitch

    # the frame of all gates grows by the step where the group reaches the dummies, so the centre moves by half of it
    step = sky130.grid_nm / array.column_pitch
    assert result.worst.excess == pytest.approx(1 + step, abs=step)


def test_vertical_shift_past_one_row_pitch_fails(sky130, sky130_sizes):
    drawing, array = fresh(sky130, sky130_sizes)
    shift_group(drawing, array, "b2", 0, array.row_pitch + sky130.grid_nm)
    result, _ = offsets(drawing, array)
    assert not result.ok and result.worst.group == "b2"
    step = sky130.grid_nm / array.row_pitch
    assert result.worst.excess == pytest.approx(1 + step, abs=step)


@pytest.mark.parametrize("first, second", [("b1", "b2"), ("b2", "b1")])
def test_worst_group_is_found_in_either_order(sky130, sky130_sizes, first, second):
    drawing, array = fresh(sky130, sky130_sizes)
    shift_group(drawing, array, first, 3 * array.column_pitch)
    shift_group(drawing, array, second, 2 * array.column_pitch)
    result, _ = offsets(drawing, array)
    assert result.worst.group == first


def test_half_width_unit_moves_its_group(half_width_dac):
    _, by_group = offsets(*half_width_dac)
    assert by_group["b0"].dy_nm < 0


def test_gds_round_trip(dac, tmp_path, sky130):
    drawing, array = dac
    path = tmp_path / "weight_dac.gds"
    drawing.write(path, array.cell)
    result = centroid.check_gds(path, "weight_dac", sky130)
    assert result.ok and len(result.offsets) == 6
    assert "worst group" in centroid.report(result)


def test_missing_layout_fails(tmp_path, sky130):
    with pytest.raises(CheckError, match="no layout"):
        centroid.check_gds(tmp_path / "absent.gds", "weight_dac", sky130)


def test_garbled_layout_fails(tmp_path, sky130):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    with pytest.raises(CheckError, match="cannot read"):
        centroid.check_gds(path, "weight_dac", sky130)


def test_layout_without_groups_fails(tmp_path, sky130):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("weight_dac")
    cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 1000, 1000))
    cell.shapes(layout.layer(66, 20)).insert(db.Box(400, -200, 600, 1200))
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no instance with a weight group"):
        centroid.check_gds(path, "weight_dac", sky130)


@pytest.mark.parametrize("pitch, message", [
    (None, "carries no design pitch"),
    ("wide", "garbled design pitch"),
    ("1000", "garbled design pitch"),
    ("0 1000", "not positive"),
], ids=["missing", "text", "one value", "zero"])
def test_instance_without_a_usable_pitch_fails(sky130, sky130_sizes, pitch, message):
    drawing, array = fresh(sky130, sky130_sizes)
    instance = next(array.cell.each_inst())
    if pitch is None:
        instance.delete_property(PITCH_PROPERTY)
    else:
        instance.set_property(PITCH_PROPERTY, pitch)
    with pytest.raises(CheckError, match=message):
        offsets(drawing, array)


def test_mixed_pitches_fail(sky130, sky130_sizes):
    drawing, array = fresh(sky130, sky130_sizes)
    instance = next(array.cell.each_inst())
    instance.set_property(PITCH_PROPERTY, f"{array.column_pitch + sky130.grid_nm} {array.row_pitch}")
    with pytest.raises(CheckError, match="mixes design pitches"):
        offsets(drawing, array)
