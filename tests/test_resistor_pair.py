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
def drawn_bodies(kit, drawing, cell):
    """Each drawn resistor body with its area-weighted x centre and the labelled nets at its two heads."""
    layout = drawing.layout.dup()
    flat = layout.cell(cell.name)
    flat.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    regions = {}

    def region(key):
        if key not in regions:
            index = layout.find_layer(*kit.layer(key))
            regions[key] = extractor.make_layer(layout.layer() if index is None else index, key)
        return regions[key]

    mark = kit.resistor().body_marks[0][0]
    bodies = db.Region(flat.begin_shapes_rec(layout.find_layer(*kit.layer("poly")))) \
        & db.Region(flat.begin_shapes_rec(layout.find_layer(*kit.layer(mark))))
    heads = region("poly") - region(mark)

    # the body is cut out of the poly, so each head is a net of its own
    def conductor(key):
        return heads if key == "poly" else region(key)

    for cut, below, above in kit.connections():
        extractor.connect(region(cut))
        for key in below + above:
            extractor.connect(conductor(key))
            extractor.connect(region(cut), conductor(key))
    for key in ("metal1", "metal2", "metal3"):
        texts = extractor.make_text_layer(layout.find_layer(*kit.layer(f"{key}_label")), f"{key}_label")
        extractor.connect(region(key), texts)
    extractor.extract_netlist()

    found = []
    for body in bodies.merged().each():
        box = body.bbox()
        centre = box.center().x
        nets = set()
        for y in (box.bottom - 1, box.top + 1):
            net = extractor.probe_net(heads, db.DPoint(centre * layout.dbu, y * layout.dbu))
            assert net is not None, f"no head at the body at {box}"
            nets.add(net.expanded_name())
        found.append((body.area(), box.center().x, nets))
    return found


def body_centroid(bodies, resistor):
    own = [(area, x) for area, x, nets in bodies if {f"{resistor}_0", f"{resistor}_1"} & nets]
    assert len(own) == 2
    return sum(area * x for area, x in own) / sum(area for area, _ in own)


def test_both_resistors_share_one_centroid(drawn):
    kit, sizes, drawing, cell, pair, ports = drawn
    bodies = drawn_bodies(kit, drawing, cell)
    assert len(bodies) == len(resistor_pair.PLACEMENT.split())
    dummies = sorted(x for area, x, nets in bodies if nets == {"vss"})
    everything = [x for _, x, _ in bodies]
    centre = (min(everything) + max(everything)) / 2
    assert body_centroid(bodies, "a") == body_centroid(bodies, "b") == centre
    assert dummies == [min(everything), max(everything)]


@pytest.mark.parametrize("kit_name", KITS)
def test_side_by_side_segments_move_both_centroids(kit_name):
    kit, sizes = load_kit(kit_name), load_sizes(kit_name)
    drawing, cell, pair, _ = resistor_pair.draw(kit, sizes, placement="D A A B B D")
    bodies = drawn_bodies(kit, drawing, cell)
    pitch = pair.width + kit.rule("resistor_gap")
    assert body_centroid(bodies, "b") - body_centroid(bodies, "a") == 2 * pitch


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
