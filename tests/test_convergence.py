# ----------------------------------------------------------------------
# test_convergence.py    Largest differences between two sets of runs
# ----------------------------------------------------------------------

import pytest

from axstil import convergence
from axstil.characterise import bench

RUN = bench.Run("A", (("B", 1),), 0.174, 0.039)
OTHER = bench.Run("A", (("B", 1),), 0.6408, 0.108)


def halves(delay=100e-12, slew=50e-12, energy=5e-15):
    edge = {"Y": ("fall", delay, slew, 1.2, 0.0)}
    return [bench.Half(edge, energy, {}), bench.Half(edge, energy, {})]


def test_equal_runs_differ_by_nothing():
    found = convergence.differences({RUN: halves()}, {RUN: halves()})
    assert [found[kind][0] for kind in ("delay", "slew", "energy")] == [0.0, 0.0, 0.0]


@pytest.mark.parametrize("first, second, expected", [(102e-12, 97e-12, 0.03), (97e-12, 102e-12, 0.03)])
def test_largest_delay_difference_in_either_order(first, second, expected):
    reference = {RUN: halves(), OTHER: halves()}
    trial = {RUN: halves(delay=first), OTHER: halves(delay=second)}
    value, label = convergence.differences(reference, trial)["delay"]
    assert value == pytest.approx(expected)
    assert label.startswith((RUN if first == 97e-12 else OTHER).label)


def test_slew_and_energy_are_their_own_figures():
    found = convergence.differences({RUN: halves()}, {RUN: halves(slew=51e-12, energy=5.5e-15)})
    assert found["slew"][0] == pytest.approx(0.02) and found["energy"][0] == pytest.approx(0.1)
    assert found["delay"][0] == 0.0


def test_delay_just_under_the_floor_is_left_out():
    small = convergence.SMALL_DELAY * 0.99
    found = convergence.differences({RUN: halves(delay=small)}, {RUN: halves(delay=2 * small)})
    assert found["delay"] == (0.0, None)
    large = convergence.SMALL_DELAY * 1.01
    assert convergence.differences({RUN: halves(delay=large)}, {RUN: halves(delay=2 * large)})["delay"][0] == 1.0


def test_run_missing_from_the_trial_fails():
    with pytest.raises(convergence.ConvergenceError, match="missing"):
        convergence.differences({RUN: halves(), OTHER: halves()}, {RUN: halves()})


def test_edge_missing_from_the_trial_fails():
    trial = halves()
    trial[1] = bench.Half({}, 5e-15, {})
    with pytest.raises(convergence.ConvergenceError, match="no Y edge"):
        convergence.differences({RUN: halves()}, {RUN: trial})


def test_no_reference_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.differences({}, {RUN: halves()})
