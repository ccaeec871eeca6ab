# ----------------------------------------------------------------------
# test_characterise.py    Measurements of the characteriser
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from axstil import library, spice
from axstil.characterise import bench, edge, measure, plan
from axstil.characterise import liberty as writer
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
    assert measure.integral(TIMES, RAMP, 1.5, 3.5) == pytest.approx(1.75)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIMES, RAMP, 3.0, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIMES, RAMP, 5.0, 6.0)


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

@pytest.mark.parametrize("delays, expected", [({"B0": 1.0, "B1": 2.0}, ["B1"]), ({"B0": 2.0, "B1": 1.0}, ["B0"])])
def test_slowest_side_state_in_either_order(delays, expected):
    assert measure.near_slowest(delays, 0.0) == expected


def test_no_side_state_fails():
    with pytest.raises(measure.MeasureError):
        measure.near_slowest({}, 0.01)


@pytest.mark.parametrize("other, tied", [(0.9901, True), (0.9899, False)])
def test_side_state_just_inside_one_percent_is_tied(other, tied):
    for delays in ({"B0": 1.0, "B1": other}, {"B0": other, "B1": 1.0}):
        assert (measure.near_slowest(delays, 0.01) == ["B0", "B1"]) == tied


@pytest.mark.parametrize("other, tied", [(-1.0099, True), (-1.0101, False)])
def test_negative_delays_tie_on_their_size(other, tied):
    assert measure.near_slowest({"B0": -1.0}, 0.01) == ["B0"]
    for delays in ({"B0": -1.0, "B1": other}, {"B0": other, "B1": -1.0}):
        assert (measure.near_slowest(delays, 0.01) == ["B0", "B1"]) == tied


def test_fewest_side_states_that_meet_every_tie():
    groups = [["B0C1"], ["B0C1", "B1C0"], ["B1C0", "B1C1"], ["B1C1"]]
    assert measure.fewest(groups) == ["B0C1", "B1C1"]
    assert measure.fewest(list(reversed(groups))) == ["B0C1", "B1C1"]
    assert measure.fewest([["B1C0", "B0C1"]]) == ["B0C1"]


def test_tie_with_no_side_state_fails():
    with pytest.raises(measure.MeasureError):
        measure.fewest([["B0"], []])
    with pytest.raises(measure.MeasureError):
        measure.fewest([])


# ----------------------------------------------------------------------
# Switching energy against the window
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["axs_nand2_scmos_1", "axs_nand2_pseudo_1"])
def test_nand2_energy_moves_less_than_5_percent_with_window_doubled(tmp_path, name):
    netlist = Path("build/extracted") / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make extract first")
    corner = spice.corners()[0]
    cell = bench.Cell(library.get(name), f"cells/{name}.cdl", netlist)
    standby = bench.standby(cell, corner, tmp_path / "standby")
    run = bench.Run("A", (("B", 1),), 0.174, 0.039)
    _, needs = bench.probe(cell, corner, [run], tmp_path / "probe", standby)
    window = bench.window(needs[run])
    short, _ = bench.simulate(cell, corner, run, tmp_path / "short", standby, window)
    long, _ = bench.simulate(cell, corner, run, tmp_path / "long", standby, 2 * window)
    cycle = sum(half.energy for half in short)
    assert cycle > 0
    assert abs(sum(half.energy for half in long) - cycle) < 0.05 * cycle
    assert all(half.energy > 0 for half in short + long)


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
    run = bench.Run("A", (("B", 1),), 0.174, 0.039)
    rising = bench.Half({"X": ("rise", 1e-10, 2e-10, 0.0, 1.2), "Y": ("fall", 1e-10, 2e-10, 1.2, 0.0)}, 8e-15, {})
    falling = bench.Half({"X": ("fall", 1e-10, 2e-10, 1.2, 0.0), "Y": ("rise", 1e-10, 2e-10, 0.0, 1.2)}, 6e-15, {})
    result = plan.Result("axs_and2_dcvsl_1", spice.corners()[0], [0.174], [0.039], [], {run: [rising, falling]},
                         {}, {}, {})
    x = writer.arc_tables(result, plan.Arc("A", "X", "positive_unate", {"rise": [run.side], "fall": [run.side]}))
    y = writer.arc_tables(result, plan.Arc("A", "Y", "negative_unate", {"rise": [run.side], "fall": [run.side]}))
    assert x["rise"][2][0][0] + y["fall"][2][0][0] == pytest.approx(8e-3)
    assert x["fall"][2][0][0] + y["rise"][2][0][0] == pytest.approx(6e-3)


# ----------------------------------------------------------------------
# Energy of each edge
# ----------------------------------------------------------------------

def pulse(times, begin, end, charge):
    """A current that carries charge evenly over [begin, end]."""
    return [charge / (end - begin) if begin <= time <= end else 0.0 for time in times]


def synthetic(first_charge, second_charge, input_charge, load=0.039e-12, vdd=1.2, low=0.0):
    """A NAND2 run whose currents obey KCL: Y falls in the first half and rises in the second.

    VDD delivers first_charge while Y falls and the load charge plus
    second_charge while it rises; A delivers input_charge on its rising
    edge and takes it back on its falling one; VSS takes the rest.
    """
    run = bench.Run("A", (("B", 1),), 0.174, load * 1e12)
    start, length, second, stop = [value * 1e-9 for value in bench.timing(run, 1.0)]
    rising, _, _ = bench.waveforms(run, 1.0, vdd)
    fields = rising.split()
    edge_times = [float(value.rstrip("n")) * 1e-9 for value in fields[0::2]] + [stop]
    edge_volts = [float(value) for value in fields[1::2]] + [0.0]
    times = sorted(set([index * stop / 4000 for index in range(4001)] + edge_times))
    volts = [measure.value_at(edge_times, edge_volts, time) for time in times]
    fall = (start + length / 2, start + length / 2 + 0.2e-9)
    rise = (second + length / 2, second + length / 2 + 0.2e-9)
    output = [vdd if time < fall[0] else low if time < rise[0] else vdd for time in times]
    swing = load * vdd
    supply = [a + b for a, b in zip(pulse(times, *fall, first_charge), pulse(times, *rise, swing + second_charge))]
    source = [a + b for a, b in zip(pulse(times, start, start + length, input_charge),
                                    pulse(times, second, second + length, -input_charge))]
    ground = [a + b + c for a, b, c in zip(pulse(times, *fall, first_charge + swing), source,
                                           pulse(times, *rise, second_charge))]
    wave = {"time": times, "v(in_a)": volts, "v(out_y)": output, "i(vvdd)": [-value for value in supply],
            "i(vvss)": ground, "i(v_a)": [-value for value in source], "i(v_b)": [0.0] * len(times)}
    # energy the input source delivers on each of its edges, by hand
    delivered = [sum(0.5 * (v0 * i0 + v1 * i1) * (t1 - t0) for t0, t1, v0, v1, i0, i1
                     in zip(times, times[1:], volts, volts[1:], source, source[1:]) if low <= t0 and t1 <= high)
                 for low, high in ((start, second), (second, stop))]
    return run, wave, delivered


def standby(high, low, levels=(1.2, 0.0)):
    """A NAND2 standby with Y high at A=0, B=1 and low at A=1, B=1."""
    return bench.Standby({}, {"01": high, "11": low}, {"01": {"Y": levels[0]}, "11": {"Y": levels[1]}})


@pytest.mark.parametrize("first, second", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_each_half_keeps_its_own_energy_with_the_load_split_evenly(first, second):
    cell = bench.Cell(library.get("axs_nand2_scmos_1"), "cells/axs_nand2_scmos_1.cdl", NETLIST)
    corner = spice.corners()[0]
    run, wave, delivered = synthetic(first, second, 1.5e-15)
    halves, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0))
    assert halves[0].energy == pytest.approx(corner.vdd * first + delivered[0], rel=1e-3)
    assert halves[1].energy == pytest.approx(corner.vdd * second + delivered[1], rel=1e-3)
    assert halves[0].edges["Y"][0] == "fall" and halves[1].edges["Y"][0] == "rise"


@pytest.mark.parametrize("level, settles", [(0.1, True), (0.1 + 0.013, False), (0.0, False)])
def test_ratioed_output_settles_at_its_op_level(level, settles):
    cell = bench.Cell(library.get("axs_nand2_scmos_1"), "cells/axs_nand2_scmos_1.cdl", NETLIST)
    corner = spice.corners()[0]
    run, wave, _ = synthetic(2e-15, 2e-15, 0.0, low=0.1)
    if settles:
        halves, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0, (1.2, level)))
        assert halves[0].edges["Y"][4] == pytest.approx(0.1)
    else:
        with pytest.raises(measure.MeasureError, match="has not settled"):
            bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0, (1.2, level)))


def test_standby_without_an_output_level_fails(tmp_path, monkeypatch):
    cell = bench.Cell(library.get("axs_nand2_scmos_1"), "cells/axs_nand2_scmos_1.cdl", NETLIST)
    printed = "".join(f"supply_{label} = 1e-12\npower_{label} = 1e-12\nlevel_{label}_y = 1.2\n"
                      for label in ("00", "01", "10", "11"))
    monkeypatch.setattr(spice, "run", lambda text, folder: printed)
    assert bench.standby(cell, spice.corners()[0], tmp_path).levels["11"]["Y"] == 1.2
    monkeypatch.setattr(spice, "run", lambda text, folder: printed.replace("level_11_y = 1.2\n", ""))
    with pytest.raises(measure.MeasureError, match="level_11_y"):
        bench.standby(cell, spice.corners()[0], tmp_path)


def test_static_power_is_taken_out_per_state():
    cell = bench.Cell(library.get("axs_nand2_scmos_1"), "cells/axs_nand2_scmos_1.cdl", NETLIST)
    corner = spice.corners()[0]
    run, wave, _ = synthetic(2e-15, 2e-15, 0.0)
    quiet, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0))
    leaky, _ = bench.halves(cell, corner, run, 1.0, wave, standby(1e-6, 3e-6))
    start, _, second, _ = [value * 1e-9 for value in bench.timing(run, 1.0)]
    moment = start + edge.shape().lead * run.slew * 1e-9
    assert quiet[0].energy - leaky[0].energy == pytest.approx(1e-6 * (moment - start) + 3e-6 * (second - moment))


# ----------------------------------------------------------------------
# Pin capacitance from its own edges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rising, falling", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_rise_and_fall_capacitance_from_their_own_edges(rising, falling):
    vdd = 1.2
    first = bench.Half({}, 0.0, {"A": rising * vdd, "A_N": -falling * vdd * 1.1})
    second = bench.Half({}, 0.0, {"A": -falling * vdd, "A_N": rising * vdd * 1.1})
    assert plan.capacitance(first, second, "A", vdd) == pytest.approx((rising, falling))
    assert plan.capacitance(second, first, "A_N", vdd) == pytest.approx((1.1 * rising, 1.1 * falling))


def test_plan_takes_capacitance_of_the_pin_and_its_complement_from_their_own_halves():
    corner = spice.corners()[0]
    each = plan.Plan.__new__(plan.Plan)
    each.name, each.corner, each.slews, each.loads = "axs_and2_dcvsl_1", corner, [0.0186, 0.174, 2.5074], [0.001, 0.039, 0.3]
    side = (("B", 1),)
    first = bench.Half({}, 0.0, {"A": 2e-15 * corner.vdd, "A_N": -5e-15 * corner.vdd})
    second = bench.Half({}, 0.0, {"A": -3e-15 * corner.vdd, "A_N": 7e-15 * corner.vdd})
    other = bench.Half({}, 0.0, {"A": 9e-15 * corner.vdd, "A_N": 9e-15 * corner.vdd})
    # capacitance comes from the middle slew at the smallest load only
    each.runs = {bench.Run("A", side, 0.174, 0.001): [first, second],
                 bench.Run("A", side, 0.174, 0.039): [other, other]}
    each.arcs = [plan.Arc("A", "X", "positive_unate", {"rise": [side], "fall": [side]})]
    each.standby = bench.Standby({}, {}, {})
    found = each.result().capacitance
    assert found["A"] == pytest.approx((2e-15, 3e-15))
    assert found["A_N"] == pytest.approx((7e-15, 5e-15))


# ----------------------------------------------------------------------
# Probe points and settling times
# ----------------------------------------------------------------------

NEEDS = {(0.0186, 0.001): 0.1, (0.0186, 0.3): 10.0, (2.5074, 0.001): 0.0, (2.5074, 0.3): 4.0}


def test_probe_points_are_the_four_grid_corners():
    assert plan.probe_points([1, 2, 3], [10, 20, 30]) == [(1, 10), (1, 30), (3, 10), (3, 30)]


@pytest.mark.parametrize("slew, load, expected", [
    (0.0186, 0.001, 0.1), (0.0186, 0.3, 10.0), (2.5074, 0.001, 0.0), (2.5074, 0.3, 4.0),
    (0.0186, 0.1505, 5.05), (2.5074, 0.1505, 2.0), (1.263, 0.3, 10.0 + (1.263 - 0.0186) / (2.5074 - 0.0186) * -6.0),
])
def test_settling_time_is_interpolated_between_the_probes(slew, load, expected):
    assert plan.interpolate(NEEDS, slew, load) == pytest.approx(expected)


def test_settling_time_follows_unequal_probes_in_both_orders():
    other = {0.001: 0.3, 0.3: 0.001}
    swapped = {(slew, load): NEEDS[(slew, other[load])] for slew, load in NEEDS}
    assert plan.interpolate(NEEDS, 0.0186, 0.25) > plan.interpolate(NEEDS, 0.0186, 0.05)
    assert plan.interpolate(swapped, 0.0186, 0.25) < plan.interpolate(swapped, 0.0186, 0.05)


def test_measured_run_gets_the_margin_and_never_less_than_the_floor():
    assert bench.window(10.0) == pytest.approx(cfg.SETTLE_MARGIN * 10.0)
    assert bench.window(0.0) == cfg.SETTLE_NS


def test_probe_that_never_settles_fails(tmp_path, monkeypatch):
    cell = bench.Cell(library.get("axs_nand2_scmos_1"), "cells/axs_nand2_scmos_1.cdl", NETLIST)
    run = bench.Run("A", (("B", 1),), 0.174, 0.039)

    def unsettled(cell, corner, runs, folder, standby, settles, steps):
        return {}, {}, {run: "Y has not settled" for run in runs}

    monkeypatch.setattr(bench, "session", unsettled)
    with pytest.raises(measure.MeasureError, match="has not settled"):
        bench.probe(cell, spice.corners()[0], [run], tmp_path, {})


# ----------------------------------------------------------------------
# Liberty names of each edge
# ----------------------------------------------------------------------

def test_liberty_writes_each_edge_and_capacitance_under_its_own_name():
    from axstil import liberty as reader
    corner = spice.corners()[0]
    slews, loads = cfg.grid(1)
    runs, arcs = {}, []
    for pin, other in (("A", "B"), ("B", "A")):
        side = ((other, 1),)
        falling = bench.Half({"Y": ("fall", 2e-11, 3e-11, 1.2, 0.0)}, 4e-15, {})
        rising = bench.Half({"Y": ("rise", 1e-11, 5e-11, 0.0, 1.2)}, 7e-15, {})
        runs.update({bench.Run(pin, side, slew, load): [falling, rising] for slew in slews for load in loads})
        arcs.append(plan.Arc(pin, "Y", "negative_unate", {"rise": [side], "fall": [side]}))
    power = {"00": 1e-11, "01": 2e-11, "10": 3e-11, "11": 4e-11}
    result = plan.Result("axs_nand2_scmos_1", corner, slews, loads, arcs, runs, {}, power,
                         {"A": (2e-15, 3e-15), "B": (3e-15, 2e-15)})
    cell = reader.parse(writer.write([result], {"axs_nand2_scmos_1": 7.0})).cells["axs_nand2_scmos_1"]
    assert (cell.pins["A"].rise_capacitance, cell.pins["A"].fall_capacitance) == pytest.approx((0.002, 0.003))
    assert (cell.pins["B"].rise_capacitance, cell.pins["B"].fall_capacitance) == pytest.approx((0.003, 0.002))
    for found in cell.pins["Y"].powers:
        assert found.tables["rise_power"].values[0][0] == pytest.approx(0.007)
        assert found.tables["fall_power"].values[-1][-1] == pytest.approx(0.004)
    for found in cell.pins["Y"].timings:
        assert found.tables["cell_rise"].values[0][0] == pytest.approx(0.01)
        assert found.tables["cell_fall"].values[0][0] == pytest.approx(0.02)
        assert found.tables["rise_transition"].values[0][0] == pytest.approx(0.05)
        assert found.tables["fall_transition"].values[0][0] == pytest.approx(0.03)
