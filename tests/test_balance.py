# ----------------------------------------------------------------------
# test_balance.py    Complementary loads: ranges and the block check
# ----------------------------------------------------------------------

import json

import pytest

from axstil import balance
from axstil.characterise import imbalance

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
