# ----------------------------------------------------------------------
# test_chain.py    Ripple delay measurement and its OpenSTA cross-check
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from axstil import liberty as liberty_reader
from axstil import spice, standby
from axstil.characterise import measure
from axstil.spice import LIMITS, corner_names
from axstil.study import chain, crosscheck

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "tests" / "cases" / "opensta_chain_scmos_typ.rpt"
TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
CARRY_IN = [0.0, 1.2, 1.2, 1.2, 1.2, 0.0, 0.0, 0.0, 0.0]


def carry_out(rise_at, fall_at):
    """A carry that rises through 0.6 V at rise_at and falls through it at fall_at."""
    return [0.0 if time < rise_at - 0.5 else 1.2 if time < fall_at - 0.5 else 0.0 for time in TIMES]


# ----------------------------------------------------------------------
# Delay measurement
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rise_at, fall_at", [(2.0, 7.0), (3.0, 6.0)])
def test_unequal_edges_in_either_order(rise_at, fall_at):
    rising, falling = chain.ripple(TIMES, CARRY_IN, carry_out(rise_at, fall_at), 1.2, 0.0, 4.0, 8.0)
    assert rising == pytest.approx(rise_at - 0.5 - 0.5)
    assert falling == pytest.approx(fall_at - 0.5 - 4.5)
    result = chain.Ripple("t", rising, falling)
    assert result.delay == max(rising, falling)


def test_carry_out_outside_its_window_fails():
    late = [0.0] * 6 + [1.2] * 3
    with pytest.raises(measure.MeasureError):
        chain.ripple(TIMES, CARRY_IN, late, 1.2, 0.0, 4.0, 8.0)


def test_garbled_opensta_report_fails():
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.arrivals("   1.1037   data arrival time\n  -1.1037   data arrival time\n")
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.arrivals("Error: no paths found\n")


# ----------------------------------------------------------------------
# Saved OpenSTA report of the SCMOS chain
# ----------------------------------------------------------------------

def test_saved_report_gives_the_rising_then_the_falling_carry():
    rising, falling = crosscheck.arrivals(REPORT.read_text())
    assert [rising * 1e12, falling * 1e12] == pytest.approx([1224.28, 2019.55], rel=0, abs=1e-6)


@pytest.mark.parametrize("old, new", [("2.01955   data arrival time", "2.0l955   data arrival time"),
                                      ("1.22428   data arrival time", "1.22428   data arival time")])
def test_garbled_copy_of_the_saved_report_fails(old, new):
    text = REPORT.read_text()
    assert old in text
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.arrivals(text.replace(old, new, 1))


@pytest.mark.parametrize("end", ["-1.22428   data arrival time", "Startpoint: ci", "-2.01955   data arrival time"])
def test_truncated_copy_of_the_saved_report_fails(end):
    # each copy stops just before the last occurrence of end
    text = REPORT.read_text()
    assert end in text
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.arrivals(text[:text.rindex(end)])


# ----------------------------------------------------------------------
# Cross-check limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("scale, passes", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_each_edge_within_15_percent(scale, passes):
    spice = chain.Ripple("SCMOS", 1.0e-9 * scale, 2.0e-9)
    if passes:
        crosscheck.compare(spice, (1.0e-9, 2.0e-9))
    else:
        with pytest.raises(crosscheck.CrossCheckError, match="rising"):
            crosscheck.compare(spice, (1.0e-9, 2.0e-9))


@pytest.mark.parametrize("rising, falling", [(1.15e-9, 1.89e-9), (1.89e-9, 1.15e-9)])
def test_swapped_edges_fail(rising, falling):
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.compare(chain.Ripple("SCMOS", falling, rising), (rising, falling))


# ----------------------------------------------------------------------
# Planted edge swap
# ----------------------------------------------------------------------

def test_planted_edge_swap_fails_the_crosscheck(tmp_path):
    extracted = ROOT / "build" / "extracted"
    liberty = ROOT / liberty_reader.path(corner_names(ROOT / LIMITS)[0])
    for needed in (extracted / "axs_fa_scmos_1.spice", extracted / "sg13g2_nand2_1.spice", liberty):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing: run make extract lib first")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "axstil", copy / "axstil")
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    patch = ROOT / "tests" / "faults" / "chain_edge_swap.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "axstil.cli", "chain", "--crosscheck", "--style", "SCMOS",
                             "--extracted", str(extracted), "--liberty", str(liberty)],
                            cwd=copy, env=dict(os.environ, PYTHONPATH=str(copy)), capture_output=True, text=True)
    assert result.returncode != 0
    assert "ripple delay disagrees with OpenSTA" in result.stderr


def test_unknown_style_fails(tmp_path):
    with pytest.raises(chain.ChainError, match="no style nokit"):
        chain.simulate_all(spice.corners(ROOT / LIMITS)[0], tmp_path, ROOT / "build" / "extracted", ["nokit"])


def test_crosscheck_without_the_scmos_chain_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "axstil.cli", "chain", "--crosscheck", "--style", "DCVSL"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "--style must name SCMOS" in result.stderr


# ----------------------------------------------------------------------
# Static power of the chain against a transient tail
# ----------------------------------------------------------------------

TAIL_LIMIT = 0.05

# A tenth of the standby tail: the DCVSL chain is then within 0.5% of its
# power at 1 ms.
TAIL_STOP = 1e-4
TAIL_WINDOW = 1e-5


def tail_power(style, supply, carry, folder):
    """Power of every source of the chain over the last tail window after CI moves to carry."""
    levels = chain.source_levels(supply, carry)
    before = chain.source_levels(supply, 1 - carry)
    lines = []
    for source, node in chain.sources(style):
        first, last = before[node], levels[node]
        edge, ramp = standby.TAIL_EDGE, standby.TAIL_RAMP
        lines.append(f"{source} {node} 0 pwl(0 {first:g} {edge:g} {first:g} {edge + ramp:g} {last:g})")
    for stage in range(chain.STAGES):
        nets = chain.stage_nets(stage)
        ports = style.inputs + style.outputs + ("VDD", "VSS")
        lines.append(f"X{stage} {' '.join(nets[port] for port in ports)} {style.cell}")
    names = [source for source, _ in chain.sources(style)]
    lines += [f".options {standby.TAIL_OPTIONS}", ".control",
              f"tran {standby.TAIL_STEP:g} {TAIL_STOP:g} 0 {TAIL_WINDOW / 20:g}",
              f"wrdata tail.txt {' '.join(f'i({name})' for name in names)}", ".endc", ".end"]
    corner = spice.Corner("tt_25C", "tt", supply, 25.0)
    text = spice.deck(f"carry chain {style.name}, CI to {carry}, tail", corner,
                      chain.netlists(style, ROOT / "build" / "extracted", folder), "\n".join(lines))
    spice.run(text, folder)
    wave = measure.read_wrdata((Path(folder) / "tail.txt").read_text(), [f"i({name})" for name in names])
    times = wave["time"]
    if TAIL_STOP - times[-1] > 1e-6 * TAIL_STOP:
        raise AssertionError(f"{folder}: the run ended at {times[-1]:.6g} s")
    start = times[-1] - TAIL_WINDOW
    return sum(-levels[node] * measure.integral(times, wave[f"i({source})"], start, times[-1])
               for source, node in chain.sources(style)) / TAIL_WINDOW


def test_chain_static_power_agrees_with_a_transient_tail(tmp_path):
    # the DC sweep's own gmin once read the DCVSL chain 22% high at 1.20 V
    style = chain.STYLES["DCVSL"]
    found = chain.operating_points("DCVSL", [1.20], tmp_path / "dc", ROOT / "build" / "extracted")[1.20]
    for carry in (0, 1):
        tail = tail_power(style, 1.20, carry, tmp_path / f"tail_{carry}")
        assert tail > 0
        assert abs(found.static[carry] / tail - 1) <= TAIL_LIMIT, (carry, found.static[carry], tail)
