# ----------------------------------------------------------------------
# test_characterise.py    Measurements of the characteriser
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from axstil import library, spice
from axstil.characterise import bench, measure
from axstil.characterise import settings as cfg

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]
RAMP = [0.0, 0.0, 1.0, 1.0, 0.0]
NETLIST = Path("build/extracted/axs_nand2_scmos_1.spice")


# ----------------------------------------------------------------------
# Crossings and windows
# ----------------------------------------------------------------------

def test_crossing_inside_window():
    assert measure.crossing(TIMES, RAMP, 0.5, "rise", 0.0, 4.0) == pytest.approx(1.5)
    assert measure.crossing(TIMES, RAMP, 0.5, "fall", 0.0, 4.0) == pytest.approx(3.5)


@pytest.mark.parametrize("start, end", [(2.0, 4.0), (0.0, 1.4), (1.6, 2.0)])
def test_crossing_outside_window_fails(start, end):
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIMES, RAMP, 0.5, "rise", start, end)


def test_edge_never_reaching_upper_threshold_fails():
    with pytest.raises(measure.MeasureError):
        measure.edge(TIMES, [0.0, 0.0, 0.7, 0.7, 0.7], 1.0, "rise", 0.0, 4.0)


def test_integral_of_a_step():
    assert measure.integral(TIMES, RAMP, 2.0, 3.0) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIMES, RAMP, 3.0, 3.0)


def test_settled_just_past_one_percent():
    assert measure.settled([0.0, 1.0], [1.0, 0.9895], 1.0, 1, 1.0, 0.011)
    assert not measure.settled([0.0, 1.0], [1.0, 0.9895], 1.0, 1, 1.0, 0.01)


# ----------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------

def test_wrdata_reads_pairs_of_columns():
    columns = measure.read_wrdata(" 0 1 0 2\n 1 3 1 4\n", ["v(a)", "i(b)"])
    assert columns["time"] == [0.0, 1.0] and columns["i(b)"] == [2.0, 4.0]


@pytest.mark.parametrize("text", [" 0 1 0\n 1 3 1 4\n", " 0 1 0 x\n 1 3 1 4\n", " 0 1 0 nan\n 1 3 1 4\n", ""])
def test_garbled_wrdata_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(text, ["v(a)", "i(b)"])


def test_garbled_printed_figure_fails():
    with pytest.raises(spice.SpiceError):
        spice.figures("supply_00 = 1.2.3\n", "supply_")


def test_missing_netlist_fails(tmp_path):
    corner = spice.corners()[0]
    with pytest.raises(spice.SpiceError, match="not found"):
        spice.deck("t", corner, [tmp_path / "none.spice"], "")


# ----------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------

@pytest.mark.parametrize("delays, expected", [({"B0": 1.0, "B1": 2.0}, "B1"), ({"B0": 2.0, "B1": 1.0}, "B0")])
def test_slowest_side_state_in_either_order(delays, expected):
    assert measure.slowest(delays) == expected


def test_no_side_state_fails():
    with pytest.raises(measure.MeasureError):
        measure.slowest({})


# ----------------------------------------------------------------------
# Switching energy against the window
# ----------------------------------------------------------------------

def test_nand2_energy_moves_less_than_5_percent_with_window_doubled(tmp_path, monkeypatch):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make extract first")
    corner = spice.corners()[0]
    cell = bench.Cell(library.get("axs_nand2_scmos_1"), "cells/axs_nand2_scmos_1.cdl", NETLIST)
    standby, _ = bench.standby(cell, corner, tmp_path / "standby")
    run = bench.Run("A", (("B", 1),), 0.174, 0.039)
    window = cfg.SETTLE_NS + cfg.SETTLE_NS_PER_PF * run.load
    short, _ = bench.simulate(cell, corner, run, tmp_path / "short", standby, window)
    long, _ = bench.simulate(cell, corner, run, tmp_path / "long", standby, 2 * window)
    cycle = sum(half.energy for half in short)
    assert cycle > 0
    assert abs(sum(half.energy for half in long) - cycle) < 0.05 * cycle


# ----------------------------------------------------------------------
# Cases of the second plan review
# ----------------------------------------------------------------------

def test_every_output_carries_the_arc_load():
    cell = bench.Cell(library.get("axs_and2_dcvsl_1"), "cells/axs_and2_dcvsl_1.cdl", NETLIST)
    run = bench.Run("A", (("B", 1),), 0.174, 0.3)
    text, _ = bench.transient_deck(cell, spice.corners()[0], [run], [1.0])
    assert "C_X out_x 0 0.3p" in text and "C_Y out_y 0 0.3p" in text
    assert "alter c_x = 0.3p" in text and "alter c_y = 0.3p" in text


def test_cell_energy_is_shared_once_among_switching_outputs():
    from axstil.characterise import liberty as writer
    from axstil.characterise import plan
    run = bench.Run("A", (("B", 1),), 0.174, 0.039)
    rising = bench.Half({"X": ("rise", 1e-10, 2e-10, 0.0, 1.2), "Y": ("fall", 1e-10, 2e-10, 1.2, 0.0)}, 8e-15, {})
    falling = bench.Half({"X": ("fall", 1e-10, 2e-10, 1.2, 0.0), "Y": ("rise", 1e-10, 2e-10, 0.0, 1.2)}, 6e-15, {})
    result = plan.Result("axs_and2_dcvsl_1", spice.corners()[0], [0.174], [0.039], [], {run: [rising, falling]},
                         {}, {}, {})
    x = writer.arc_tables(result, plan.Arc("A", "X", "positive_unate", {"rise": [run.side], "fall": [run.side]}))
    y = writer.arc_tables(result, plan.Arc("A", "Y", "negative_unate", {"rise": [run.side], "fall": [run.side]}))
    assert x["rise"][2][0][0] + y["fall"][2][0][0] == pytest.approx(8e-3)
    assert x["fall"][2][0][0] + y["rise"][2][0][0] == pytest.approx(6e-3)
