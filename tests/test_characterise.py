# ----------------------------------------------------------------------
# test_characterise.py    Measurements of the characteriser
# ----------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from axstil import cdl, library, spice
from axstil.characterise import bench, edge, measure, plan
from axstil.characterise import liberty as writer
from axstil.characterise import settings as cfg
from builders import NAND2, nand2_library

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

@pytest.mark.parametrize("values, expected", [
    ([1.2, 1.2, 0.0, 0.0, 0.0], 1.0 + (1.2 - 0.012) / 1.2),   # falls through the band within one step
    ([1.2, 0.6, 0.006, 0.0, 0.0], 1.0 + (0.6 - 0.012) / (0.6 - 0.006)),
    ([1.2, 0.6, 0.3, 0.1, 0.05], 4.0),                     # still outside at the end
    ([0.0, 0.0, 0.0, 0.0, 0.0], 0.0),
])
def test_settling_enters_the_band_between_samples(values, expected):
    assert measure.settling(TIMES, values, 1.2, 0, 0.0, 4.0, 0.01) == pytest.approx(expected)


def test_settling_around_a_ratioed_level():
    values = [1.2, 0.5, 0.11, 0.1, 0.1]
    assert measure.settling(TIMES, values, 1.2, 0, 0.0, 4.0, 0.01, level=0.1) == pytest.approx(1.0 + (0.4 - 0.012) / 0.39)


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
    assert "save all @c_x[i] @c_y[i]" in text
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


@pytest.mark.parametrize("energy, written", [(0.99e-18, 0.0), (-0.99e-18, 0.0), (1.01e-18, 1.01e-6),
                                             (-1.01e-18, -1.01e-6)])
def test_energy_under_the_floor_is_written_as_zero(energy, written):
    # one output, so the whole half goes to it
    run = bench.Run("A", (("B", 1),), 0.174, 0.039)
    half = bench.Half({"Y": ("fall", 1e-10, 2e-10, 1.2, 0.0)}, energy, {})
    other = bench.Half({"Y": ("rise", 1e-10, 2e-10, 0.0, 1.2)}, 5e-15, {})
    result = plan.Result("axs_nand2_scmos_1", spice.corners()[0], [0.174], [0.039], [], {run: [half, other]},
                         {}, {}, {})
    tables = writer.arc_tables(result, plan.Arc("A", "Y", "negative_unate", {"rise": [run.side], "fall": [run.side]}))
    assert cfg.ENERGY_FLOOR == 1e-18
    assert tables["fall"][2][0][0] == pytest.approx(written, abs=1e-12)
    assert tables["rise"][2][0][0] == pytest.approx(5e-3)


# ----------------------------------------------------------------------
# Energy of each edge
# ----------------------------------------------------------------------

def pulse(times, begin, end, charge):
    """A current that carries charge evenly over [begin, end]."""
    return [charge / (end - begin) if begin <= time <= end else 0.0 for time in times]


def ramp(times, begin, end, first, last):
    """A level that moves from first to last in a straight line over [begin, end]."""
    return [first if time < begin else last if time > end else first + (last - first) * (time - begin) / (end - begin)
            for time in times]


def grid(run):
    """Sample times of a synthetic run, with its input edges and half windows."""
    start, length, second, stop = [value * 1e-9 for value in bench.timing(run, 1.0)]
    times = [index * stop / 4000 for index in range(4001)]
    return times, start, length, second, stop


def synthetic(first_charge, second_charge, input_charge, load=0.039e-12, vdd=1.2, low=0.0, coupled=0.0):
    """A NAND2 run whose currents obey KCL: Y falls in the first half and rises in the second.

    VDD delivers first_charge while Y falls and the load charge plus
    second_charge while it rises; A delivers input_charge on its rising
    edge and takes it back on its falling one; VSS takes the rest. A share
    coupled of the rising load charge comes from A instead of VDD.
    """
    run = bench.Run("A", (("B", 1),), 0.174, load * 1e12)
    times, start, length, second, stop = grid(run)
    fall = (start + length / 2, start + length / 2 + 0.2e-9)
    rise = (second + length / 2, second + length / 2 + 0.2e-9)
    output = [a if time < rise[0] else b for time, a, b in zip(times, ramp(times, *fall, vdd, low),
                                                              ramp(times, *rise, low, vdd))]
    swing = load * (vdd - low)
    supply = [a + b for a, b in zip(pulse(times, *fall, first_charge),
                                    pulse(times, *rise, (1 - coupled) * swing + second_charge))]
    source = [a + b for a, b in zip(pulse(times, start, start + length, input_charge),
                                    pulse(times, second, second + length, -input_charge))]
    ground = [a + b + c for a, b, c in zip(pulse(times, *fall, first_charge + swing), source,
                                           pulse(times, *rise, second_charge))]
    source = [a + b for a, b in zip(source, pulse(times, *rise, coupled * swing))]
    charge = [b - a for a, b in zip(pulse(times, *fall, swing), pulse(times, *rise, swing))]
    wave = {"time": times, "v(out_y)": output, "i(vvdd)": [-value for value in supply],
            "i(vvss)": ground, "i(v_a)": [-value for value in source], "i(v_b)": [0.0] * len(times),
            "@c_y[i]": charge}
    return run, wave


def standby(high, low, levels=(1.2, 0.0)):
    """A NAND2 standby with Y high at A=0, B=1 and low at A=1, B=1; high and low are VDD currents in A."""
    return bench.Standby({"01": high, "11": low}, {}, {"01": {"Y": levels[0]}, "11": {"Y": levels[1]}})


def nand2():
    return bench.Cell(library.get("axs_nand2_scmos_1"), "cells/axs_nand2_scmos_1.cdl", NETLIST)


@pytest.mark.parametrize("first, second", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_each_half_keeps_its_own_supply_energy(first, second):
    cell, corner = nand2(), spice.corners()[0]
    run, wave = synthetic(first, second, 1.5e-15)
    halves, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0))

    # The sampled pulses carry their stated charges only to about 0.05%.
    # The second half of the (5, 2) fJ case nets 2.4 fJ against 1.35 fJ,
    # which makes that 0.18%, so each charge is taken as its samples carry it.
    times, start, _, middle, stop = grid(run)
    load = measure.integral(times, wave["@c_y[i]"], middle, stop)
    supplied = [-measure.integral(times, wave["i(vvdd)"], start, middle),
                -measure.integral(times, wave["i(vvdd)"], middle, stop) - load]
    assert supplied == pytest.approx([first, second], rel=1e-3, abs=0)

    # the PMOS share of the input charge is handed back to each half
    returned = [-corner.vdd * cell.shares["A"] * measure.integral(times, wave["i(v_a)"], begin, end)
                for begin, end in ((start, middle), (middle, stop))]
    assert returned == pytest.approx([corner.vdd * 0.75 * 1.5e-15, -corner.vdd * 0.75 * 1.5e-15], rel=1e-3, abs=0)
    assert halves[0].energy == pytest.approx(corner.vdd * supplied[0] + returned[0], rel=1e-3, abs=0)
    assert halves[1].energy == pytest.approx(corner.vdd * supplied[1] + returned[1], rel=1e-3, abs=0)
    assert halves[0].edges["Y"][0] == "fall" and halves[1].edges["Y"][0] == "rise"


def test_rising_load_is_taken_off_no_faster_than_vdd_delivers():
    # VDD delivers 60% of the rising load charge and nothing else, A the rest
    cell, corner = nand2(), spice.corners()[0]
    run, wave = synthetic(2e-15, 0.0, 0.0, coupled=0.4)
    halves, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0))
    returned = corner.vdd * cell.shares["A"] * 0.4 * 0.039e-12 * 1.2
    assert halves[1].energy == pytest.approx(returned, rel=1e-3, abs=0)


@pytest.mark.parametrize("level, settles", [(0.1, True), (0.1 + 0.013, False), (0.0, False)])
def test_ratioed_output_settles_at_its_op_level(level, settles):
    cell, corner = nand2(), spice.corners()[0]
    run, wave = synthetic(2e-15, 2e-15, 0.0, low=0.1)
    if settles:
        halves, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0, (1.2, level)))
        assert halves[0].edges["Y"][4] == pytest.approx(0.1)
    else:
        with pytest.raises(measure.MeasureError, match="has not settled"):
            bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0, (1.2, level)))


def test_standby_without_an_output_level_fails(tmp_path, monkeypatch):
    cell = nand2()
    printed = "".join(f"supply_{label} = 1e-12\npower_{label} = 1e-12\nlevel_{label}_y = 1.2\n"
                      for label in ("00", "01", "10", "11"))
    monkeypatch.setattr(spice, "run", lambda text, folder: printed)
    assert bench.standby(cell, spice.corners()[0], tmp_path).levels["11"]["Y"] == 1.2
    monkeypatch.setattr(spice, "run", lambda text, folder: printed.replace("level_11_y = 1.2\n", ""))
    with pytest.raises(measure.MeasureError, match="level_11_y"):
        bench.standby(cell, spice.corners()[0], tmp_path)


@pytest.mark.parametrize("fraction", [0.99, 1.01])
def test_static_charge_is_taken_out_per_state_up_to_the_through_charge(fraction):
    # Y falls in the first half, and A=1, B=1 draws static current from the
    # input's 50% point, while VDD passes its charge through to VSS
    cell, corner = nand2(), spice.corners()[0]
    run, wave = synthetic(2e-15, 2e-15, 0.0)
    times, start, _, second, _ = grid(run)
    moment = start + edge.shape().lead * run.slew * 1e-9
    charge = measure.integral(times, [-value for value in wave["i(vvdd)"]], start, second)
    quiet, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0))
    leaky, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, fraction * charge / (second - moment)))
    taken = corner.vdd * min(fraction, 1.0) * charge
    assert quiet[0].energy - leaky[0].energy == pytest.approx(taken, rel=1e-6, abs=0)


def test_static_charge_of_the_old_state_runs_to_the_input_edge():
    cell, corner = nand2(), spice.corners()[0]
    run, wave = synthetic(2e-15, 2e-15, 0.0)
    start = grid(run)[1]
    moment = start + edge.shape().lead * run.slew * 1e-9
    quiet, _ = bench.halves(cell, corner, run, 1.0, wave, standby(0.0, 0.0))
    leaky, _ = bench.halves(cell, corner, run, 1.0, wave, standby(1e-7, 0.0))
    taken = corner.vdd * 1e-7 * (moment - start)
    assert quiet[0].energy - leaky[0].energy == pytest.approx(taken, rel=1e-6, abs=0)


def passing(supplied, handed, extra=1e-15, load=0.039e-12, vdd=1.2):
    """A DCVSPG run of A with B=1 whose currents obey KCL: X rises and Y falls in the first half.

    VDD delivers supplied and A hands on handed, which together charge X,
    and VDD delivers extra besides. A_N takes the charge of Y and all
    that is left. The second half mirrors the first.
    """
    run = bench.Run("A", (("B", 1),), 0.174, load * 1e12)
    times, start, length, second, stop = grid(run)
    first_edge = (start + length / 2, start + length / 2 + 0.2e-9)
    second_edge = (second + length / 2, second + length / 2 + 0.2e-9)
    rising = [a if time < second_edge[0] else b for time, a, b in zip(times, ramp(times, *first_edge, 0.0, vdd),
                                                                      ramp(times, *second_edge, vdd, 0.0))]
    falling = [vdd - value for value in rising]
    supply = [a + b for a, b in zip(pulse(times, *first_edge, supplied + extra), pulse(times, *second_edge, supplied + extra))]
    left = supplied + handed + extra
    into_a = [a - b for a, b in zip(pulse(times, *first_edge, handed), pulse(times, *second_edge, left))]
    into_n = [a - b for a, b in zip(pulse(times, *second_edge, handed), pulse(times, *first_edge, left))]
    zero = [0.0] * len(times)
    charge = [a - b for a, b in zip(pulse(times, *first_edge, load * vdd), pulse(times, *second_edge, load * vdd))]
    wave = {"time": times, "v(out_x)": rising, "v(out_y)": falling, "i(vvdd)": [-value for value in supply],
            "i(vvss)": zero, "i(v_a)": [-value for value in into_a], "i(v_a_n)": [-value for value in into_n],
            "i(v_b)": zero, "i(v_b_n)": zero, "@c_x[i]": charge, "@c_y[i]": [-value for value in charge]}
    return run, wave


# the DCVSPG pass network alone, whose inputs reach the sources of its pass devices
PASS_NETWORK = replace(library.get("axs_and2_dcvspg_1"), name="axs_and2_dcvspg")


@pytest.mark.parametrize("supplied, handed", [(0.039e-12 * 1.2, 0.0), (0.7 * 0.039e-12 * 1.2, 0.3 * 0.039e-12 * 1.2),
                                              (0.0, 0.039e-12 * 1.2)])
def test_load_charge_that_an_input_hands_on_is_left_to_its_driver(supplied, handed):
    cell = bench.Cell(PASS_NETWORK, "cells/gates/axs_and2_dcvspg.cdl", NETLIST)
    corner = spice.corners()[0]
    run, wave = passing(supplied, handed)
    levels = {"01": {"X": 0.0, "Y": 1.2}, "11": {"X": 1.2, "Y": 0.0}}
    halves, _ = bench.halves(cell, corner, run, 1.0, wave, bench.Standby({"01": 0.0, "11": 0.0}, {}, levels))
    assert [half.energy for half in halves] == pytest.approx([corner.vdd * 1e-15] * 2, rel=1e-3, abs=0)


def test_input_handing_more_than_the_rising_load_takes_no_load_off():
    cell = bench.Cell(PASS_NETWORK, "cells/gates/axs_and2_dcvspg.cdl", NETLIST)
    corner = spice.corners()[0]
    run, wave = passing(0.0, 1.5 * 0.039e-12 * 1.2)
    levels = {"01": {"X": 0.0, "Y": 1.2}, "11": {"X": 1.2, "Y": 0.0}}
    halves, _ = bench.halves(cell, corner, run, 1.0, wave, bench.Standby({"01": 0.0, "11": 0.0}, {}, levels))
    assert halves[0].energy == pytest.approx(corner.vdd * 1e-15, rel=1e-3, abs=0)


# ----------------------------------------------------------------------
# Current through the cell and input wiring
# ----------------------------------------------------------------------

@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_load_current_of_a_switching_output(direction):
    # 2 units into a rising load, 2 out of a falling one
    current = [2.0] * 5 if direction == "rise" else [-2.0] * 5
    charging, discharging = measure.loads(5, [(current, direction)])
    moving, still = (charging, discharging) if direction == "rise" else (discharging, charging)
    assert moving == pytest.approx([2.0] * 5) and still == pytest.approx([0.0] * 5)


@pytest.mark.parametrize("supply, ground, charging, discharging", [(3.0, 1.5, 2.0, 0.0), (1.5, 3.0, 0.0, 2.0)])
def test_through_current_leaves_out_the_switching_load(supply, ground, charging, discharging):
    # the other rail has 0.5 to spare, in either order
    found = measure.through([supply] * 5, [ground] * 5, [charging] * 5, [discharging] * 5, [])
    assert found == pytest.approx([1.0] * 5)


@pytest.mark.parametrize("share", [0.0, 0.25, 0.75, 1.0])
def test_through_current_leaves_out_gate_charge_by_its_share(share):
    # an input pushes 4 units into the cell, share of it out through VDD
    supply = [2.0 - 4.0 * share] * 5
    ground = [2.0 + 4.0 * (1.0 - share)] * 5
    found = measure.through(supply, ground, [0.0] * 5, [0.0] * 5, [(share, [4.0] * 5)])
    assert found == pytest.approx([2.0] * 5)


def test_through_current_counts_charge_that_vdd_takes_back():
    assert measure.through([-1.0] * 5, [0.5] * 5, [0.0] * 5, [0.0] * 5, []) == pytest.approx([-1.0] * 5)


def test_load_charged_by_an_input_leaves_no_through_current():
    assert measure.through([0.5] * 5, [0.0] * 5, [2.0] * 5, [0.0] * 5, []) == pytest.approx([0.0] * 5)


@pytest.mark.parametrize("outputs", [[([0.0] * 5, "up")], [([0.0] * 4, "rise")]])
def test_garbled_load_fails(outputs):
    with pytest.raises(measure.MeasureError):
        measure.loads(5, outputs)


@pytest.mark.parametrize("inputs", [[(1.01, [0.0] * 5)], [(-0.01, [0.0] * 5)], [(0.5, [0.0] * 4)]])
def test_garbled_gate_input_fails(inputs):
    with pytest.raises(measure.MeasureError):
        measure.through([0.0] * 5, [0.0] * 5, [0.0] * 5, [0.0] * 5, inputs)


def test_through_current_with_a_missing_sample_fails():
    with pytest.raises(measure.MeasureError):
        measure.through([0.0] * 4, [0.0] * 5, [0.0] * 5, [0.0] * 5, [])


@pytest.mark.parametrize("name, channels, shares", [
    ("axs_nand2_scmos_1", [], {"A": 0.75, "B": 0.75}),
    ("axs_nand2_pseudo_1", [], {"A": 0.0, "B": 0.0}),
    ("axs_and2_dcvspg_1", [], dict.fromkeys(["A", "A_N", "B", "B_N"], 0.75)),
    ("axs_fa_dcvspg_1", [], dict.fromkeys(["A", "A_N", "B", "B_N", "CI", "CI_N"], 0.75)),
    ("gates/axs_and2_dcvspg", ["A", "A_N", "B", "B_N"], {}),
])
def test_inputs_that_reach_a_channel_and_the_pmos_share_of_the_rest(name, channels, shares):
    subckt = name.split("/")[-1]
    inputs = library.get(subckt).inputs if subckt in library.names() else PASS_NETWORK.inputs
    found = bench.wiring(f"cells/{name}.cdl", subckt, inputs)
    assert found[0] == channels
    assert found[1] == pytest.approx(shares)


def test_wiring_of_a_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "broken.cdl"
    path.write_text(".SUBCKT top A Y VDD VSS\nX1 A Y VDD VSS missing\n.ENDS\n")
    with pytest.raises(cdl.CdlError, match="missing"):
        bench.wiring(path, "top", ["A"])
    with pytest.raises(cdl.CdlError, match="no subcircuit other"):
        bench.wiring(path, "other", ["A"])


# ----------------------------------------------------------------------
# Pin capacitance from its own edges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rising, falling", [(2e-15, 3e-15), (3e-15, 2e-15)])
def test_rise_and_fall_capacitance_from_their_own_edges(rising, falling):
    vdd = 1.2
    first = bench.Half({}, 0.0, {"A": rising * vdd, "A_N": -falling * vdd * 1.1})
    second = bench.Half({}, 0.0, {"A": -falling * vdd, "A_N": rising * vdd * 1.1})
    assert plan.capacitance(first, second, "A", vdd) == pytest.approx((rising, falling), rel=1e-6, abs=0)
    expected = (1.1 * rising, 1.1 * falling)
    assert plan.capacitance(second, first, "A_N", vdd) == pytest.approx(expected, rel=1e-6, abs=0)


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
    assert found["A"] == pytest.approx((2e-15, 3e-15), rel=1e-6, abs=0)
    assert found["A_N"] == pytest.approx((7e-15, 5e-15), rel=1e-6, abs=0)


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
    cell = reader.parse(nand2_library()).cells[NAND2]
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


# ----------------------------------------------------------------------
# State-dependent internal power
# ----------------------------------------------------------------------

class Sets:
    """A cell of one pin P and side pin Q of three levels, with the outputs that each level moves."""

    name = "sets"

    def __init__(self, moved):
        self.moved = moved

    def sides(self, pin):
        yield from ((("Q", level),) for level in range(len(self.moved)))

    def responses(self, pin, side):
        return {name: "rise" for name in self.moved[side[0][1]]}


def fa_dcvspg():
    return bench.Cell(library.get("axs_fa_dcvspg_1"), "cells/axs_fa_dcvspg_1.cdl", NETLIST)


A0B0, A0B1, A1B0, A1B1 = ((("A", a), ("B", b)) for a in (0, 1) for b in (0, 1))


def test_carry_in_sets_of_the_dcvspg_adder():
    cell = fa_dcvspg()
    assert plan.switch_sets(cell, "CI", "S") == [[A0B0, A1B1], [A0B1, A1B0]]
    assert plan.switch_sets(cell, "CI", "CO") == [[A0B1, A1B0]]


@pytest.mark.parametrize("kept, groups", [([A0B0, A0B1], [([A0B0, A1B1], [A0B0]), ([A0B1, A1B0], [A0B1])]),
                                          ([A0B1, A1B0], []), ([A1B1], [])])
def test_power_groups_only_where_kept_states_move_different_outputs(kept, groups):
    assert plan.power_groups(fa_dcvspg(), "CI", "S", kept) == groups
    # CO moves in one set of outputs only
    assert plan.power_groups(fa_dcvspg(), "CI", "CO", kept) == []


def test_covering_adds_a_state_of_a_third_set():
    cell = Sets([["X"], ["X", "Y"], ["X", "Z"]])
    first, second, third = (cell_side for cell_side in cell.sides("P"))
    assert plan.covering(cell, "P", "X", [first]) == [first]
    assert plan.covering(cell, "P", "X", [first, second]) == [first, second, third]
    assert plan.covering(cell, "P", "X", [third, second]) == [first, second, third]
    assert plan.covering(cell, "P", "X", [third]) == [third]


def test_power_groups_with_a_set_not_kept_fail():
    cell = Sets([["X"], ["X", "Y"], ["X", "Z"]])
    first, second, _ = (cell_side for cell_side in cell.sides("P"))
    with pytest.raises(measure.MeasureError, match="no kept side state moves"):
        plan.power_groups(cell, "P", "X", [first, second])


def test_condition_names_each_side_state_with_its_complements():
    info = library.get("axs_fa_dcvspg_1")
    assert writer.condition(info, [A0B1]) == "!A&A_N&B&!B_N"
    assert writer.condition(info, [A0B1, A1B0]) == "(!A&A_N&B&!B_N)|(A&!A_N&!B&B_N)"
    info = library.get("axs_nand2_scmos_1")
    assert writer.condition(info, [(("B", 1),)]) == "B"


def two_set_result(shares, delays):
    """A CI run of the DCVSPG adder in each of three side states at one point.

    shares and delays give per side state the energy of each half and the
    delay of S; A0B0 and A1B1 move S and S_N, A0B1 all four outputs.
    """
    runs = {}
    for side, energy in shares.items():
        moved = ["S", "S_N"] if side in (A0B0, A1B1) else ["S", "S_N", "CO", "CO_N"]
        halves = []
        for index in (0, 1):
            edges = {name: (("rise", "fall")[(index + (name.endswith("_N"))) % 2], delays[side], 2e-11, 0.0, 1.2)
                     for name in moved}
            halves.append(bench.Half(edges, energy[index], {}))
        runs[bench.Run("CI", side, 0.0186, 0.001)] = halves
    return plan.Result("axs_fa_dcvspg_1", spice.corners()[0], [0.0186], [0.001], [], runs, {}, {}, {})


@pytest.mark.parametrize("slow", [A0B0, A1B1])
def test_each_group_keeps_the_share_of_its_own_slowest_state(slow):
    shares = {A0B0: (90e-15, 80e-15), A1B1: (70e-15, 60e-15), A0B1: (100e-15, 120e-15)}
    delays = {A0B0: 2e-10, A1B1: 2e-10, A0B1: 3e-10}
    delays[slow] = 2.5e-10
    result = two_set_result(shares, delays)
    arc = plan.Arc("CI", "S", "non_unate", {"rise": [A0B1], "fall": [A0B1]},
                   [([A0B0, A1B1], [A0B0, A1B1]), ([A0B1, A1B0], [A0B1])])
    (same, rise_same, fall_same), (differ, rise_differ, fall_differ) = writer.power_tables(result, arc)
    assert (same, differ) == ((A0B0, A1B1), (A0B1, A1B0))
    # S rises in the first half: two outputs share it in A=B, four in A!=B
    first, second = shares[slow]
    # tables in pJ, compared in fJ
    assert (rise_same[0][0] * 1e3, fall_same[0][0] * 1e3) == pytest.approx((first / 2 * 1e15, second / 2 * 1e15),
                                                                         abs=1e-9)
    assert (rise_differ[0][0] * 1e3, fall_differ[0][0] * 1e3) == pytest.approx((25.0, 30.0), abs=1e-9)
    # without groups, one table of the state the delays keep
    plain = writer.power_tables(result, replace(arc, power=[]))
    assert len(plain) == 1 and plain[0][0] == () and plain[0][1][0][0] * 1e3 == pytest.approx(25.0, abs=1e-9)


BUFFERS = """
.SUBCKT buffers A B C D Y Z VDD VSS
*.PININFO A:I B:I C:I D:I Y:O Z:O VDD:B VSS:B
MN0 NA A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 NA A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN1 Y NA VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN2 NB B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP2 NB B VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN3 Z B VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN4 NC C NX VSS sg13_lv_nmos W=0.30u L=0.13u
MP4 NC C VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN5 ND D VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP5 ND D VDD VDD sg13_lv_pmos W=0.90u L=0.13u
MN6 Z ND D VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS
"""


def test_buffered_inputs_drive_one_inverter_alone(tmp_path):
    path = tmp_path / "buffers.cdl"
    path.write_text(BUFFERS)
    # B drives a second gate, C's NMOS source is off VSS, D also reaches a channel
    assert bench.buffered(path, "buffers", ["A", "B", "C", "D"]) == ["A"]


def test_buffered_inputs_of_the_library():
    found = {name: bench.buffered(f"cells/{name}.cdl", name, library.get(name).inputs)
             for name in ("axs_fa_dcvspg_1", "axs_fa_scmos_1", "axs_fa_dcvsl_1")}
    assert found == {"axs_fa_dcvspg_1": ["A", "A_N", "B", "B_N", "CI", "CI_N"], "axs_fa_scmos_1": [],
                     "axs_fa_dcvsl_1": []}


def test_buffered_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "buffers.cdl"
    path.write_text(BUFFERS.replace("MN0 NA A VSS VSS sg13_lv_nmos W=0.30u L=0.13u", "X0 NA A VSS VSS nothing"))
    with pytest.raises(cdl.CdlError, match="names no subcircuit"):
        bench.buffered(path, "buffers", ["A"])
