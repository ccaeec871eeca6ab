# ----------------------------------------------------------------------
# test_route.py    Metal2 and Metal3 router inside a cell
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from axstil.cells import route


def bar(x, y1, y2):
    """A Metal1 pin bar 0.26 um wide, centred on x."""
    return [db.DBox(x - 0.13, y1, x + 0.13, y2)]


def test_two_nets_that_cross_are_both_routed():
    router = route.Router(4.32, 7.56)
    nets = {"P": [bar(0.96, 1.0, 1.5), bar(2.88, 5.6, 6.4)],
            "Q": [bar(2.88, 1.0, 1.5), bar(0.96, 5.6, 6.4)]}
    router.route_all(nets)
    first, second = router.paths["P"][0], router.paths["Q"][0]
    assert not first & second


def test_pin_off_the_grid_fails():
    router = route.Router(4.32, 7.56)
    nets = {"P": [bar(0.96, 1.0, 1.5), [db.DBox(1.10, 1.0, 1.30, 1.5)]]}
    with pytest.raises(route.RouteError, match="no Via1 access"):
        router.route_all(nets)


def test_wire_ends_of_other_nets_keep_a_node_apart():
    router = route.Router(4.32, 7.56)
    router.owner[(0, 2, 5)] = "P"
    assert not router.free("Q", (0, 2, 6))
    assert router.free("Q", (0, 2, 7))
    assert router.free("Q", (0, 3, 5))


def test_walled_in_pin_fails():
    router = route.Router(1.44, 7.56)
    nets = {"P": [bar(0.48, 1.0, 1.5), bar(0.48, 6.0, 6.5)],
            "Q": [bar(0.96, 1.0, 7.0), bar(0.96, 0.5, 0.9)]}
    for j in router.rows:
        for i in router.columns:
            if j == 8:
                router.owner[(0, i, j)] = "W"
                router.owner[(1, i, j)] = "W"
    with pytest.raises(route.RouteError):
        router.route("P", nets["P"])
