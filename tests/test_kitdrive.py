# ----------------------------------------------------------------------
# test_kitdrive.py    Kit-driven path bench, judge and readers
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from axstil import kitdrive

ROOT = Path(__file__).resolve().parents[1]
REPORT = (ROOT / "tests" / "cases" / "kitdrive_nand2_typ.rpt").read_text()
CONTROL = kitdrive.CONTROL


def arc(spice_ps, sta_ps, pin="A", load=20.0):
    return kitdrive.Arc("axs_and2_dcvspg_1", pin, "Y", "fall", load, spice_ps, sta_ps)


# ----------------------------------------------------------------------
# Judge
# ----------------------------------------------------------------------

@pytest.mark.parametrize("spice_ps, sta_ps, passes", [
    (1000.0, 1049.9, True),         # 4.99%, 49.9 ps apart
    (1000.0, 1050.1, False),        # 5.01%
    (1000.0, 950.1, True),
    (1000.0, 949.9, False),
    (20.0, 21.9, True),             # 9.5%, but 1.9 ps apart
    (20.0, 22.1, False),            # 2.1 ps and 10.5%
    (20.0, 18.1, True),
    (20.0, 17.9, False),
])
def test_arc_passes_within_five_percent_or_two_ps(spice_ps, sta_ps, passes):
    assert arc(spice_ps, sta_ps).passed is passes


def test_worst_is_the_largest_error_outside_two_ps_in_either_order():
    arcs = [arc(100.0, 108.0), arc(100.0, 88.0, pin="B"), arc(20.0, 21.9, load=100.0)]
    assert kitdrive.worst(arcs) == pytest.approx(-12.0, abs=1e-9)
    assert kitdrive.worst(list(reversed(arcs))) == pytest.approx(-12.0, abs=1e-9)


def test_worst_is_zero_when_every_arc_is_within_two_ps():
    assert kitdrive.worst([arc(20.0, 21.9), arc(30.0, 28.1, pin="B")]) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_case_and_largest_sta_delay_are_compared(order):
    found = kitdrive.cases("axs_fa_dcvspg_1")
    same = [case for case in found if case.pin == "CI" and case.load == 100.0
            and any(output == "CO" for output, _ in case.outputs)]
    assert len(same) == 2
    spice_found = [kitdrive.Delay(same[0], "CO", "rise", "rise", 3600.0),
                   kitdrive.Delay(same[1], "CO", "rise", "rise", 3650.0)][::order]
    sta_found = [kitdrive.Delay(same[0], "CO", "rise", "rise", 3240.0),
                 kitdrive.Delay(same[1], "CO", "rise", "rise", 3200.0)][::order]
    [result] = kitdrive.compare("axs_fa_dcvspg_1", spice_found, sta_found)
    assert (result.spice_ps, result.sta_ps) == (3650.0, 3240.0)


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

def test_control_holds_the_other_input_high():
    found = kitdrive.cases(CONTROL)
    assert [(case.pin, case.sides, case.load) for case in found] == [
        ("A", (("B", 1),), 20.0), ("A", (("B", 1),), 100.0),
        ("B", (("A", 1),), 20.0), ("B", (("A", 1),), 100.0)]


def test_adder_runs_every_side_state_with_complements():
    found = kitdrive.cases("axs_fa_dcvspg_1")
    assert len(found) == 24
    carry = [case for case in found if case.pin == "CI" and case.load == 20.0]
    assert [dict(case.sides)["A"] + 2 * dict(case.sides)["B"] for case in carry] == [0, 2, 1, 3]
    assert all(dict(case.sides)["A_N"] == 1 - dict(case.sides)["A"] for case in found if case.pin != "A")


# ----------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------

def test_report_gives_every_delay_from_the_first_inverter():
    found = kitdrive.cases(CONTROL)
    delays = kitdrive.sta_delays(CONTROL, found, REPORT)
    assert len(delays) == 8
    first = {(delay.case.index, delay.event): delay for delay in delays}
    assert first[(0, "rise")].edge == "fall"
    assert first[(0, "rise")].ps == pytest.approx(191.12 - 37.01, abs=1e-6)
    assert first[(0, "fall")].ps == pytest.approx(153.95 - 38.55, abs=1e-6)


def test_truncated_report_fails():
    text = REPORT[:REPORT.index("kitdrive 3 Y fall true") + 400]
    with pytest.raises(kitdrive.KitDriveError, match="truncated"):
        kitdrive.sta_delays(CONTROL, kitdrive.cases(CONTROL), text)


def test_report_cut_inside_a_path_fails():
    lines = REPORT.splitlines()
    start = lines.index("kitdrive 3 Y fall true")
    text = "\n".join(lines[:start + 14] + ["kitdrive end"])
    with pytest.raises(kitdrive.KitDriveError, match="copy 3"):
        kitdrive.sta_delays(CONTROL, kitdrive.cases(CONTROL), text)


def test_garbled_arrival_fails():
    text = REPORT.replace("0.19112 v c0_dut/Y", "0.19l12 v c0_dut/Y", 1)
    with pytest.raises(kitdrive.KitDriveError, match="c0_dut/Y"):
        kitdrive.sta_delays(CONTROL, kitdrive.cases(CONTROL), text)


def test_missing_request_fails():
    lines = REPORT.splitlines()
    start, end = lines.index("kitdrive 2 Y rise true"), lines.index("kitdrive 2 Y fall true")
    text = "\n".join(lines[:start] + lines[end:])
    with pytest.raises(kitdrive.KitDriveError, match="no report for copy 2"):
        kitdrive.sta_delays(CONTROL, kitdrive.cases(CONTROL), text)


def test_no_path_on_the_true_rail_fails():
    lines = REPORT.splitlines()
    start, end = lines.index("kitdrive 1 Y rise true"), lines.index("kitdrive 1 Y fall true")
    text = "\n".join(lines[:start + 1] + ["No paths found."] + lines[end:])
    with pytest.raises(kitdrive.KitDriveError, match="no path"):
        kitdrive.sta_delays(CONTROL, kitdrive.cases(CONTROL), text)


# ----------------------------------------------------------------------
# ngspice crossings
# ----------------------------------------------------------------------

def waves(case, output_rises):
    """The first inverter output falls at 1.0 ns and rises at 3.0 ns, the output follows 0.1 ns later."""
    times = [0.0, 0.95e-9, 1.05e-9, 1.1e-9, 1.15e-9, 2.95e-9, 3.05e-9, 3.1e-9, 3.15e-9, 4.2e-9]
    middle = [1.2, 1.2, 0.0, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 1.2]
    output = [0.0, 0.0, 0.0, 0.6, 1.2, 1.2, 1.2, 0.6, 0.0, 0.0] if output_rises else [0.0] * len(times)
    return {"time": times, case.net("mid"): middle, case.net("Y"): output}


def test_delay_runs_from_the_first_inverter_output():
    case = kitdrive.Case(0, "A", (("B", 1),), 20.0, (("Y", "rise"),))
    timing = kitdrive.Timing(0.9, 2.0, 40.0)
    found = kitdrive.spice_delays([case], waves(case, True), timing, 1.2)
    assert [(delay.event, delay.edge) for delay in found] == [("rise", "rise"), ("fall", "fall")]
    assert found[0].ps == pytest.approx(100.0, abs=1e-6)
    assert found[1].ps == pytest.approx(100.0, abs=1e-6)


def test_missing_crossing_fails():
    case = kitdrive.Case(0, "A", (("B", 1),), 20.0, (("Y", "rise"),))
    timing = kitdrive.Timing(0.9, 2.0, 40.0)
    with pytest.raises(kitdrive.KitDriveError, match="c0_y: no rise"):
        kitdrive.spice_delays([case], waves(case, False), timing, 1.2)


# ----------------------------------------------------------------------
# Control bench
# ----------------------------------------------------------------------

def test_control_bench_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    settings = kitdrive.setup(CONTROL, folder=tmp_path)
    corner = settings.corner.name
    arcs, _ = kitdrive.bench(CONTROL, settings, tmp_path, kitdrive.liberty_path(corner))
    assert len(arcs) == 8
    assert all(0 < arc.spice_ps < 1000 and abs(arc.error_pct) < 15 for arc in arcs)
