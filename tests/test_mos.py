# ----------------------------------------------------------------------
# test_mos.py    Mos PCell drawing and limit tests
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from axstil import pcells, tech
from axstil.pcells import shapes
from axstil.pcells.shapes import LayoutError


def draw(**params):
    pcells.register()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("Mos", pcells.LIBRARY, params)
    layers = tech.load().layers
    return {name: [item.shape().dbbox().transformed(item.dtrans())
                   for item in cell.begin_shapes_rec(layout.layer(*layers[name])).each()]
            for name in ("Activ", "GatPoly", "Cont", "pSD")}


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("params, message", [
    (dict(w=0.295),                      "least contacted width"),
    (dict(l=0.125),                      "Gat.a"),
    (dict(fingers=2, contacts="10"),     "contacts"),
    (dict(fingers=2, contacts="1011"),   "contacts"),
])
def test_refused(params, message):
    with pytest.raises(LayoutError, match=message):
        shapes.Mos(**params).check(tech.load())


def test_narrow_draws_nothing():
    assert draw(w=0.295)["Activ"] == []


def test_least_width():
    boxes = draw(w=0.30)
    assert [box.height() for box in boxes["Activ"]] == [pytest.approx(0.30)]
    assert len(boxes["Cont"]) == 2


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def test_two_fingers():
    boxes = draw(w=0.30, fingers=2, contacts="101")
    assert len(boxes["Cont"]) == 2
    assert [box.width() for box in boxes["GatPoly"]] == [pytest.approx(0.13)] * 2


@pytest.mark.parametrize("kind, count", [("p", 1), ("n", 0)])
def test_psd_only_for_p(kind, count):
    assert len(draw(type=kind)["pSD"]) == count


@pytest.mark.parametrize("width", [0.645, 0.665, 0.685, 0.755, 0.785, 0.805, 0.855, 0.875, 0.925, 1.095, 1.115])
def test_contact_rows_keep_their_spacing_at_odd_widths(width):
    from axstil import tech as kit
    rule = kit.load().rule
    rows = shapes.Mos(w=width).contact_rows(kit.load())
    for lower, upper in zip(rows, rows[1:]):
        assert upper - lower - rule("Cnt_a") >= rule("Cnt_b") - 1e-9
    assert rows[0] >= rule("Cnt_c") - 1e-9
    assert rows[-1] + rule("Cnt_a") <= width - rule("Cnt_c") + 1e-9
