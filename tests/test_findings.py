# ----------------------------------------------------------------------
# test_findings.py    The paper's findings, thresholds and device widths
# ----------------------------------------------------------------------

import math
import os
import shutil
from pathlib import Path

import pytest

from axstil import spice
from axstil.study import findings, sweep

ROOT = Path(__file__).resolve().parents[1]

STEPS = sweep.supplies()

# delay in ns and power in uW of each style at the top, each step slows by GROWTH and saves by SAVING
BASE = {"SCMOS": (1.0, 1.0), "DCVSL": (2.0, 3.0), "DCVSPG": (1.2, 2.0), "PPCL": (1.4, 2.0), "pseudo-NMOS": (3.0, 50.0)}
GROWTH, SAVING = 1.1, 0.9


def point(style, vdd, delay, power, falling=None):
    """A point of delay in ns and power in uW, without static power."""
    falling = delay if falling is None else falling
    return sweep.Point(style, vdd, 20e-9, delay * 1e-9, falling * 1e-9, power * 1e-6 / sweep.FREQUENCY, (0.0, 0.0))


def curve(style, delays, powers):
    return [point(style, vdd, delay, power) for vdd, delay, power in zip(STEPS, delays, powers)]


def world(count=4, **changes):
    """Every style over count supplies from the top, each replaced where changes gives its points."""
    found = {}
    for name, (delay, power) in BASE.items():
        found[name] = curve(name, [delay * GROWTH ** index for index in range(count)],
                            [power * SAVING ** index for index in range(count)])
    for key, points in changes.items():
        found[key.replace("_", "-")] = points
    return found


def judged(function, points, *arguments):
    return function(findings.checked(points), *arguments)


# ----------------------------------------------------------------------
# Knee and threshold sum
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rise, knee", [(1.5 * (1 + 1e-6), 1.15), (1.5 * (1 - 1e-6), None)])
def test_knee_just_past_its_step(rise, knee):
    delays = [1.0, 1.1, 1.1 * rise, 1.1 * rise * 1.1]
    table = findings.checked(world(SCMOS=curve("SCMOS", delays, [1.0] * 4)))
    assert findings.knee(table["SCMOS"]) == knee


def knee_world(knee):
    """Every style with its knee at knee, one step above a rise of 2."""
    count = STEPS.index(knee) + 2
    changes = {}
    for name, (delay, power) in BASE.items():
        delays = [delay * 1.1 ** index for index in range(count - 1)]
        delays.append(delays[-1] * 2)
        changes[name.replace("-", "_")] = curve(name, delays, [power] * count)
    return world(**changes)


def thresholds(total):
    return findings.Thresholds(total / 2, total / 2, total / 2, total / 2)


@pytest.mark.parametrize("total, verdict", [(0.80, findings.HOLDS), (0.7999, findings.FAILS),
                                            (1.00, findings.HOLDS), (1.0001, findings.FAILS)])
def test_knee_near_the_sum_just_past_its_limit(total, verdict):
    found = judged(findings.knee_near_sum, knee_world(0.90), thresholds(total))
    assert found.verdict == verdict


def test_knee_without_thresholds_cannot_be_judged():
    assert judged(findings.knee_near_sum, knee_world(0.90), None).verdict == findings.OPEN


# ----------------------------------------------------------------------
# Speed
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slowest", ["DCVSPG", "PPCL"])
@pytest.mark.parametrize("ratio, verdict", [(1.4999, findings.HOLDS), (1.5001, findings.FAILS)])
def test_little_distinction_just_past_its_limit_either_style_slowest(slowest, ratio, verdict):
    other = "PPCL" if slowest == "DCVSPG" else "DCVSPG"
    points = world(**{slowest: curve(slowest, [ratio] * 4, [2.0] * 4), other: curve(other, [1.2] * 4, [2.0] * 4),
                      "SCMOS": curve("SCMOS", [1.0] * 4, [1.0] * 4)})
    found = judged(findings.little_distinction, points)
    assert found.verdict == verdict
    assert f"{slowest} takes {ratio * 1000:.1f} ps and SCMOS 1000.0 ps" in found.text


@pytest.mark.parametrize("ratio, verdict", [(1.5001, findings.HOLDS), (1.4999, findings.FAILS)])
@pytest.mark.parametrize("slower", ["rising", "falling"])
def test_unequal_edges_just_past_their_limit_in_either_order(ratio, verdict, slower):
    edges = (ratio, 1.0) if slower == "rising" else (1.0, ratio)
    pseudo = [point("pseudo-NMOS", vdd, edges[0], 50.0, edges[1]) for vdd in STEPS[:4]]
    found = judged(findings.pseudo_edges, world(pseudo_NMOS=pseudo))
    assert found.verdict == verdict
    assert f"the slower edge is the {slower} carry" in found.text


@pytest.mark.parametrize("delay, verdict", [(0.99, findings.HOLDS), (1.01, findings.FAILS)])
def test_pseudo_nmos_fastest_in_either_order(delay, verdict):
    found = judged(findings.pseudo_fastest, world(pseudo_NMOS=curve("pseudo-NMOS", [delay] * 4, [50.0] * 4),
                                                  SCMOS=curve("SCMOS", [1.0] * 4, [1.0] * 4)))
    assert found.verdict == verdict


# ----------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------

@pytest.mark.parametrize("dcvsl, verdict", [(49.0, findings.HOLDS), (51.0, findings.PART)])
def test_most_power_in_either_order(dcvsl, verdict):
    points = world(pseudo_NMOS=curve("pseudo-NMOS", [3.0] * 4, [50.0] * 4),
                   DCVSL=curve("DCVSL", [2.0] * 4, [3.0, 3.0, 3.0, dcvsl]))
    found = judged(findings.most_power, points)
    assert found.verdict == verdict
    assert ("1.05 V (DCVSL" in found.text) == (verdict == findings.PART)


@pytest.mark.parametrize("ppcl, verdict", [(3.01, findings.HOLDS), (2.99, findings.FAILS)])
def test_least_power_in_either_order(ppcl, verdict):
    found = judged(findings.least_power, world(PPCL=curve("PPCL", [1.4] * 4, [ppcl] * 4),
                                               DCVSL=curve("DCVSL", [2.0] * 4, [3.0] * 4)))
    assert found.verdict == verdict
    assert "SCMOS draws the least of the five at every supply" in found.text


@pytest.mark.parametrize("ratio, verdict", [(2.4999, findings.HOLDS), (2.5001, findings.FAILS),
                                            (1.5001, findings.HOLDS), (1.4999, findings.FAILS)])
def test_about_twice_just_past_each_limit(ratio, verdict):
    found = judged(findings.ppcl_double, world(PPCL=curve("PPCL", [1.4] * 4, [ratio] * 4),
                                               SCMOS=curve("SCMOS", [1.0] * 4, [1.0] * 4)))
    assert found.verdict == verdict


# ----------------------------------------------------------------------
# PDP, PDD2P and the attractive point
# ----------------------------------------------------------------------

@pytest.mark.parametrize("last, falls", [(0.999, True), (1.0, False)])
def test_pdp_falls_only_when_it_falls_at_every_step(last, falls):
    delays = [1.0, 1.0, 1.0, 1.0]
    found = findings.checked(world(SCMOS=curve("SCMOS", delays, [1.2, 1.1, 1.0, last])))
    assert findings.falls(found["SCMOS"], "pdp") is falls


@pytest.mark.parametrize("saving, least, verdict", [(0.8, "1.05", findings.PART), (0.95, "1.20", findings.FAILS)])
def test_least_pdp_in_either_order(saving, least, verdict):
    changes = {name.replace("-", "_"): curve(name, [delay * 1.1 ** index for index in range(4)],
                                             [power * 0.95 ** index for index in range(4)])
               for name, (delay, power) in BASE.items()}
    changes["SCMOS"] = curve("SCMOS", [1.1 ** index for index in range(4)], [saving ** index for index in range(4)])
    found = judged(findings.pdp_falls, world(**changes))
    assert found.verdict == verdict
    assert f"at {least} V for SCMOS" in found.text


@pytest.mark.parametrize("ratio, end", [(1.2499, 1.15), (1.2501, 1.20)])
def test_flat_pdd2p_just_past_its_limit(ratio, end):
    found = findings.checked(world(SCMOS=curve("SCMOS", [1.0] * 4, [1.0, ratio, 2.0, 3.0])))
    assert findings.flat_end(found["SCMOS"]) == end


def test_pdd2p_that_rises_at_the_first_step_does_not_hold():
    changes = {name.replace("-", "_"): curve(name, [1.0] * 4, [power * 2 ** index for index in range(4)])
               for name, (_, power) in BASE.items()}
    assert judged(findings.pdd2p_flat, world(**changes)).verdict == findings.FAILS


@pytest.mark.parametrize("wins, verdict", [(9, findings.HOLDS), (8, findings.FAILS)])
def test_scmos_best_almost_everywhere_just_past_its_share(wins, verdict):
    changes = {name.replace("-", "_"): curve(name, [delay] * 10, [power] * 10) for name, (delay, power) in BASE.items()}
    changes["SCMOS"] = curve("SCMOS", [1.0] * 10, [1.0] * wins + [10.0] * (10 - wins))
    assert judged(findings.scmos_best, world(10, **changes)).verdict == verdict


@pytest.mark.parametrize("slower, supply", [(3.0001, 1.15), (2.9999, 1.10)])
def test_attractive_point_just_past_its_multiple(slower, supply):
    points = world(SCMOS=curve("SCMOS", [1.0, slower, 4.0, 5.0], [1.0, 0.1, 0.1, 0.1]))
    assert f"at {supply:.2f} V" in judged(findings.attractive_point, points).text


@pytest.mark.parametrize("power, verdict", [(findings.ORDER * 0.9999, findings.HOLDS),
                                            (findings.ORDER * 1.0001, findings.FAILS)])
def test_order_of_magnitude_just_past_its_limit(power, verdict):
    points = world(SCMOS=curve("SCMOS", [1.0, 3.0, 4.0, 5.0], [1.0, power, 0.1, 0.1]))
    assert judged(findings.attractive_point, points).verdict == verdict


# ----------------------------------------------------------------------
# Missing or garbled figures
# ----------------------------------------------------------------------

def test_missing_style_fails():
    points = world()
    del points["DCVSPG"]
    with pytest.raises(findings.FindingsError, match="no figures of DCVSPG"):
        findings.judge(points)


@pytest.mark.parametrize("garble", ["nan", "zero", "none", "twice", "gap", "no top"])
def test_garbled_figures_fail(garble):
    scmos = curve("SCMOS", [1.0, 1.1, 1.2, 1.3], [1.0] * 4)
    if garble == "nan":
        scmos[2] = point("SCMOS", STEPS[2], math.nan, 1.0)
    elif garble == "zero":
        scmos[2] = point("SCMOS", STEPS[2], 0.0, 1.0)
    elif garble == "none":
        scmos[2] = sweep.Point("SCMOS", STEPS[2], 20e-9, None, 1e-9, 1e-15, (0.0, 0.0))
    elif garble == "twice":
        scmos[2] = point("SCMOS", STEPS[1], 1.2, 1.0)
    elif garble == "gap":
        del scmos[2]
    else:
        del scmos[0]
    with pytest.raises(findings.FindingsError):
        findings.judge(world(SCMOS=scmos))


def test_every_finding_is_judged_once():
    found = findings.judge(world(), thresholds=thresholds(0.9))
    assert len(found) == 13
    assert all(item.verdict in findings.SENTENCE for item in found)


# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------

PRINTOUT = """threshold_nmos_current = 0.459136
threshold_pmos_current = -0.451264
threshold_nmos_model = 0.45698
threshold_pmos_model = 0.437964
"""


def test_thresholds_are_read_as_magnitudes():
    found = findings.read_thresholds(PRINTOUT)
    assert (found.nmos, found.pmos) == (0.459136, 0.451264)
    assert found.sum == pytest.approx(0.9104, abs=1e-6)


@pytest.mark.parametrize("text", [PRINTOUT.replace("threshold_pmos_model = 0.437964\n", ""),
                                  PRINTOUT + "threshold_nmos_current = 0.46\n",
                                  PRINTOUT.replace("-0.451264", "0.451264"),
                                  PRINTOUT.replace("0.459136", "1.3"),
                                  PRINTOUT.replace("0.45698", "$&model_n"),
                                  ""])
def test_missing_or_garbled_threshold_printout_fails(text):
    with pytest.raises((findings.FindingsError, spice.SpiceError)):
        findings.read_thresholds(text)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("scale, passes", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False),
                                           (2.0, False), (0.5, False)])
def test_threshold_methods_agree_within_their_limit(device, scale, passes):
    found = findings.Thresholds(0.45, 0.45, 0.45 / scale if device == "nmos" else 0.45,
                                0.45 / scale if device == "pmos" else 0.45)
    if passes:
        findings.check_thresholds(found)
    else:
        with pytest.raises(findings.FindingsError, match=f"sg13_lv_{device}"):
            findings.check_thresholds(found)


def test_deck_holds_the_stated_sizes_current_and_drain():
    lines = findings.threshold_body().splitlines()
    for device, letter, sign in (("sg13_lv_nmos", "n", -1), ("sg13_lv_pmos", "p", 1)):
        width, length = findings.SIZES[device]
        assert f"X{letter.upper()} d{letter} g{letter} 0 0 {device} w={width:.2f}u l={length:.2f}u" in lines
        excess = [line for line in lines if line.startswith(f"let excess_{letter} =")]
        assert excess == [f"let excess_{letter} = {'-' if sign < 0 else ''}i(VD{letter.upper()}) * {length:g} / "
                          f"{width:g} - 1e-07"]
        drain = [line for line in lines if line.startswith(f"VD{letter.upper()} ")]
        assert len(drain) == 1 and abs(float(drain[0].split()[-1])) * 1e3 == pytest.approx(50, abs=1e-9)


# One ngspice run of about a second: both thresholds by both methods.
def test_threshold_deck_agrees_with_the_model(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT are needed")
    found = findings.run_thresholds(tmp_path / "thresholds")
    assert abs(findings.check_thresholds(found)) < findings.AGREE
    assert 0.2 < found.nmos < 0.7 and 0.2 < found.pmos < 0.7


# ----------------------------------------------------------------------
# Device counts and widths
# ----------------------------------------------------------------------

LIBRARY = """.SUBCKT t_inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS
.SUBCKT t_buf A Y VDD VSS
X0 A B VDD VSS t_inv
X1 B Y VDD VSS t_inv
MP9 Y VSS VDD VDD sg13_lv_pmos W=0.30u L=1.00u
.ENDS
"""

KIT = """.SUBCKT k_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=2 w=1.12u
+ l=130.00n ng=1
DD1 VSS A dantenna m=1 w=780n l=780n
.ENDS
.SUBCKT k_other Y A VDD VSS
X0 Y A VDD VSS k_inv
.ENDS
"""


def test_library_widths_flatten_instances(tmp_path):
    path = tmp_path / "t.cdl"
    path.write_text(LIBRARY)
    found = findings.library_devices(path, "t_buf")
    assert (found.nmos, found.pmos) == (2, 3)
    assert (found.nmos_width, found.pmos_width) == (0.6, 2.1)
    assert found.pmos_sizes == ((0.3, 1.0), (0.9, 0.13))
    assert found.load_sizes == ()


def test_loads_are_the_cross_coupled_pmos_alone():
    # the input inverters of the DCVSPG adder are PMOS too, but hold no output
    path = ROOT / "cells" / "axs_fa_dcvspg_1.cdl"
    found = findings.library_devices(path, "axs_fa_dcvspg_1")
    assert found.load_sizes == ((0.3, 0.3),)
    assert (0.9, 0.13) in found.pmos_sizes


def test_kit_widths_count_multipliers_and_skip_diodes(tmp_path):
    path = tmp_path / "kit.cdl"
    path.write_text(KIT)
    found = findings.kit_devices(path, {"k_inv": 3})
    assert (found.nmos, found.pmos) == (3, 6)
    assert (found.nmos_width, found.pmos_width) == (2.22, 6.72)


@pytest.mark.parametrize("cells, text", [({"k_missing": 1}, KIT), ({"k_other": 1}, KIT),
                                         ({"k_inv": 1}, KIT.replace("w=740.00n", "w=wide")),
                                         ({"k_inv": 1}, KIT.replace("sg13_lv_nmos m=1", "sg13_hv_nmos m=1"))])
def test_missing_or_garbled_kit_cell_fails(tmp_path, cells, text):
    path = tmp_path / "kit.cdl"
    path.write_text(text)
    with pytest.raises(findings.FindingsError):
        findings.kit_devices(path, cells)


def test_missing_library_cell_fails(tmp_path):
    path = tmp_path / "t.cdl"
    path.write_text(LIBRARY)
    with pytest.raises(findings.FindingsError, match="no subcircuit t_none"):
        findings.library_devices(path, "t_none")
