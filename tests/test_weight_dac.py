# ----------------------------------------------------------------------
# test_weight_dac.py
# Weight DAC drawing against its size table
# ----------------------------------------------------------------------

import copy
from collections import Counter

import klayout.db as db
import pytest

from nagphasecells.blocks import weight_dac
from nagphasecells.layout import Drawing, DrawingError, cut_array
from nagphasecells.layout.mirror_array import GROUP_PROPERTY, MirrorArrayError
from nagphasecells.sizes import SizeError

from conftest import flat_region


def drawn_units(drawing, array):
    """(group, W nm, L nm) of every instance, measured on its drawn gate."""
    layout = drawing.layout
    diff = layout.find_layer(*drawing.kit.layer("diff"))
    poly = layout.find_layer(*drawing.kit.layer("poly"))
    units = []
    for instance in array.cell.each_inst():
        child = layout.cell(instance.cell_index)
        gate = (db.Region(child.begin_shapes_rec(diff)) & db.Region(child.begin_shapes_rec(poly))).bbox()
        units.append((instance.property(GROUP_PROPERTY), gate.height(), gate.width()))
    return units


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------
def test_every_shape_on_the_5nm_grid(dac):
    drawing, array = dac
    layout = drawing.layout
    count = 0
    for index in layout.layer_indexes():
        iterator = array.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            transform = iterator.trans()
            if shape.is_text():
                points = [transform * shape.text.trans.disp.to_p()]
            else:
                points = list(shape.polygon.transformed(transform).each_point_hull())
            for point in points:
                assert point.x % 5 == 0 and point.y % 5 == 0, f"{point} on layer {layout.get_info(index)}"
            count += 1
            iterator.next()
    assert count > 1000


def test_off_grid_box_is_refused(sky130):
    drawing = Drawing(sky130)
    with pytest.raises(DrawingError, match="off the 5 nm grid"):
        drawing.box(drawing.cell("probe"), "metal1", 0, 0, 142, 140)


def test_cut_array_refuses_a_region_with_no_cut(sky130):
    drawing = Drawing(sky130)
    with pytest.raises(DrawingError, match="no contact cut fits"):
        cut_array(drawing, drawing.cell("probe"), "contact", (0, 0, 280, 280), 170, 170, 60, 60)


def test_cut_array_keeps_the_rule_spacing(sky130):
    drawing = Drawing(sky130)
    cuts = cut_array(drawing, drawing.cell("probe"), "contact", (0, 0, 2000, 290), 170, 170, 60, 60)
    lefts = sorted(cut[0] for cut in cuts)
    assert len(cuts) == 6
    assert {b - a for a, b in zip(lefts, lefts[1:])} == {340}


# ----------------------------------------------------------------------
# Devices against the size table
# ----------------------------------------------------------------------
def test_device_count_and_sizes_equal_the_size_table(dac, sky130_sizes):
    drawing, array = dac
    table = sky130_sizes["weight_dac"]
    expected = Counter()
    for group, widths in table["unit_width_um"].items():
        for width in widths:
            expected[(group, round(width * 1000), round(table["length_um"] * 1000))] += 1
    units = Counter(unit for unit in drawn_units(drawing, array) if unit[0] != "dummy")
    assert units == expected
    assert sum(units.values()) == 18


def test_dummy_ring_closes_the_array(dac):
    drawing, array = dac
    assert array.rows == 5 and array.columns == 8
    edge = {(d.row, d.column) for d in array.devices
            if d.row in (0, array.rows - 1) or d.column in (0, array.columns - 1)}
    assert len(edge) == 22
    assert all(d.group == "dummy" for d in array.devices if (d.row, d.column) in edge)


def test_schematic_holds_the_same_units(sky130, sky130_sizes):
    text = weight_dac.schematic(sky130, sky130_sizes)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    drains = Counter(line[1] for line in lines)
    assert drains == Counter({"vss": 22, "out_b3": 8, "out_b2": 4, "ibias": 2,
                              "out_b1": 2, "out_b0": 1, "out_fix": 1})
    assert all(line[5] == "sky130_fd_pr__nfet_01v8" for line in lines)
    assert not any(word.lower().startswith("m=") for line in lines for word in line)
    assert text.splitlines()[3].split()[2:] == weight_dac.PORTS


def test_placement_with_a_unit_too_few_fails(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["weight_dac"]["unit_width_um"]["b3"].pop()
    with pytest.raises(MirrorArrayError, match="group 'b3' has 7 widths for 8 slots"):
        weight_dac.draw(sky130, sizes)


def test_garbled_size_table_fails(sky130, sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["weight_dac"]["unit_width_um"]["b1"] = [5.0, "wide"]
    with pytest.raises(SizeError, match="b1"):
        weight_dac.draw(sky130, sizes)
    sizes = copy.deepcopy(sky130_sizes)
    del sizes["weight_dac"]["length_um"]
    with pytest.raises(SizeError, match="length_um"):
        weight_dac.draw(sky130, sizes)


# ----------------------------------------------------------------------
# A unit of another width in one slot
# ----------------------------------------------------------------------
def test_half_width_unit_is_drawn_in_its_slot(half_width_dac, sky130_sizes):
    drawing, array = half_width_dac
    units = drawn_units(drawing, array)
    table = sky130_sizes["weight_dac"]
    width = round(table["unit_width_um"]["b1"][0] * 1000)
    length = round(table["length_um"] * 1000)
    b0 = [unit for unit in units if unit[0] == "b0"]
    assert b0 == [("b0", width // 2, length)]
    assert sum(1 for unit in units if unit[0] != "dummy" and unit[1] == width) == 17


def test_half_width_unit_keeps_the_wiring(dac, half_width_dac):
    for key in ("metal2", "via1", "via2", "metal3", "tap", "psdm"):
        full = flat_region(dac[0], dac[1].cell, key)
        half = flat_region(half_width_dac[0], half_width_dac[1].cell, key)
        assert (full ^ half).is_empty(), f"{key} differs with a half-width unit"


def test_half_width_unit_straps_reach_track_and_rail(half_width_dac):
    drawing, array = half_width_dac
    unit = next(d for d in array.devices if d.group == "b0")
    x0, y0 = unit.origin
    met1 = flat_region(drawing, array.cell, "metal1").merged()
    via1 = flat_region(drawing, array.cell, "via1")
    mcon = flat_region(drawing, array.cell, "local_via")
    tap = flat_region(drawing, array.cell, "tap")
    gate = unit.gates[0]

    drain_contacts = mcon & db.Region(db.Box(gate[2], y0, gate[2] + 400, y0 + unit.width))
    source_contacts = mcon & db.Region(db.Box(x0, y0, gate[0], y0 + unit.width))
    assert not drain_contacts.is_empty() and not source_contacts.is_empty()

    drain_metal = met1.interacting(drain_contacts)
    source_metal = met1.interacting(source_contacts)
    assert drain_metal.count() == 1 and source_metal.count() == 1
    assert not (via1 & drain_metal).is_empty()
    assert not (mcon & source_metal & tap).is_empty()
    assert (drain_metal & source_metal).is_empty()


def test_mos_generator_refuses_what_it_cannot_draw(sky130):
    from nagphasecells.layout import draw_mos
    drawing = Drawing(sky130)
    with pytest.raises(DrawingError, match="'nokit_fet' is not drawn"):
        draw_mos(drawing, "nokit_fet", 5000, 4500)
    with pytest.raises(DrawingError, match="under the minimum"):
        draw_mos(drawing, "nmos", 145, 4500)


def test_short_gates_share_one_pad_left_of_the_source(sky130):
    from nagphasecells.layout import draw_mos
    mos = draw_mos(Drawing(sky130), "nmos", 1000, 150, fingers=2)
    pads = mos.terminals["G"]
    source = mos.terminals["S"][0]
    assert len(pads) == 1
    assert pads[0][2] + sky130.rule("metal1_space") == source[0]
    assert mos.left <= pads[0][0] < 0
    assert pads[0][1] > max(strap[3] for strap in mos.terminals["S"] + mos.terminals["D"])


def test_pmos_sits_in_its_well(sky130):
    from nagphasecells.layout import draw_mos
    drawing = Drawing(sky130)
    mos = draw_mos(drawing, "pmos", 1000, 150)
    enclosure = sky130.rule("nwell_pdiff_enclosure")
    left, bottom, right, top = mos.diff
    assert mos.well[0] <= left - enclosure and mos.well[1] <= bottom - enclosure
    assert mos.well[2] >= right + enclosure and mos.well[3] >= top + enclosure
    assert min(mos.well[2] - mos.well[0], mos.well[3] - mos.well[1]) >= sky130.rule("nwell_width")
    assert mos.cell.shapes(drawing.layer("psdm")).size() == 1
    assert mos.cell.shapes(drawing.layer("nsdm")).size() == 0


def test_mos_fingers_alternate_source_and_drain(sky130):
    from nagphasecells.layout import draw_mos
    mos = draw_mos(Drawing(sky130), "nmos", 2000, 1000, fingers=4)
    assert len(mos.terminals["S"]) == 3 and len(mos.terminals["D"]) == 2 and len(mos.terminals["G"]) == 4
    assert [right - left for left, _, right, _ in mos.gates] == [1000] * 4


def test_sg13g2_units_are_drawn_in_their_fingers():
    from nagphasecells.kits import load_kit
    from nagphasecells.sizes import load_sizes
    kit, sizes = load_kit("sg13g2"), load_sizes("sg13g2")
    drawing, array = weight_dac.draw(kit, sizes)
    unit = sizes["weight_dac"]["unit_width_um"]["b0"][0]
    fingers = sizes["weight_dac"]["unit_fingers"]
    gates = db.Region(array.cell.begin_shapes_rec(drawing.layer("diff"))) & \
        db.Region(array.cell.begin_shapes_rec(drawing.layer("poly")))
    assert gates.count() == fingers * len(array.devices)
    device = array.devices[0]
    assert len(device.gates) == fingers
    assert sum(box[3] - box[1] for box in device.gates) == round(unit * 1000)
    text = weight_dac.schematic(kit, sizes)
    assert f"w={unit:.3f}u" in text and f"ng={fingers}" in text
    assert drawing.layout.find_layer(*kit.layer("psd")) is not None


def test_unit_fingers_must_be_whole(sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["weight_dac"]["unit_fingers"] = 1.5
    with pytest.raises(SizeError, match="unit_fingers"):
        weight_dac.design(sizes)
