# ----------------------------------------------------------------------
# test_resistor_pair.py
# Resistor generator and the interdigitated load pair
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from nagphasecells.blocks import resistor_pair
from nagphasecells.kits import load_kit
from nagphasecells.layout import Drawing, DrawingError
from nagphasecells.layout.resistor import draw_resistor, head_length
from nagphasecells.sizes import SizeError, load_sizes

KITS = ["sky130", "sg13g2"]


@pytest.fixture(scope="module", params=KITS)
def drawn(request):
    kit, sizes = load_kit(request.param), load_sizes(request.param)
    drawing, cell, pair, ports = resistor_pair.draw(kit, sizes)
    return kit, sizes, drawing, cell, pair, ports


def region(drawing, cell, key):
    return db.Region(cell.begin_shapes_rec(drawing.layer(key)))


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
def test_each_resistor_is_the_core_load(kit_name):
    kit, sizes = load_kit(kit_name), load_sizes(kit_name)
    pair = resistor_pair.design(kit, sizes)
    assert pair.resistor_ohm == pytest.approx(sizes["core"]["load_ohm"], rel=1e-3)


def test_placement_needs_two_segments_each():
    kit, sizes = load_kit("sky130"), load_sizes("sky130")
    with pytest.raises(SizeError, match="two segments each"):
        resistor_pair.design(kit, sizes, placement="D A B D")


def test_width_without_a_model_is_refused():
    kit, sizes = load_kit("sky130"), copy.deepcopy(load_sizes("sky130"))
    sizes["resistor_pair"]["width_um"] = 1.0
    with pytest.raises(SizeError, match="no resistor model for W = 1 um"):
        resistor_pair.design(kit, sizes)
    with pytest.raises(DrawingError, match="no resistor model"):
        draw_resistor(Drawing(kit), 1000, 5000)


def test_rppd_under_its_minimum_width_is_refused():
    kit = load_kit("sg13g2")
    with pytest.raises(DrawingError, match="under the minimum"):
        draw_resistor(Drawing(kit), 495, 5000)


# ----------------------------------------------------------------------
# Segment
# ----------------------------------------------------------------------
@pytest.mark.parametrize("kit_name", KITS)
def test_segment_body_carries_every_body_mark_and_heads_carry_contacts(kit_name):
    kit = load_kit(kit_name)
    drawing = Drawing(kit)
    resistor = draw_resistor(drawing, 2000 if kit_name == "sg13g2" else 2850, 5000)
    poly = region(drawing, resistor.cell, "poly")
    assert poly.bbox() == db.Box(0, -head_length(kit), resistor.width, resistor.length + head_length(kit))
    for layer, _ in kit.resistor().body_marks:
        mark = region(drawing, resistor.cell, layer)
        assert mark.bbox().bottom == 0 and mark.bbox().top == resistor.length
    contacts = region(drawing, resistor.cell, "contact")
    body = db.Region(db.Box(*resistor.body))
    assert (contacts & body).is_empty()
    assert (contacts - db.Region(db.Box(*resistor.pads["bottom"])) - db.Region(db.Box(*resistor.pads["top"]))) \
        .is_empty()
    for layer, rule in kit.resistor().covers:
        assert (poly.sized(kit.rule(rule)) - region(drawing, resistor.cell, layer)).is_empty()


# ----------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------
def test_both_resistors_share_one_centroid(drawn):
    kit, sizes, drawing, cell, pair, ports = drawn
    centres = {}
    for index, (key, _, _) in enumerate(resistor_pair.segment_nets()):
        centres.setdefault(key, []).append(index)
    assert sum(centres["A"]) / 2 == sum(centres["B"]) / 2
    assert centres["D"] == [0, len(resistor_pair.PLACEMENT.split()) - 1]


def test_series_straps_join_each_resistor_at_the_top(drawn):
    kit, sizes, drawing, cell, pair, ports = drawn
    internal = [strap for strap in drawing.straps if strap.net in resistor_pair.SERIES_TRACKS]
    assert sorted(strap.net for strap in internal) == sorted(resistor_pair.SERIES_TRACKS)
    assert all(strap.current_a == pytest.approx(pair.peak_current_a) for strap in internal)
    assert set(ports) == set(resistor_pair.PORTS)


def test_schematic_chains_each_resistor_through_its_middle(drawn):
    kit, sizes, drawing, cell, pair, ports = drawn
    devices = resistor_pair.schematic_devices(kit, sizes)
    for name in ("a", "b"):
        chain = [device for device in devices if device["name"].startswith(f"R{name}_")]
        assert sorted((device["r0"], device["r1"]) for device in chain) == \
            [(f"{name}_0", f"{name}_mid"), (f"{name}_1", f"{name}_mid")]
    dummies = [device for device in devices if device["name"].startswith("Rdummy")]
    assert len(dummies) == 2 and all(device["r0"] == device["r1"] == "vss" for device in dummies)
