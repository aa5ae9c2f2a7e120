# ----------------------------------------------------------------------
# test_router.py
# Strap router: widths by current, vias and refusals
# ----------------------------------------------------------------------

import math

import klayout.db as db
import pytest

from nagphasecells.kits import load_kit
from nagphasecells.layout import Drawing
from nagphasecells.layout.router import Connection, Pin, Plan, RouteError, needed_cuts, needed_width, route

PLAN = Plan(start_x=0, lanes={"a": 10000, "b": 10800}, lane_room=500, track_room=300, port_top=20000,
            port_size=400)
WIDE = Plan(start_x=0, lanes={"a": 10000}, lane_room=1000, track_room=600, port_top=20000, port_size=400)


def pin_at(x, y, current_a=10e-6, layer="metal1", branch=None):
    return Pin(layer, (x, y - 160, x + 290, y + 160), current_a, branch)


def row_of_branches(y, branches):
    """Pins side by side in one row, from (branch, [current per pin]) in the given order."""
    currents = [(branch, current) for branch, amounts in branches for current in amounts]
    return [pin_at(1000 + 1000 * index, y, current, branch=branch) for index, (branch, current) in enumerate(currents)]


def by_layer(items, layer):
    return [item for item in items if item.layer == layer]


def routed(kit, connections, plan=PLAN):
    drawing = Drawing(kit)
    cell = drawing.cell("routed")
    result = route(drawing, cell, connections, plan)
    return drawing, cell, result


def region(drawing, cell, key):
    return db.Region(cell.begin_shapes_rec(drawing.layer(key)))


# ----------------------------------------------------------------------
# Widths and cuts
# ----------------------------------------------------------------------
def test_width_for_one_milliampere_matches_hand_calculation():
    kit = load_kit("sky130")
    factor = math.exp(-0.9 / (2 * 8.617333262e-5) * (1 / 363.15 - 1 / 398.15))
    hand_um = 1e-3 / (2.8e-3 * factor)
    assert hand_um == pytest.approx(1.2642, abs=1e-4)
    assert needed_width(kit, "metal2", 1e-3) == 10 * math.ceil(hand_um * 1000 / 10)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_small_currents_take_the_minimum_or_the_via_landing(kit_name):
    kit = load_kit(kit_name)
    assert needed_width(kit, "metal2", 0.0) == kit.rule("metal2_width")
    landing = kit.rule("via2_size") + 2 * kit.rule("metal2_via2_enclosure")
    assert needed_width(kit, "metal2", 1e-6, ["via2"]) == max(kit.rule("metal2_width"), landing)


def test_cut_count_steps_just_past_the_limit():
    kit = load_kit("sky130")
    limit = kit.current_limit("via2")
    assert needed_cuts(kit, "via2", limit) == 1
    assert needed_cuts(kit, "via2", limit * 1.001) == 2


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------
def test_pins_of_a_row_share_one_track_and_reach_the_trunk():
    kit = load_kit("sky130")
    drawing, cell, result = routed(kit, [Connection("a", [pin_at(1000, 3000), pin_at(3000, 3000)])])
    tracks = [strap for strap in result.straps if strap.layer == "metal2"]
    trunks = [strap for strap in result.straps if strap.layer == "metal3"]
    assert len(tracks) == 1 and len(trunks) == 1
    assert tracks[0].current_a == pytest.approx(20e-6) and trunks[0].current_a == pytest.approx(20e-6)
    assert tracks[0].box[0] == 0 and tracks[0].box[2] > PLAN.lanes["a"]
    assert trunks[0].box[0] == PLAN.lanes["a"] and trunks[0].box[3] == PLAN.port_top
    assert region(drawing, cell, "via1").count() == 2 and region(drawing, cell, "via2").count() == 1
    assert (region(drawing, cell, "via2") - region(drawing, cell, "metal3")).is_empty()
    assert result.ports["a"][0] == "metal3"
    assert drawing.straps == result.straps


def test_heavy_track_gets_more_crossing_cuts_and_a_wider_trunk():
    kit = load_kit("sky130")
    current = 1.5 * kit.current_limit("via2")
    plan = Plan(start_x=0, lanes={"a": 10000}, lane_room=800, track_room=400, port_top=20000, port_size=400)
    pins = [pin_at(1000 + 1000 * index, 3000, current / 4) for index in range(4)]
    drawing, cell, result = routed(kit, [Connection("a", pins)], plan)
    assert region(drawing, cell, "via2").count() == 2
    trunk = [strap for strap in result.straps if strap.layer == "metal3"][0]
    least = 2 * kit.rule("via2_size") + kit.rule("via2_space") + 2 * kit.rule("metal3_via2_enclosure")
    assert trunk.box[2] - trunk.box[0] >= least


# ----------------------------------------------------------------------
# Branches
# ----------------------------------------------------------------------
@pytest.mark.parametrize("larger", ["first", "last"])
def test_track_and_trunk_carry_the_larger_of_two_branches(larger):
    kit = load_kit("sky130")
    limit = kit.current_limit("via2")
    branches = [("A", [0.4 * limit] * 3), ("B", [0.45 * limit] * 2)]
    if larger == "last":
        branches.reverse()
    drawing, cell, result = routed(kit, [Connection("a", row_of_branches(3000, branches))], WIDE)
    current = 1.2 * limit

    # track and its crossing cuts
    [track] = by_layer(drawing.straps, "metal2")
    assert track.current_a == pytest.approx(current)
    assert track.box[3] - track.box[1] == needed_width(kit, "metal2", current, ["via1", "via2"])
    [crossing] = by_layer(drawing.vias, "via2")
    assert crossing.current_a == pytest.approx(current) and len(crossing.cuts) == 2
    assert region(drawing, cell, "via2").count() == 2

    # trunk
    [trunk] = by_layer(drawing.straps, "metal3")
    lane_cuts = 2 * kit.rule("via2_size") + kit.rule("via2_space") + 2 * kit.rule("metal3_via2_enclosure")
    assert trunk.current_a == pytest.approx(current)
    assert trunk.box[2] - trunk.box[0] == max(needed_width(kit, "metal3", current, ["via2"]), kit.snap_up(lane_cuts))
    assert sorted(group.current_a for group in by_layer(drawing.vias, "via1")) == \
        pytest.approx(sorted([0.4 * limit] * 3 + [0.45 * limit] * 2))


@pytest.mark.parametrize("larger", ["first", "last"])
@pytest.mark.parametrize("scale, cuts", [(1.0, 1), (1.001, 2)])
def test_crossing_cuts_step_just_past_the_limit_of_the_larger_branch(larger, scale, cuts):
    kit = load_kit("sky130")
    limit = kit.current_limit("via2")
    branches = [("A", [scale * limit / 2] * 2), ("B", [0.45 * limit] * 2)]
    if larger == "last":
        branches.reverse()
    drawing, cell, result = routed(kit, [Connection("a", row_of_branches(3000, branches))], WIDE)
    [crossing] = by_layer(result.vias, "via2")
    assert len(crossing.cuts) == cuts and crossing.current_a == pytest.approx(scale * limit)


@pytest.mark.parametrize("larger", ["first", "last"])
def test_widths_set_by_current_follow_the_larger_branch(larger):
    kit = load_kit("sg13g2")
    branches = [("A", [100e-6]), ("B", [60e-6])]
    if larger == "last":
        branches.reverse()
    pins = [pin for y in (3000, 5000, 7000) for pin in row_of_branches(y, branches)]
    drawing, _, _ = routed(kit, [Connection("a", pins)], WIDE)
    tracks = by_layer(drawing.straps, "metal2")
    track_width = needed_width(kit, "metal2", 100e-6, ["via1", "via2"])
    assert track_width < needed_width(kit, "metal2", 160e-6, ["via1", "via2"])
    assert len(tracks) == 3
    assert all(track.box[3] - track.box[1] == track_width and track.current_a == pytest.approx(100e-6)
               for track in tracks)
    [trunk] = by_layer(drawing.straps, "metal3")
    trunk_width = needed_width(kit, "metal3", 300e-6, ["via2"])
    assert trunk_width < needed_width(kit, "metal3", 480e-6, ["via2"])
    assert trunk.box[2] - trunk.box[0] == trunk_width and trunk.current_a == pytest.approx(300e-6)


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_trunk_sums_each_branch_over_its_rows_and_adds_pins_without_one(order):
    kit = load_kit("sky130")
    pins = row_of_branches(3000, [(None, [10e-6]), ("A", [30e-6]), ("B", [50e-6])]) \
        + row_of_branches(5000, [("A", [30e-6])])
    if order == "reversed":
        pins.reverse()
    _, _, result = routed(kit, [Connection("a", pins)], WIDE)
    tracks = sorted(by_layer(result.straps, "metal2"), key=lambda strap: strap.box[1])
    assert [track.current_a for track in tracks] == pytest.approx([60e-6, 30e-6])
    [trunk] = by_layer(result.straps, "metal3")
    assert trunk.current_a == pytest.approx(70e-6)


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_two_nets_on_one_track_are_refused_in_either_order(order):
    kit = load_kit("sky130")
    pins = {"a": [pin_at(1000, 3000)], "b": [pin_at(3000, 3000)]}
    with pytest.raises(RouteError, match="nets 'a' and 'b' would short"):
        routed(kit, [Connection(net, pins[net]) for net in order])


def test_tracks_one_space_apart_pass_and_one_step_closer_fail():
    kit = load_kit("sky130")
    width = needed_width(kit, "metal2", 10e-6, ["via1", "via2"])
    apart = width + kit.rule("metal2_space")
    routed(kit, [Connection("a", [pin_at(1000, 3000)]), Connection("b", [pin_at(3000, 3000 + apart)])])
    with pytest.raises(RouteError, match="short"):
        routed(kit, [Connection("a", [pin_at(1000, 3000)]),
                     Connection("b", [pin_at(3000, 3000 + apart - kit.grid_nm)])])


def test_pin_on_a_layer_the_kit_does_not_route_is_refused():
    kit = load_kit("sky130")
    with pytest.raises(RouteError, match="pin on metal3, which the kit table does not route from"):
        routed(kit, [Connection("a", [pin_at(1000, 3000, layer="metal3")])])


def test_pin_beyond_its_trunk_is_unreachable():
    kit = load_kit("sky130")
    with pytest.raises(RouteError, match="cannot be reached"):
        routed(kit, [Connection("a", [pin_at(12000, 3000)])])


def test_net_without_a_lane_is_unreachable():
    kit = load_kit("sky130")
    with pytest.raises(RouteError, match="net 'c' has no trunk lane"):
        routed(kit, [Connection("c", [pin_at(1000, 3000)])])


def test_net_without_pins_is_refused():
    kit = load_kit("sky130")
    with pytest.raises(RouteError, match="net 'a' has no pin"):
        routed(kit, [Connection("a", [])])


def test_current_too_large_for_the_channel_is_refused():
    kit = load_kit("sky130")
    with pytest.raises(RouteError, match="wider than"):
        routed(kit, [Connection("a", [pin_at(1000, 3000, 5e-3)])])


def test_net_without_a_port_is_one_track_between_its_pins():
    kit = load_kit("sky130")
    drawing, cell, result = routed(kit, [Connection("mid", [pin_at(1000, 3000, 20e-6), pin_at(5000, 3000, 20e-6)],
                                                    port=False)])
    assert [strap.layer for strap in result.straps] == ["metal2"]
    track = result.straps[0]
    assert (track.box[0], track.box[2]) == (1000, 5290) and track.current_a == pytest.approx(20e-6)
    assert "mid" not in result.ports and region(drawing, cell, "via2").is_empty()


def test_net_without_a_port_across_two_rows_is_refused():
    kit = load_kit("sky130")
    with pytest.raises(RouteError, match="no port and its pins lie in 2 rows"):
        routed(kit, [Connection("mid", [pin_at(1000, 3000), pin_at(5000, 4000)], port=False)])
