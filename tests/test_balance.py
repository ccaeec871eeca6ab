# ----------------------------------------------------------------------
# test_balance.py    Complementary loads: ranges and the block check
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from axstil import balance, library, spice
from axstil.characterise import bench, imbalance, plan

ROOT = Path(__file__).resolve().parents[1]

REPORT = """pin dcvsl_fa0 axs_fa_dcvsl_1 S
Net s_dcvsl[0]
 Pin capacitance: 0.00500
 Total capacitance: 0.00711
pin dcvsl_fa0 axs_fa_dcvsl_1 S_N
Net s_n_dcvsl[0]
 Total capacitance: 0.007756-0.007781
pin dcvsl_fa0 axs_fa_dcvsl_1 CO
 Total capacitance: 0.009057
pin dcvsl_fa0 axs_fa_dcvsl_1 CO_N
 Total capacitance: 0.008321
"""


# ----------------------------------------------------------------------
# Ranges from the imbalance runs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes, expected", [
    ({0.8: 9.0, 0.9: 4.9, 1.0: 0.0, 1.1: 5.1, 1.25: 11.0}, (0.9, 1.0)),
    ({0.8: 9.0, 0.9: 5.1, 1.0: 0.0, 1.1: 4.9, 1.25: 11.0}, (1.0, 1.1)),
    ({0.8: 4.0, 0.9: 2.0, 1.0: 0.0, 1.1: 2.0, 1.25: 4.0}, (0.8, 1.25)),
])
def test_allowed_range_stops_at_the_first_change_past_5_percent(changes, expected):
    assert imbalance.allowed(changes) == expected


def test_changes_take_the_largest_of_every_edge():
    delays = {(1.0, "X", "A rise"): 1.0, (1.0, "X", "A fall"): 2.0,
              (1.1, "X", "A rise"): 1.02, (1.1, "X", "A fall"): 2.2}
    assert imbalance.changes(delays)[1.1] == pytest.approx(10.0)


def halves_of(delay):
    """A run's measured halves, with S falling after the stated delay."""
    return [bench.Half({"S": ("fall", delay)}, 0.0, {})]


@pytest.mark.parametrize("order", ["slow state first", "slow state last"])
def test_summary_takes_the_slowest_side_state(order):
    # the slow state moves by 9% at 0.8, the fast one by 2%
    states = [(("A", 0), ("B", 0)), (("A", 0), ("B", 1))]
    delays = {states[0]: (10.0, 10.2), states[1]: (13.7, 12.47)}
    if order == "slow state last":
        states.reverse()
    done = {}
    for side in states:
        for ratio, delay in zip((1.0, 0.8), delays[side]):
            done[bench.Run("CI", side, 0.6408, 0.108, ratio, (("S", "S_N"),))] = halves_of(delay)
    found = imbalance.summary("axs_fa_dcvsl_1", spice.corners()[0], done)
    assert found["changes_pct"]["0.8"] == pytest.approx(100 * (1 - 12.47 / 13.7), abs=1e-3)


def test_runs_cover_every_side_state_that_moves_an_output():
    name = "axs_fa_dcvsl_1"
    cell = bench.Cell(library.get(name), ROOT / "cells" / f"{name}.cdl", ROOT / "build/extracted" / f"{name}.spice")
    found = imbalance.runs(cell)
    assert {pin: len({run.side for run in runs}) for pin, runs in found.items()} == {"A": 4, "B": 4, "CI": 4}
    assert all(len(runs) == 4 * len(imbalance.RATIOS) for runs in found.values())


def test_fa_dcvsl_imbalance_holds_over_every_side_state(tmp_path):
    # the first state of CI alone gave 4.9% at 0.8, where the slowest of all four gives more than 5%
    name, ratio = "axs_fa_dcvsl_1", 0.8
    corner = spice.corners()[0]
    recorded = imbalance.read(ROOT / imbalance.path(name, corner.name))["changes_pct"][ratio]
    each = plan.Plan(name, corner, ROOT / "build/extracted" / f"{name}.spice", ROOT / "cells" / f"{name}.cdl", tmp_path)
    cell = each.cell
    states = [side for side in cell.sides("CI") if cell.responses("CI", side)]
    assert len(states) == 4

    # windows as the characteriser sizes them, from probes of each state
    each.standby = bench.standby(cell, corner, tmp_path / "standby")
    points = plan.probe_points(each.slews, each.loads)
    probes = [bench.Run("CI", side, slew, load) for side in states for slew, load in points]
    _, needs = bench.probe(cell, corner, probes, tmp_path / "probe", each.standby)
    for side in states:
        each.needs[("CI", side)] = {(run.slew, run.load): needs[run] for run in probes if run.side == side}
    slew, load = imbalance.middle(cell.info)
    runs = [bench.Run("CI", side, slew, load, each_ratio, tuple(imbalance.pairs(cell.info)))
            for side in states for each_ratio in (ratio, 1.0)]
    settles = [each.settle("CI", run.side, slew, load * max(imbalance.RATIOS)) for run in runs]
    done, _ = bench.measured(cell, corner, runs, tmp_path / "runs", each.standby, settles)

    # the first output of each pair, whose own load stays, against its complement's load
    firsts = {first for first, _ in imbalance.pairs(cell.info)}
    slowest = {}
    for run, halves in done.items():
        for half in halves:
            for output, (edge, delay, *_) in half.edges.items():
                if output in firsts:
                    key = (run.ratio, output, edge)
                    slowest[key] = max(slowest.get(key, 0.0), delay)
    worst = max(100 * abs(delay / slowest[(1.0, output, edge)] - 1)
                for (each_ratio, output, edge), delay in slowest.items() if each_ratio == ratio)
    assert worst > imbalance.LIMIT_PCT
    assert recorded >= worst - 0.5, (recorded, worst)


def test_change_without_equal_loads_fails():
    with pytest.raises(imbalance.ImbalanceError):
        imbalance.changes({(1.1, "X", "A rise"): 1.0})


def test_garbled_or_missing_range_file_fails(tmp_path):
    with pytest.raises(imbalance.ImbalanceError, match="not found"):
        imbalance.read(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"allowed": [1.2, 1.5], "changes_pct": {"1": 0}}))
    with pytest.raises(imbalance.ImbalanceError, match="equal loads"):
        imbalance.read(bad)


# ----------------------------------------------------------------------
# Block check
# ----------------------------------------------------------------------

def test_report_gives_loads_and_takes_the_larger_of_a_range():
    found = balance.loads(REPORT)
    assert found[("dcvsl_fa0", "axs_fa_dcvsl_1", "S_N")] == pytest.approx(0.007781)
    pairs = balance.pairs(found)
    assert [(pair.output, round(pair.ratio, 3)) for pair in pairs] == [("S", 1.094), ("CO", 0.919)]


def test_garbled_report_fails():
    with pytest.raises(balance.BalanceError):
        balance.loads("pin dcvsl_fa0 axs_fa_dcvsl_1\n")
    with pytest.raises(balance.BalanceError):
        balance.loads("pin a axs_fa_dcvsl_1 S\n Total capacitance: lots\n")


def test_missing_complement_fails():
    found = balance.loads(REPORT.split("pin dcvsl_fa0 axs_fa_dcvsl_1 CO_N")[0])
    with pytest.raises(balance.BalanceError, match="CO_N"):
        balance.pairs(found)


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_ratio_just_past_the_range_fails(ratio, passes):
    pair = balance.Pair("dcvsl_fa0", "axs_fa_dcvsl_1", "S", "S_N", 0.010, 0.010 * ratio)
    bad, listed = balance.judge([pair], {"axs_fa_dcvsl_1": (0.9, 1.1)})
    assert (not bad) == passes


def test_listed_pair_is_open_and_an_unused_row_fails():
    pair = balance.Pair("dcvsl_fa2", "axs_fa_dcvsl_1", "S", "S_N", 0.010, 0.007)
    bad, listed = balance.judge([pair], {"axs_fa_dcvsl_1": (0.9, 1.1)}, {"axstil-spec:balance:dcvsl_fa*/S"})
    assert not bad and listed == [pair]
    with pytest.raises(balance.BalanceError, match="remove"):
        balance.judge([pair], {"axs_fa_dcvsl_1": (0.9, 1.1)},
                      {"axstil-spec:balance:dcvsl_fa*/S", "axstil-spec:balance:dcvsl_fa9/CO"})


def test_block_without_pairs_fails():
    with pytest.raises(balance.BalanceError):
        balance.judge([], {})
