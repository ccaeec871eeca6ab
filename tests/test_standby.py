# ----------------------------------------------------------------------
# test_standby.py    Standby current picks, readings and cross-checks
# ----------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from xml.etree import ElementTree

import pytest

from axstil import library, spice, standby
from axstil.standby import Extremes, Hand, State, StandbyError, Tail
import builders

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CORNERS = spice.corners(ROOT / spice.LIMITS)
TYPICAL = CORNERS[0]


def netlists():
    folder = ROOT / "build" / "extracted"
    if not (folder / "axs_nand2_pseudo_1.spice").is_file():
        pytest.fail(f"{folder} holds no extracted netlists: run make extract first")
    return folder


def state(label, leakage, static=0.0):
    values = dict(zip(("A", "B", "CI"), (int(bit) for bit in label)))
    return State(label, values, leakage + static, dict.fromkeys(values, 0.0), 1.2 * (leakage + static), static, {})


def patched(tmp_path, patch):
    """A copy of the package and its limits with one deliberate test bug applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "axstil", copy / "axstil", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True)
    return copy


def run_in(copy, script, *arguments):
    return subprocess.run([sys.executable, "-c", script, *arguments], cwd=copy, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))


# ----------------------------------------------------------------------
# Worst and best state
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [["11", "00", "01", "10"], ["00", "01", "10", "11"]],
                         ids=["worst first", "worst last"])
def test_worst_and_best_in_both_orders(order):
    currents = {"00": 2e-12, "01": 1e-12, "10": 3e-12, "11": 9e-12}
    found = [state(label, currents[label]) for label in order]
    picked = standby.extremes(found)
    assert (picked.worst.label, picked.best.label) == ("11", "01")
    assert picked.ratio == pytest.approx(9.0)
    standby.verify(found, picked)


def test_equal_currents_pick_the_first_state():
    found = [state(label, 5e-12) for label in ("10", "00", "11")]
    picked = standby.extremes(found)
    assert picked.worst is found[0] and picked.best is found[0]
    assert picked.ratio == 1.0


def test_static_current_stays_out_of_the_picks():
    found = [state("00", 20e-12), state("11", 6e-12, static=10e-6)]
    picked = standby.extremes(found)
    assert (picked.worst.label, picked.best.label) == ("00", "11")


@pytest.mark.parametrize("wrong", ["least as worst", "greatest as best"])
def test_verify_refuses_a_wrong_pick(wrong):
    found = [state("00", 1e-12), state("01", 4e-12), state("10", 2e-12)]
    picked = Extremes(found[0], found[0]) if wrong == "least as worst" else Extremes(found[1], found[1])
    with pytest.raises(StandbyError, match="draws (less|more) than"):
        standby.verify(found, picked)


def test_no_positive_best_fails():
    with pytest.raises(StandbyError, match="no ratio"):
        standby.extremes([state("00", 1e-12), state("01", -1e-15)])


PICKS = """
from axstil import standby
from axstil.standby import State
def state(label, current):
    return State(label, {}, current, {}, current, 0.0, {})
for currents in ([9e-12, 1e-12, 3e-12], [1e-12, 3e-12, 9e-12]):
    found = [state(str(index), current) for index, current in enumerate(currents)]
    picked = standby.extremes(found)
    print(picked.worst.supply, picked.best.supply)
    standby.verify(found, picked)
"""


def test_least_as_worst_fault_is_caught(tmp_path):
    done = run_in(patched(tmp_path, "leakage_worst_as_least.patch"), PICKS)
    assert done.returncode != 0
    assert "draws less than" in done.stderr
    assert run_in(ROOT, PICKS).returncode == 0


# ----------------------------------------------------------------------
# ngspice printout
# ----------------------------------------------------------------------

NAND2 = standby.Unit("axs_nand2_scmos_1", "SCMOS", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",),
                     (("Y", "!(A & B)"),), (), ())


def printout():
    lines = []
    for label, values in standby.states(NAND2):
        lines += [f"supply_{label} = 1.234567890123e-11", f"power_{label} = 1.481481468148e-11",
                  f"input_{label}_a = -2.0e-13", f"input_{label}_b = 3.0e-13",
                  f"level_{label}_y = {0.0 if values['A'] and values['B'] else 1.2}"]
    return "\n".join(lines) + "\n"


def test_printout_is_read():
    found = standby.read(printout(), NAND2, TYPICAL)
    assert [each.label for each in found] == ["00", "01", "10", "11"]
    assert found[2].supply == 1.234567890123e-11
    assert found[2].inputs == {"A": -2.0e-13, "B": 3.0e-13}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("supply_01 = 1.234567890123e-11\n", ""), "no supply_01"),
    (lambda text: text.replace("supply_01 = 1.234567890123e-11", "supply_01 = 1.2345.67e-11"), "cannot read"),
    (lambda text: text.replace("input_10_b = 3.0e-13", "input_10_b = nan"), "cannot read"),
    (lambda text: text + "power_11 = 1e-11\n", "power_11 printed 2 times"),
    (lambda text: text.replace("level_11_y = 0.0", "level_11_y = 1.2"), "Y sits at 1.2 V in state 11"),
    (lambda text: "", "no level_00_y"),
], ids=["missing", "garbled", "not a number", "doubled", "wrong level", "empty"])
def test_damaged_printout_fails(damage, message):
    with pytest.raises(StandbyError, match=message):
        standby.read(damage(printout()), NAND2, TYPICAL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StandbyError, match="netlist not found"):
        standby.unit(library.get("axs_nand2_scmos_1"), tmp_path)


def test_reference_adder_is_built_from_the_kit_cells(tmp_path):
    found = standby.reference(tmp_path / "reference", netlists())
    assert (found.name, found.style) == ("axs_reference_fa", "reference")
    assert found.ports == ("A", "B", "CI", "S", "CO", "VDD", "VSS")
    assert [Path(netlist).stem for netlist in found.netlists] == library.reference_cells() + ["axs_reference_fa"]
    assert found.function("CO") == library.CARRY


def test_reference_adder_with_its_ports_out_of_order_fails(tmp_path, monkeypatch):
    text = library.reference_subckt().replace("A B CI S CO", "A B CI CO S", 1)
    monkeypatch.setattr(library, "reference_subckt", lambda: text)
    with pytest.raises(StandbyError, match="ports A B CI CO S VDD VSS, expected A B CI S CO VDD VSS"):
        standby.reference(tmp_path / "reference", netlists())


def test_reference_adder_without_a_kit_netlist_fails(tmp_path):
    with pytest.raises(StandbyError, match="sg13g2_nand2_1.spice: netlist not found"):
        standby.reference(tmp_path / "reference", tmp_path)


def test_standby_loads_nothing_of_the_study():
    script = "import sys, axstil.standby; print(sorted(name for name in sys.modules if name.startswith('axstil.study')))"
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


# ----------------------------------------------------------------------
# Loads and pass gates
# ----------------------------------------------------------------------

def test_loads_are_the_pmos_with_gate_on_vss():
    folder = netlists()
    assert [load.device for load in standby.unit(library.get("axs_nand2_pseudo_1"), folder).loads] == ["X2"]
    assert len(standby.unit(library.get("axs_fa_pseudo_1"), folder).loads) == 11
    assert standby.unit(library.get("axs_fa_scmos_1"), folder).loads == ()


def test_load_off_vdd_fails():
    devices = [["X2", "n1", "VSS", "Y", "VDD", "sg13_lv_pmos", "w=0.3u", "l=1u"]]
    with pytest.raises(StandbyError, match="no single terminal on VDD"):
        standby.loads(devices, ("A",), "case")


def pass_network(folder):
    """The DCVSPG pass network alone, its devices taken from its CDL."""
    name = "axs_and2_dcvspg"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(builders.pass_network(name)[1])
    return replace(library.get("axs_and2_dcvspg_1"), name=name)


def test_pass_gate_input_share(tmp_path):
    """R2-2: with A = 1 and B = 0 the off pass device is fed by the source on A."""
    unit = standby.unit(pass_network(tmp_path / "netlist"), tmp_path / "netlist")
    found = {each.label: each for each in standby.operate(unit, TYPICAL, tmp_path / "op")}["10"]
    inputs = found.power - TYPICAL.vdd * found.supply
    assert inputs > 0.25 * found.power
    assert found.inputs["A"] > 0 and found.inputs["B_N"] > 0


# ----------------------------------------------------------------------
# Transient tail and square law
# ----------------------------------------------------------------------

@pytest.mark.parametrize("style", sorted(standby.TAILS))
def test_tail_agrees_with_op(tmp_path, style):
    cell, label, neighbour = standby.TAILS[style]
    unit = standby.unit(library.get(cell), netlists())
    op = {each.label: each for each in standby.operate(unit, TYPICAL, tmp_path / "op")}[label].supply
    tail = standby.settled_tail(unit, TYPICAL, label, neighbour, tmp_path / "tail")
    standby.judge_tail(Tail(style, cell, TYPICAL.name, label, neighbour, op, tail))


DOUBLED = """
import sys
from pathlib import Path
from axstil import cdl, library, spice, standby
cell, label, neighbour, extracted, folder = sys.argv[1:]
corner = spice.corners()[0]
unit = standby.unit(library.get(cell), extracted)
op = {each.label: each for each in standby.operate(unit, corner, Path(folder) / "op")}[label].supply
tail = standby.settled_tail(unit, corner, label, neighbour, Path(folder) / "tail")
standby.judge_tail(standby.Tail("", cell, corner.name, label, neighbour, op, tail))
"""


def test_doubled_op_fails_the_tail(tmp_path):
    cell, label, neighbour = standby.TAILS["SCMOS"]
    arguments = [cell, label, neighbour, str(netlists()), str(tmp_path / "run")]
    done = run_in(patched(tmp_path, "standby_op_doubled.patch"), DOUBLED, *arguments)
    assert done.returncode != 0
    assert "disagrees with the transient tail" in done.stderr


@pytest.mark.parametrize("difference, passes", [(0.199, True), (-0.199, True), (0.201, False), (-0.201, False)])
def test_tail_limit(difference, passes):
    tail = Tail("SCMOS", "axs_fa_scmos_1", TYPICAL.name, "000", "100", 1e-10, 1e-10 * (1 + difference))
    if passes:
        standby.judge_tail(tail)
    else:
        with pytest.raises(StandbyError, match="disagrees"):
            standby.judge_tail(tail)


def test_neighbour_must_differ_in_one_input():
    unit = standby.unit(library.get("axs_fa_scmos_1"), netlists())
    with pytest.raises(StandbyError, match="no neighbour"):
        standby.tail_deck(unit, TYPICAL, "000", "110")


def test_square_law_of_one_load(tmp_path):
    """Vth and beta from an .op of the load alone, against the static current of the NAND2 in state 11."""
    unit = standby.unit(library.get(standby.HAND_CELL), netlists())
    simulated = {each.label: each for each in standby.operate(unit, TYPICAL, tmp_path / "op")}[standby.HAND_STATE]
    found = standby.hand(unit, TYPICAL, simulated.static, tmp_path / "hand")
    assert simulated.static == pytest.approx(simulated.supply, rel=1e-5)
    standby.judge_hand(found)


@pytest.mark.parametrize("difference, passes", [(0.399, True), (-0.399, True), (0.401, False), (-0.401, False)])
def test_square_law_limit(difference, passes):
    found = Hand("axs_nand2_pseudo_1", "X2", TYPICAL.name, 0.3e-6, 1e-6, 0.36, 3.2e-5,
                 1e-5 * (1 + difference), 1e-5)
    if passes:
        standby.judge_hand(found)
    else:
        with pytest.raises(StandbyError, match="square law"):
            standby.judge_hand(found)


# ----------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------

def results():
    corners = [{"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
               for corner in CORNERS]
    units = [{"name": "axs_nand2_scmos_1", "style": "SCMOS", "inputs": ["A", "B"], "loads": []},
             {"name": "axs_fa_scmos_1", "style": "SCMOS", "inputs": ["A", "B", "CI"], "loads": []}]
    adder = [state(f"{number:03b}", (number + 2) * 1e-11) for number in range(8)]
    found = {corner["name"]: {"axs_nand2_scmos_1": [state("00", 3e-12), state("01", 1e-12),
                                                    state("10", 2e-12), state("11", 7e-12)],
                              "axs_fa_scmos_1": adder}
             for corner in corners}
    tails = [Tail("SCMOS", "axs_nand2_scmos_1", TYPICAL.name, "11", "01", 7e-12, 7.1e-12)]
    hand = Hand("axs_nand2_pseudo_1", "X2", TYPICAL.name, 0.3e-6, 1e-6, 0.36, 3.2e-5, 1.1e-5, 1e-5)
    return standby.Results("0123456789ab", corners, units, found, tails, hand)


def test_results_round_trip(tmp_path):
    path = standby.save(results(), tmp_path / "standby.json")
    again = standby.load(path, "0123456789ab")
    assert again.found == results().found
    assert standby.check(again) == []


def test_stale_missing_or_garbled_results_fail(tmp_path):
    path = standby.save(results(), tmp_path / "standby.json")
    with pytest.raises(StandbyError, match="not of the present inputs"):
        standby.load(path, "ba9876543210")
    with pytest.raises(StandbyError, match="file not found"):
        standby.load(tmp_path / "none.json")
    data = json.loads(path.read_text())
    del data["tails"]
    path.write_text(json.dumps(data))
    with pytest.raises(StandbyError, match="cannot read"):
        standby.load(path)


def test_check_wants_every_corner_cell_and_style():
    found = results()
    del found.found[CORNERS[1].name]
    found.tails = []
    failures = " ".join(standby.check(found))
    assert "expected typ_1p20V_25C, slow_1p08V_125C" in failures
    assert "transient tails of no style, expected one of each of SCMOS" in failures


def test_report_names_its_command_and_digest():
    files = standby.report(results())
    assert set(path.name for path in files) == {"standby.rst"} | {
        f"standby_{corner.name}.{kind}" for corner in CORNERS for kind in ("csv", "svg")}
    for path, content in files.items():
        assert "Written by axstil standby (inputs 0123456789ab)" in content.splitlines()[0]
        assert f" {path.name}    Standby current of " in content.splitlines()[2]
        if path.suffix == ".svg":
            assert ElementTree.fromstring(content).tag == "{http://www.w3.org/2000/svg}svg"
    csv = [line for line in files[standby.REPORT / f"standby_{TYPICAL.name}.csv"].splitlines()
           if not line.startswith("#")]
    assert csv[0].startswith("cell,style,state,")
    assert "axs_nand2_scmos_1,SCMOS,A=1 B=1,7.000000000e-12" in csv[4] and csv[4].endswith(",worst")
    assert csv[2].endswith(",best")
