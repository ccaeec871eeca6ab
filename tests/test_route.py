# ----------------------------------------------------------------------
# test_route.py    Router inside the rows of a cell
# ----------------------------------------------------------------------

import pytest

from axstil.cells import route


def bar(x, y1=1.0, y2=1.6):
    """A Metal1 pin bar 0.26 um wide, centred on x."""
    return [(x - 0.13, y1, x + 0.13, y2)]


def terminals(**nets):
    return {net: [route.Terminal(net, bar(x)) for x in xs] for net, xs in nets.items()}


def shapes(row, layer):
    return [box for _, box in (row.metal2 if layer == 2 else row.metal3)]


def clear(boxes):
    """True when every two boxes either touch (one net's own) or keep Mn.b."""
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            if not (route.apart(first, second) or route.overlap(first, second)):
                return False
    return True


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

def test_narrow_pin_has_no_landing():
    with pytest.raises(route.RouteError, match="no room for a Via1"):
        route.Terminal("A", [(1.0, 1.0, 1.16, 1.6)])


def test_landing_keeps_off_the_rail_bands():
    terminal = route.Terminal("A", [(0.87, 0.10, 1.13, 3.70)])
    bottom = min(landing[2] for landing in terminal.landings)
    top = max(landing[3] for landing in terminal.landings)
    assert bottom >= route.M2_BAND + route.CUT / 2 + route.ENDCAP - 1e-9
    assert top <= 3.78 - route.M2_BAND - route.CUT / 2 - route.ENDCAP + 1e-9


def test_pins_of_two_nets_closer_than_a_drop_fail():
    row = route.Row(4.8)
    with pytest.raises(route.RouteError, match="within 0.455 um"):
        row.route_all(terminals(P=[1.0, 3.0], Q=[1.40, 3.9]))


def test_pins_a_drop_apart_route():
    row = route.Row(4.8)
    row.route_all(terminals(P=[1.0, 3.0], Q=[1.455, 3.9]))
    assert len(row.metal3) == 2


def via_gaps(row, layer):
    """Centre distances of the cuts of one layer, each pair once."""
    places = [(x, y) for _, kind, x, y in row.vias if kind == layer]
    return [max(abs(x1 - x2), abs(y1 - y2)) for index, (x1, y1) in enumerate(places)
            for x2, y2 in places[index + 1:]]


@pytest.mark.parametrize("second, routes", [(1.02, True), (1.20, False), (1.30, False), (1.41, True)])
def test_columns_of_one_net_share_their_vias_or_keep_the_via_space(second, routes):
    # two pins of one net 0.02 um apart once left two Via2 merged 0.21 um wide
    row = route.Row(4.8)
    nets = {"P": [route.Terminal("P", bar(1.0)), route.Terminal("P", bar(second))]}
    if not routes:
        with pytest.raises(route.RouteError, match="within 0.41 um of its own net's"):
            row.route_all(nets)
        return
    row.route_all(nets)
    for layer in ("Via1", "Via2"):
        assert all(gap < 1e-9 or gap >= route.CUT + route.CUT_SPACE - 1e-9 for gap in via_gaps(row, layer))


# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

def test_nets_that_overlap_take_two_tracks_and_keep_spacing():
    row = route.Row(4.8)
    row.route_all(terminals(P=[0.6, 3.4], Q=[1.2, 4.0]))
    assert len(row.tracks) == 2
    assert clear(shapes(row, 2)) and clear(shapes(row, 3))


def test_nets_end_to_end_share_a_track():
    row = route.Row(6.0)
    row.route_all(terminals(P=[0.6, 1.6], Q=[2.6, 3.6]))
    assert row.tracks == {route.TRACKS[0]}


def test_tracks_start_at_the_rail_bands():
    row = route.Row(6.0)
    row.route_all(terminals(P=[0.6, 5.0], Q=[1.1, 4.0], R=[1.6, 3.0]))
    assert sorted(row.tracks) == sorted(route.TRACKS[:3])
    for _, box in row.metal3:
        assert box[1] >= route.M3_BAND - 1e-9 and box[3] <= 3.78 - route.M3_BAND + 1e-9
    for _, box in row.metal2:
        assert box[1] >= route.M2_BAND - 1e-9 and box[3] <= 3.78 - route.M2_BAND + 1e-9


def test_more_nets_than_tracks_fail():
    nets = {f"N{k}": [route.Terminal(f"N{k}", bar(0.6 + 0.46 * k)),
                      route.Terminal(f"N{k}", bar(6.0 + 0.46 * k))] for k in range(len(route.TRACKS) + 1)}
    row = route.Row(12.0)
    with pytest.raises(route.RouteError, match="no Metal3 track is free"):
        row.route_all(nets)


def test_short_wires_reach_the_least_area():
    row = route.Row(4.8)
    row.route_all(terminals(P=[1.0, 1.6]))
    for _, box in row.metal2 + row.metal3:
        if box[2] - box[0] < 0.25:
            assert box[3] - box[1] >= route.LENGTH - 0.006
        if box[3] - box[1] < 0.25 and box[2] - box[0] > 0.25:
            assert box[2] - box[0] >= route.LENGTH - 0.006 or (box[2] - box[0]) * (box[3] - box[1]) < 0.1


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def test_crossing_goes_where_it_adds_least_wire():
    nets = {"P": [(1.0, 2.0), (1.0, 2.0)]}
    assert route.assign(nets, [5.0, 1.5]) == {"P": 1.5}
    assert route.assign(nets, [1.5, 5.0]) == {"P": 1.5}


def test_two_crossings_keep_their_pitch():
    nets = {"P": [(1.0, 1.0), (1.0, 1.0)], "Q": [(1.2, 1.2), (1.2, 1.2)]}
    chosen = route.assign(nets, route.places([(0.9, 3.0)]))
    assert abs(chosen["P"] - chosen["Q"]) >= 0.48 - 1e-9


def test_crossing_keeps_a_drop_from_another_pin():
    nets = {"P": [(2.0, 2.0), (2.0, 2.0)]}
    chosen = route.assign(nets, route.places([(1.0, 3.0)]), landings=[("Q", 1.975, 2.025)])
    assert abs(chosen["P"] - 2.0) >= route.DROP - 1e-9


def test_too_few_places_fail():
    nets = {"P": [(1.0, 1.0), (1.0, 1.0)], "Q": [(1.2, 1.2), (1.2, 1.2)]}
    with pytest.raises(route.RouteError, match="no room for a crossing"):
        route.assign(nets, [1.0, 1.2])
