# ----------------------------------------------------------------------
# test_cross_quad_pair.py
# Cross-quad pairs: sizes, placement, straps, wells and rings
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from nagphasecells.__main__ import strap_table
from nagphasecells.blocks import cross_quad_pair
from nagphasecells.checks import centroid, current_density, wiring
from nagphasecells.layout.device_grid import DUMMY_GROUP, GROUP_PROPERTY
from nagphasecells.kits import load_kit
from nagphasecells.sizes import SizeError, load_sizes

from conftest import flat_region

NMOS, PMOS = cross_quad_pair.CELLS


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def pairs(request):
    kit, sizes = load_kit(request.param), load_sizes(request.param)
    return {cell: cross_quad_pair.draw(kit, sizes, cell) for cell in cross_quad_pair.CELLS}


def measure(drawing, grid):
    layout = drawing.layout
    return centroid.measure(layout, grid.cell, layout.find_layer(*drawing.kit.layer("diff")),
                            layout.find_layer(*drawing.kit.layer("poly")))


# ----------------------------------------------------------------------
# Sizes and schematic
# ----------------------------------------------------------------------
def test_nmos_pair_is_the_core_pair(sky130, sky130_sizes):
    pair = cross_quad_pair.design(sky130_sizes, NMOS)
    core = sky130_sizes["core"]
    assert pair.width == round(core["pair_width_um"] * 1000)
    assert pair.length == round(core["pair_length_um"] * 1000)
    assert pair.segment_width * 4 == pair.width


@pytest.mark.parametrize("cell", cross_quad_pair.CELLS)
def test_schematic_sums_to_the_size_table(sky130, sky130_sizes, cell):
    pair = cross_quad_pair.design(sky130_sizes, cell)
    devices = cross_quad_pair.schematic_devices(sky130, sky130_sizes, cell)
    for drain in ("drain_a", "drain_b"):
        total = sum(device["w_um"] for device in devices if device["drain"] == drain)
        assert total == pytest.approx(pair.width / 1000.0)
    dummies = [device for device in devices if device["name"].startswith("Mdummy")]
    rail = cross_quad_pair.FLAVOURS[cell].rail_net
    assert len(dummies) == 4
    assert all(device["drain"] == device["gate"] == device["source"] == rail for device in dummies)
    text = cross_quad_pair.schematic(sky130, sky130_sizes, cell)
    assert f".subckt {cell} {' '.join(cross_quad_pair.FLAVOURS[cell].ports)}" in text
    assert " m=" not in text.lower()


def test_width_that_does_not_split_is_refused(sky130_sizes):
    sizes = copy.deepcopy(sky130_sizes)
    sizes["core"]["pair_width_um"] = 4.005
    with pytest.raises(SizeError, match="does not split into 4"):
        cross_quad_pair.design(sizes, NMOS)


def test_unknown_pair_is_refused(sky130_sizes):
    with pytest.raises(SizeError, match="no cross-quad pair 'nokit_pair'"):
        cross_quad_pair.design(sky130_sizes, "nokit_pair")


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell", cross_quad_pair.CELLS)
def test_each_device_sits_on_the_centre(pairs, cell):
    result = measure(*pairs[cell])
    assert result.ok, centroid.report(result)
    assert {offset.group for offset in result.offsets} == {"A", "B"}
    assert all(offset.dx_nm == 0 and offset.dy_nm == 0 for offset in result.offsets)


@pytest.mark.parametrize("cell", cross_quad_pair.CELLS)
def test_dummies_close_each_row(pairs, cell):
    _, grid = pairs[cell]
    for row in range(grid.rows):
        ends = [device for device in grid.devices if device.row == row and device.column in (0, grid.columns - 1)]
        assert [device.group for device in ends] == [DUMMY_GROUP, DUMMY_GROUP]


def test_shifted_placement_fails(sky130, sky130_sizes):
    drawing, grid = cross_quad_pair.draw(sky130, sky130_sizes, NMOS, placement=["A A B B .", "A A B B ."])
    result = measure(drawing, grid)
    assert not result.ok
    assert result.worst.excess == pytest.approx(1.5)


@pytest.mark.xfail(strict=True, reason="listed miss nagphasecells:miss:centroid_side_by_side_pair")
def test_side_by_side_pair_fails(sky130, sky130_sizes):
    drawing, grid = cross_quad_pair.draw(sky130, sky130_sizes, NMOS, placement=["A A B B", "A A B B"])
    assert not measure(drawing, grid).ok


# ----------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------
@pytest.mark.parametrize("cell", cross_quad_pair.CELLS)
def test_each_segment_is_wired_to_its_device(pairs, cell):
    drawing, grid = pairs[cell]
    nets = {key: set(value.values()) for key, value in cross_quad_pair.DEVICE_NETS.items()}
    rail = cross_quad_pair.FLAVOURS[cell].rail_net
    assert wiring.check(drawing.layout, grid.cell, drawing.kit, nets, set(), {rail}) == []


def test_swapped_gate_is_found(sky130, sky130_sizes):
    nets = {"A": {"gate_b", "drain_a", "source"}, "B": {"gate_b", "drain_b", "source"}}
    drawing, grid = cross_quad_pair.draw(sky130, sky130_sizes, NMOS)
    faults = wiring.check(drawing.layout, grid.cell, drawing.kit, nets, set(), {"vss"})
    assert len(faults) == 4 and {fault.group for fault in faults} == {"A"}


@pytest.mark.parametrize("cell", cross_quad_pair.CELLS)
def test_both_halves_of_a_device_have_equal_straps(pairs, cell):
    drawing, grid = pairs[cell]
    met1 = flat_region(drawing, grid.cell, "metal1")
    met2 = flat_region(drawing, grid.cell, "metal2")
    for key in ("A", "B"):
        lengths = {}
        for device in grid.devices:
            if device.group != key:
                continue
            x0, y0 = device.origin
            probe = db.Region(db.Box(x0 - 600, y0, x0 + 1200, y0 + 1))
            straps = met1.interacting(probe).merged()
            lengths.setdefault(device.row, []).append(sorted(round(box.height()) for box in
                                                             (polygon.bbox() for polygon in straps.each())))
        rows = list(lengths.values())
        assert len(rows) == 2 and rows[0] == rows[1]

    tracks = {}
    for polygon in met2.each():
        box = polygon.bbox()
        tracks.setdefault(box.bottom % grid.row_pitch, set()).add((box.left, box.right))
    assert all(len(extents) == 1 for extents in tracks.values())


@pytest.mark.parametrize("cell", cross_quad_pair.CELLS)
def test_strap_table_holds_every_source_pin_at_its_segment_current(pairs, cell, tmp_path):
    drawing, grid = pairs[cell]
    kit = drawing.kit
    path = tmp_path / f"{cell}.toml"
    path.write_text(strap_table(kit, cell, drawing))
    table = current_density.load_table(path, cell, kit)
    peak = cross_quad_pair.design(load_sizes(kit.name), cell).peak_current_a
    segment = peak / cross_quad_pair.segments_per_device(cross_quad_pair.PLACEMENT)

    # one via group on each source pin, A's and B's alike
    horizontal = kit.routing()["horizontal"]
    landing = kit.cut_between("metal1", horizontal)
    sources = [site for site in grid.pins if site.net == "source"]
    groups = [via for via in table["vias"] if via.net == "source" and via.layer == landing]
    assert {site.group for site in sources} == {"A", "B"}
    assert len(groups) == len(sources) == 8
    assert all(via.current_a == pytest.approx(segment) for via in groups)

    # each track and the trunk carry one device, not both
    tracks = [strap for strap in table["straps"] if strap.net == "source" and strap.layer == horizontal]
    trunks = [strap for strap in table["straps"] if strap.net == "source" and strap.layer != horizontal]
    assert len(tracks) == 2 and all(strap.current_a == pytest.approx(2 * segment) for strap in tracks)
    assert len(trunks) == 1 and trunks[0].current_a == pytest.approx(peak)


# ----------------------------------------------------------------------
# Wells and rings
# ----------------------------------------------------------------------
def test_pmos_pair_sits_in_one_well_inside_two_rings(pairs):
    drawing, grid = pairs[PMOS]
    kit = drawing.kit
    nwell = flat_region(drawing, grid.cell, "nwell").merged()
    p_implant = flat_region(drawing, grid.cell, kit.mos_kind("pmos").implant)
    gates = flat_region(drawing, grid.cell, "diff") & flat_region(drawing, grid.cell, "poly")
    assert nwell.count() == 1
    assert (gates.sized(kit.rule("nwell_pdiff_enclosure")) - nwell).is_empty()

    tap = flat_region(drawing, grid.cell, "tap") - flat_region(drawing, grid.cell, "poly")
    ptap = (tap & flat_region(drawing, grid.cell, kit.tap_kind("substrate").implant) - nwell).merged()
    ntap = ((tap & nwell) - p_implant).merged()
    assert not ntap.is_empty()
    ring, well = ptap.bbox(), nwell.bbox()
    assert ptap.count() == 1
    assert ring.left < well.left and ring.bottom < well.bottom and ring.right > well.right and ring.top > well.top
    assert nwell.separation_check(ptap, kit.rule("nwell_ptap_space")).is_empty()


def test_nmos_pair_has_no_well(pairs):
    drawing, grid = pairs[NMOS]
    assert flat_region(drawing, grid.cell, "nwell").is_empty()


@pytest.mark.parametrize("cell", cross_quad_pair.CELLS)
def test_ports_are_labelled_on_metal(pairs, cell):
    drawing, grid = pairs[cell]
    assert set(grid.ports) == set(cross_quad_pair.FLAVOURS[cell].ports)
    labels = set()
    for key in ("metal1_label", "metal3_label"):
        shapes = grid.cell.shapes(drawing.layer(key))
        labels |= {shape.text.string for shape in shapes.each() if shape.is_text()}
    assert labels == set(cross_quad_pair.FLAVOURS[cell].ports)


def test_group_property_marks_every_device(pairs):
    drawing, grid = pairs[NMOS]
    groups = [instance.property(GROUP_PROPERTY) for instance in grid.cell.each_inst()]
    assert sorted(groups) == sorted(["A"] * 4 + ["B"] * 4 + [DUMMY_GROUP] * 4)


@pytest.mark.parametrize("step, passes", [(0, True), (1, False)])
def test_device_moved_by_one_pitch_and_one_grid_step_fails(sky130, sky130_sizes, step, passes):
    drawing, grid = cross_quad_pair.draw(sky130, sky130_sizes, NMOS)
    for instance in list(grid.cell.each_inst()):
        if instance.property(GROUP_PROPERTY) == "B":
            instance.transform(db.Trans(grid.column_pitch + step * sky130.grid_nm, 0))
    result = measure(drawing, grid)
    assert result.ok is passes
    assert result.worst.group == "B"
