# ----------------------------------------------------------------------
# test_parking.py    Parking picks, the carry program and move energies
# ----------------------------------------------------------------------

import itertools
import json
import random
from fractions import Fraction
from pathlib import Path

import pytest

from axstil import cli, liberty, library, logic, parking, spice, standby, tech
from axstil.parking import ParkingError, Vector
from axstil.standby import State

ROOT = Path(__file__).resolve().parents[1]
CORNERS = spice.corners(ROOT / spice.LIMITS)
TYPICAL = CORNERS[0]
MEASURED = ROOT / "build" / "standby" / "standby.json"
LIBERTY = ROOT / "build" / "lib"
WIDTH = 4


def measured():
    if not MEASURED.is_file():
        pytest.fail(f"{MEASURED}: no standby figures, run axstil standby first")
    return standby.load(MEASURED)


def make_state(name, label, power, static=0.0, vdd=1.2):
    values = dict(logic.states(list(library.info(name).inputs)))[label]
    supply = power / vdd
    return State(label, dict(values), supply, dict.fromkeys(values, 0.0), power, static, {})


def make_results(tables, loads=()):
    """Standby results at both corners holding the given power per state of each cell."""
    corners = [{"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
               for corner in CORNERS]
    units = [{"name": name, "style": library.info(name).style, "inputs": list(library.info(name).inputs),
              "loads": ["X1"] if name in loads else []} for name in tables]
    found = {corner["name"]: {name: [make_state(name, label, power, vdd=corner["vdd"])
                                     for label, power in figures.items()]
                              for name, figures in tables.items()}
             for corner in corners}
    return standby.Results("0123456789ab", corners, units, found, [], None)


def uniform(figures):
    return [dict(figures) for _ in range(WIDTH)]


def maj(a, b, c):
    return int(a + b + c >= 2)


def greedy(costs):
    """Each stage takes its own cheapest state for the carry it is given."""
    first = min(costs[0], key=lambda label: (costs[0][label], int(label, 2)))
    chosen, carry = [first], maj(*(int(bit) for bit in first))
    for stage in costs[1:]:
        label = min((f"{a}{b}{carry}" for a, b in itertools.product((0, 1), repeat=2)),
                    key=lambda label: (stage[label], int(label, 2)))
        chosen.append(label)
        carry = maj(*(int(bit) for bit in label))
    return sum((stage[label] for stage, label in zip(costs, chosen)), Fraction(0))


def agrees_with_exhaustive(costs):
    low, low_total = parking.extreme(costs, 1)
    high, high_total = parking.extreme(costs, -1)
    search_low, search_high, search_mean = parking.exhaustive(costs)
    assert (low.a, low.b, low.ci) == (search_low.a, search_low.b, search_low.ci)
    assert (high.a, high.b, high.ci) == (search_high.a, search_high.b, search_high.ci)
    assert low_total == parking.total(costs, search_low)
    assert high_total == parking.total(costs, search_high)
    assert parking.mean(costs) == search_mean
    return low, high


# ----------------------------------------------------------------------
# Picks of one cell
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [["00", "01", "10", "11"], ["11", "10", "01", "00"]],
                         ids=["least first", "least last"])
def test_parking_and_worst_state_in_both_orders(order):
    powers = {"00": 20e-12, "01": 50e-12, "10": 10e-12, "11": 80e-12}
    results = make_results({"axs_nand2_scmos_1": {label: powers[label] for label in order}})
    found = parking.table(results, TYPICAL.name, "axs_nand2_scmos_1")
    picked = parking.pick(found, "axs_nand2_scmos_1", TYPICAL.name, TYPICAL.vdd)
    assert (picked.park, picked.worst) == ("10", "11")
    assert picked.park_power * 1e12 == pytest.approx(10, abs=1e-9)
    assert picked.mean_power * 1e12 == pytest.approx(40, abs=1e-9)
    assert picked.saving_worst * 1e12 == pytest.approx(70, abs=1e-9)
    assert picked.saving_mean * 1e12 == pytest.approx(30, abs=1e-9)


def test_equal_figures_go_to_the_lower_state():
    results = make_results({"axs_fa_scmos_1": {label: 5e-12 for label in
                                               ["110", "011", "000", "101", "001", "111", "010", "100"]}})
    found = parking.table(results, TYPICAL.name, "axs_fa_scmos_1")
    picked = parking.pick(found, "axs_fa_scmos_1", TYPICAL.name, TYPICAL.vdd)
    assert (picked.park, picked.worst) == ("000", "000")
    assert picked.saving_mean == 0


def test_pseudo_nmos_counts_static_current_and_gives_least_leakage():
    name = "axs_nand2_pseudo_1"
    results = make_results({name: {"00": 30e-12, "01": 12e-6 + 5e-12, "10": 12e-6 + 20e-12, "11": 12e-6 + 8e-12}},
                           loads=[name])
    for entry in results.found[TYPICAL.name][name][1:]:
        entry.static = 10e-6
    found = parking.table(results, TYPICAL.name, name)
    picked = parking.pick(found, name, TYPICAL.name, 1.2, loaded=True)
    assert (picked.park, picked.worst, picked.least_leakage) == ("00", "10", "01")
    assert picked.least_leakage_power * 1e12 == pytest.approx(5, abs=1e-6)


def test_illegal_differential_state_is_refused():
    name = "axs_and2_dcvsl_1"
    results = make_results({name: {"00": 1e-11, "01": 2e-11, "10": 3e-11, "11": 4e-11}})
    results.found[TYPICAL.name][name][3].values["A_N"] = 1
    with pytest.raises(ParkingError, match=r"state 11: breaks \(A \^ A_N\)"):
        parking.table(results, TYPICAL.name, name)


def test_missing_or_doubled_state_fails():
    name = "axs_nand2_scmos_1"
    results = make_results({name: {"00": 1e-11, "01": 2e-11, "10": 3e-11}})
    with pytest.raises(ParkingError, match="no figures of state 11"):
        parking.table(results, TYPICAL.name, name)
    results = make_results({name: {"00": 1e-11, "01": 2e-11, "10": 3e-11, "11": 4e-11}})
    results.found[TYPICAL.name][name].append(results.found[TYPICAL.name][name][0])
    with pytest.raises(ParkingError, match="given twice"):
        parking.table(results, TYPICAL.name, name)


def test_missing_corner_fails():
    results = make_results({"axs_nand2_scmos_1": {"00": 1e-11, "01": 2e-11, "10": 3e-11, "11": 4e-11}})
    with pytest.raises(ParkingError, match="no standby figures at corner nokit_1p20V_25C"):
        parking.table(results, "nokit_1p20V_25C", "axs_nand2_scmos_1")
    del results.found[CORNERS[1].name]
    with pytest.raises(ParkingError, match=f"no standby figures of axs_nand2_scmos_1 at {CORNERS[1].name}"):
        parking.table(results, CORNERS[1].name, "axs_nand2_scmos_1")


def test_missing_or_garbled_standby_file_fails(tmp_path):
    with pytest.raises(ParkingError, match="file not found"):
        parking.load_standby(tmp_path / "none.json")
    path = tmp_path / "standby.json"
    path.write_text('{"command": "axstil standby", "inputs": ')
    with pytest.raises(ParkingError, match="cannot read"):
        parking.load_standby(path)
    path.write_text(json.dumps({"command": "axstil standby", "inputs": "0123456789ab", "corners": []}))
    with pytest.raises(ParkingError, match="cannot read"):
        parking.load_standby(path)


def test_command_fails_on_a_missing_standby_file(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["parking", "--standby", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 1
    assert "none.json: file not found" in capsys.readouterr().err


def test_differential_adder_without_inverter_figures_fails():
    results = make_results({"axs_fa_dcvsl_1": {label: 1e-10 for label, _ in
                                               logic.states(library.get("axs_fa_dcvsl_1").inputs)}})
    style = next(style for style in library.STYLES if style.name == "DCVSL")
    with pytest.raises(ParkingError, match="no standby figures of sg13g2_inv_1"):
        parking.style_costs(results, TYPICAL.name, style, WIDTH)


def test_inverter_is_a_standby_unit():
    folder = ROOT / "build" / "extracted"
    if not (folder / "sg13g2_inv_1.spice").is_file():
        pytest.fail(f"{folder} holds no sg13g2_inv_1.spice: run make extract first")
    unit = standby.kit_cell(library.INVERTER, folder)
    assert (unit.name, unit.style, unit.inputs, unit.outputs) == ("sg13g2_inv_1", "kit", ("A",), ("Y",))
    assert [label for label, _ in standby.states(unit)] == ["0", "1"]


def test_inverter_without_netlist_fails(tmp_path):
    with pytest.raises(standby.StandbyError, match="sg13g2_inv_1.spice: netlist not found"):
        standby.kit_cell(library.INVERTER, tmp_path)


# ----------------------------------------------------------------------
# Carry program against exhaustive search
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
@pytest.mark.parametrize("style", parking.styles(), ids=lambda style: style.name)
def test_program_on_measured_tables(style, corner):
    costs = parking.style_costs(measured(), corner, style, WIDTH)
    agrees_with_exhaustive(costs)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_program_on_seeded_tables(seed):
    draw = random.Random(seed)
    costs = [{f"{a}{b}{c}": Fraction(draw.uniform(1e-12, 1e-9))
              for a, b, c in itertools.product((0, 1), repeat=3)} for _ in range(WIDTH)]
    agrees_with_exhaustive(costs)


@pytest.mark.parametrize("seed", [4, 5, 6])
def test_program_on_seeded_tables_with_ties(seed):
    draw = random.Random(seed)
    costs = [{f"{a}{b}{c}": Fraction(draw.randint(1, 3)) for a, b, c in itertools.product((0, 1), repeat=3)}
             for _ in range(WIDTH)]
    agrees_with_exhaustive(costs)


# Stage 001 costs 1, 111 costs 2, every state with CI low 10, and 011 and 101 cost 3.
DR21 = {"000": 10, "010": 10, "100": 10, "110": 10, "001": 1, "111": 2, "011": 3, "101": 3}


def test_program_on_the_table_where_greedy_loses():
    costs = uniform({label: Fraction(cost) for label, cost in DR21.items()})
    low, high = agrees_with_exhaustive(costs)
    assert (low.a, low.b, low.ci, low.power) == (0x7, 0x7, 1, 7.0)
    assert low.text() == "A=0x7, B=0x7, CI=1"
    assert (high.a, high.b, high.ci, high.power) == (0, 0, 0, 40.0)


def test_greedy_pick_loses_on_that_table():
    costs = uniform({label: Fraction(cost) for label, cost in DR21.items()})
    assert greedy(costs) == 31
    assert parking.extreme(costs, 1)[1] == 7


def test_equal_tables_give_the_lowest_vector():
    costs = uniform({f"{a}{b}{c}": Fraction(3) for a, b, c in itertools.product((0, 1), repeat=3)})
    for sense in (1, -1):
        found, total = parking.extreme(costs, sense)
        assert (found.a, found.b, found.ci, total) == (0, 0, 0, 12)


@pytest.mark.parametrize("cheap", ["000", "111"], ids=["least first", "least last"])
def test_program_picks_the_cheap_state_in_both_orders(cheap):
    figures = {f"{a}{b}{c}": Fraction(5) for a, b, c in itertools.product((0, 1), repeat=3)}
    figures[cheap] = Fraction(1)
    figures["010" if cheap == "000" else "101"] = Fraction(9)
    low, high = agrees_with_exhaustive(uniform(figures))
    assert low.stages() == [cheap] * WIDTH
    assert high.stages() == (["010"] * WIDTH if cheap == "000" else ["101"] * WIDTH)


def test_vector_order_and_text():
    vector = Vector(16, 0x8001, 0x00F0, 1, 0.0)
    assert vector.value == 0x8001 * 2 ** 17 + 0x00F0 * 2 + 1
    assert vector.text() == "A=0x8001, B=0x00F0, CI=1"
    assert vector.stages()[:2] == ["101", "001"]


@pytest.mark.parametrize("width, passes", [(0, False), (1, True)])
def test_adder_width_just_past_its_limit(width, passes):
    results = make_results({"axs_fa_scmos_1": {f"{number:03b}": (number + 1) * 1e-12 for number in range(8)}})
    style = library.STYLES[0]
    if passes:
        built = parking.adder(results, TYPICAL.name, style, width)
        assert (built.least.text(), built.worst.text()) == ("A=0x0, B=0x0, CI=0", "A=0x1, B=0x1, CI=1")
    else:
        with pytest.raises(ParkingError, match="has no stage"):
            parking.adder(results, TYPICAL.name, style, width)


def test_inverters_of_a_differential_adder():
    adder = {f"{a}{b}{c}": 0.0 for a, b, c in itertools.product((0, 1), repeat=3)}
    costs = parking.stage_costs(adder, {"0": 1.0, "1": 10.0}, WIDTH, ("A", "B", "CI"))
    assert (costs[0]["000"], costs[0]["111"], costs[0]["101"]) == (3, 30, 21)
    assert (costs[1]["000"], costs[1]["111"], costs[1]["101"]) == (2, 20, 11)
    single = parking.stage_costs(adder, {}, WIDTH)
    assert all(cost == 0 for stage in single for cost in stage.values())


# ----------------------------------------------------------------------
# Move energy and break-even time
# ----------------------------------------------------------------------

HAND = """
library (hand) {
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  cell (axs_nand2_scmos_1) {
    pin (A) { direction : input; capacitance : 0.003; rise_capacitance : 0.0031; fall_capacitance : 0.0029; }
    pin (B) { direction : input; capacitance : 0.002; rise_capacitance : 0.0021; fall_capacitance : 0.0019; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        rise_power (scalar) { index_1 ("0.1, 0.3, 0.5"); index_2 ("0.01, 0.03");
                              values ("9, 9", "0.001, 0.002", "9, 9"); }
        fall_power (scalar) { index_1 ("0.1, 0.3, 0.5"); index_2 ("0.01, 0.03");
                              values ("9, 9", "0.003, 0.004", "9, 9"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (scalar) { index_1 ("0.1, 0.3, 0.5"); index_2 ("0.01, 0.03");
                              values ("9, 9", "0.004, 0.008", "9, 9"); }
        fall_power (scalar) { index_1 ("0.1, 0.3, 0.5"); index_2 ("0.01, 0.03");
                              values ("9, 9", "0.002, 0.004", "9, 9"); }
      }
    }
  }
}
"""


def hand_library(text=HAND):
    return liberty.parse(text, "hand.lib")


def test_move_energy_by_hand():
    # 11 to 10: B falls and Y rises. B to Y rise_power at the middle slew, halfway
    # between 10 and 30 fF, is 6 fJ, and Y charges 20 fF to 1.2 V, 28.8 fJ.
    there = parking.cell_move(hand_library(), "axs_nand2_scmos_1", {"A": 1, "B": 1}, {"A": 1, "B": 0}, 1.2)
    assert (there.internal * 1e15, there.inputs * 1e15, there.outputs * 1e15) == pytest.approx(
        (6.0, 0.0, 28.8), abs=1e-9)
    # 10 to 11: B rises and Y falls. B to Y fall_power is 3 fJ and the B pin takes
    # 2.1 fF times 1.44 V2, 3.024 fJ.
    back = parking.cell_move(hand_library(), "axs_nand2_scmos_1", {"A": 1, "B": 0}, {"A": 1, "B": 1}, 1.2)
    assert (back.internal * 1e15, back.inputs * 1e15, back.outputs * 1e15) == pytest.approx(
        (3.0, 3.024, 0.0), abs=1e-9)
    assert (there.total + back.total) * 1e15 == pytest.approx(40.824, abs=1e-9)


def test_move_energy_with_edges_exchanged_fails_the_hand_figure():
    swapped = HAND.replace("rise_power", "RISE").replace("fall_power", "rise_power").replace("RISE", "fall_power")
    there = parking.cell_move(hand_library(swapped), "axs_nand2_scmos_1",
                              {"A": 1, "B": 1}, {"A": 1, "B": 0}, 1.2)
    assert there.total * 1e15 != pytest.approx(34.8, abs=0.5)


def test_two_inputs_toggling_count_both_arcs():
    # 00 to 11: Y falls, both A to Y and B to Y fall_power count (3.5 and 3 fJ), both pins rise.
    found = parking.cell_move(hand_library(), "axs_nand2_scmos_1", {"A": 0, "B": 0}, {"A": 1, "B": 1}, 1.2)
    assert found.internal * 1e15 == pytest.approx(6.5, abs=1e-9)
    assert found.inputs * 1e15 == pytest.approx((3.1 + 2.1) * 1.44, abs=1e-9)
    assert found.outputs == 0


def test_arc_whose_output_stays_takes_the_mean_of_its_tables():
    # 00 to 10: A rises and Y stays high. A to Y rise_power is 1.5 fJ and fall_power 3.5 fJ.
    found = parking.cell_move(hand_library(), "axs_nand2_scmos_1", {"A": 0, "B": 0}, {"A": 1, "B": 0}, 1.2)
    assert (found.internal * 1e15, found.inputs * 1e15, found.outputs) == pytest.approx(
        (2.5, 3.1 * 1.44, 0.0), abs=1e-9)


def test_input_without_internal_power_fails():
    text = HAND.replace('related_pin : "B"', 'related_pin : "C"')
    with pytest.raises(ParkingError, match="no internal power of input B"):
        parking.cell_move(hand_library(text), "axs_nand2_scmos_1", {"A": 1, "B": 1}, {"A": 1, "B": 0}, 1.2)


# A to Y with its internal power in the side state B = 1 alone, as the
# characteriser writes an arc whose kept states move different outputs
STATED = HAND.replace('related_pin : "A";', 'related_pin : "A";\n        when : "B";')


def test_state_dependent_arc_takes_the_group_that_holds():
    # 01 to 11: A rises with B = 1 and Y falls; A to Y fall_power of B is 3.5 fJ
    found = parking.cell_move(hand_library(STATED), "axs_nand2_scmos_1", {"A": 0, "B": 1}, {"A": 1, "B": 1}, 1.2)
    assert found.internal * 1e15 == pytest.approx(3.5, abs=1e-9)


def test_state_dependent_arc_with_no_group_holding_gives_none():
    # 00 to 10: Y stays high with B = 0, and no group of A holds there
    found = parking.cell_move(hand_library(STATED), "axs_nand2_scmos_1", {"A": 0, "B": 0}, {"A": 1, "B": 0}, 1.2)
    assert found.internal == 0.0


def test_state_dependent_arc_takes_the_mean_before_and_after():
    # 00 to 11: A's group holds after the move (3.5 fJ) and not before; B to Y is 3 fJ
    found = parking.cell_move(hand_library(STATED), "axs_nand2_scmos_1", {"A": 0, "B": 0}, {"A": 1, "B": 1}, 1.2)
    assert found.internal * 1e15 == pytest.approx(3.5 / 2 + 3.0, abs=1e-9)


def fa_power(pin, when, rise, fall):
    condition = f'\n        when : "{when}";' if when else ""
    return f"""
      internal_power () {{
        related_pin : "{pin}";{condition}
        rise_power (scalar) {{ index_1 ("0.1, 0.6408, 1"); index_2 ("0.01, 0.03");
                              values ("9, 9", "{rise}, {rise}", "9, 9"); }}
        fall_power (scalar) {{ index_1 ("0.1, 0.6408, 1"); index_2 ("0.01, 0.03");
                              values ("9, 9", "{fall}, {fall}", "9, 9"); }}
      }}"""


# A of an SCMOS full adder: S in two groups, by whether B equals CI, and CO in one
HAND_FA = HAND.split("  cell (")[0] + f"""
  cell (axs_fa_scmos_1) {{
    pin (A) {{ direction : input; capacitance : 0.002; rise_capacitance : 0.002; fall_capacitance : 0.002; }}
    pin (B) {{ direction : input; capacitance : 0.002; rise_capacitance : 0.002; fall_capacitance : 0.002; }}
    pin (CI) {{ direction : input; capacitance : 0.002; rise_capacitance : 0.002; fall_capacitance : 0.002; }}
    pin (S) {{
      direction : output;
      function : "A^B^CI";{fa_power("A", "(!B&!CI)|(B&CI)", 0.040, 0.030)}{fa_power("A", "(!B&CI)|(B&!CI)", 0.020, 0.010)}
    }}
    pin (CO) {{
      direction : output;
      function : "(A&B)|(CI&(A|B))";{fa_power("A", "", 0.005, 0.007)}
    }}
  }}
}}
"""


def test_stated_input_leaves_out_the_outputs_it_does_not_move():
    # 000 to 100: S rises with B = CI, CO stays; only the S group of B = CI counts
    found = parking.cell_move(hand_library(HAND_FA), "axs_fa_scmos_1", {"A": 0, "B": 0, "CI": 0},
                              {"A": 1, "B": 0, "CI": 0}, 1.2)
    assert found.internal * 1e15 == pytest.approx(40.0, abs=1e-9)
    # 001 to 101: S falls and CO rises with B != CI
    found = parking.cell_move(hand_library(HAND_FA), "axs_fa_scmos_1", {"A": 0, "B": 0, "CI": 1},
                              {"A": 1, "B": 0, "CI": 1}, 1.2)
    assert found.internal * 1e15 == pytest.approx(10.0 + 5.0, abs=1e-9)


def test_two_groups_holding_fail():
    both = STATED.replace('related_pin : "B";', 'related_pin : "A";\n        when : "!A|B";')
    with pytest.raises(ParkingError, match="2 internal_power groups"):
        parking.cell_move(hand_library(both), "axs_nand2_scmos_1", {"A": 0, "B": 1}, {"A": 1, "B": 1}, 1.2)


def test_state_dependent_arc_without_a_side_state_fails():
    cell = hand_library(STATED).cell("axs_nand2_scmos_1")
    with pytest.raises(ParkingError, match="none is given"):
        parking.internal(hand_library(STATED), cell, "Y", "A", True, 0.02e-12)


@pytest.mark.parametrize("load, passes", [(0.0099e-12, False), (0.01e-12, True), (0.03e-12, True),
                                          (0.0301e-12, False)])
def test_load_just_past_the_table_fails(load, passes):
    move = (hand_library(), "axs_nand2_scmos_1", {"A": 1, "B": 1}, {"A": 1, "B": 0}, 1.2, load)
    if passes:
        assert parking.cell_move(*move).internal > 0
    else:
        with pytest.raises(ParkingError, match="lies outside"):
            parking.cell_move(*move)


def test_move_energy_on_the_built_liberty():
    path = LIBERTY / liberty.path(TYPICAL.name).name
    if not path.is_file():
        pytest.fail(f"{path}: no Liberty, run make lib first")
    found = liberty.read(path)
    cell = found.cell("axs_nand2_scmos_1")
    table = [power for power in cell.pins["Y"].powers if power.related_pin == "B"][0].tables["rise_power"]
    row = table.values[len(table.index_1) // 2]
    low, high = table.index_2[0], table.index_2[1]
    assert low < 0.02 < high
    hand = (row[0] + (0.02 - low) / (high - low) * (row[1] - row[0])) * 1e3 + 20 * TYPICAL.vdd ** 2
    there = parking.cell_move(found, "axs_nand2_scmos_1", {"A": 1, "B": 1}, {"A": 1, "B": 0}, TYPICAL.vdd)
    assert there.total * 1e15 == pytest.approx(hand, abs=1e-9)


def test_nominal_voltage_of_another_corner_fails(tmp_path):
    path = tmp_path / "hand.lib"
    path.write_text(HAND)
    assert parking.read_library(path, 1.2, "hand").name == "hand"
    with pytest.raises(ParkingError, match="nom_voltage 1.2 V, but the corner runs at 1.08 V"):
        parking.read_library(path, 1.08, "hand")


def picked(powers):
    results = make_results({"axs_nand2_scmos_1": powers})
    return parking.pick(parking.table(results, TYPICAL.name, "axs_nand2_scmos_1"), "axs_nand2_scmos_1",
                        TYPICAL.name, 1.2)


def test_break_even_time_by_hand():
    # parking state 10 (Y high); round trips from 00 and 01 toggle no output
    found = parking.Libraries(TYPICAL.name, hand_library(), None)
    chosen = picked({"00": 40e-12, "01": 40e-12, "10": 10e-12, "11": 70e-12})
    energy, time = parking.break_even(found, chosen, 1.2)
    trips = [(5.0 + 3.1 * 1.44),                # 00 and back, A rises, Y stays
             (5.0 + 9.0 + 5.2 * 1.44),          # 01 and back, A and B rise, Y stays
             (6.0 + 28.8 + 3.0 + 2.1 * 1.44)]   # 11 and back
    assert energy * 1e15 == pytest.approx(sum(trips) / 3, abs=1e-9)
    assert time == pytest.approx(energy / 30e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("energy, passes", [(1e-21, True), (0.0, False), (-1e-21, False)])
def test_break_even_needs_a_positive_round_trip(monkeypatch, energy, passes):
    monkeypatch.setattr(parking, "move", lambda *arguments: parking.Energy(energy, 0.0, 0.0))
    chosen = picked({"00": 40e-12, "01": 40e-12, "10": 10e-12, "11": 70e-12})
    if passes:
        assert parking.break_even(None, chosen, 1.2)[0] == pytest.approx(2e-21, rel=1e-12, abs=0)
    else:
        with pytest.raises(ParkingError, match="not positive"):
            parking.break_even(None, chosen, 1.2)


def test_equal_states_never_break_even():
    found = parking.Libraries(TYPICAL.name, hand_library(), None)
    chosen = picked({"00": 10e-12, "01": 10e-12, "10": 10e-12, "11": 10e-12})
    assert parking.break_even(found, chosen, 1.2)[1] is None


def test_reference_adder_move_counts_its_kit_gates():
    path = tech.kit_root() / liberty.kit_path(TYPICAL.name)
    kit = parking.read_library(path, TYPICAL.vdd, "kit")
    found = parking.Libraries(TYPICAL.name, None, kit)
    still = parking.move(found, "axs_reference_fa", "010", "010", TYPICAL.vdd)
    assert still.total == 0
    # 000 to 001: CI rises, so S rises and the gates on the CI path switch
    moved = parking.move(found, "axs_reference_fa", "000", "001", TYPICAL.vdd)
    cap = sum(kit.cell(cell).pins[pin].rise_capacitance for cell, pin in
              (("sg13g2_nand2_1", "A"), ("sg13g2_nand2_1", "A"), ("sg13g2_nor2_1", "A")))
    assert moved.inputs * 1e15 == pytest.approx(cap * 1e3 * TYPICAL.vdd ** 2, abs=1e-9)
    assert moved.outputs * 1e15 == pytest.approx(20 * TYPICAL.vdd ** 2, abs=1e-9)
    assert moved.internal > 0


# ----------------------------------------------------------------------
# Saved figures
# ----------------------------------------------------------------------

def test_saved_figures_read_back(tmp_path):
    data = {"command": parking.COMMAND, "standby_inputs": "abc123", "corners": [], "cells": {}, "adders": {},
            "typical_vector_at": {}}
    path = tmp_path / "parking.json"
    path.write_text(json.dumps(data))
    assert parking.read(path, "abc123") == data


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("{not json", "Expecting"),
    ('{"command": "axstil standby"}', "not written by"),
    ('{"command": "axstil parking", "standby_inputs": "abc123"}', "no corners"),
    ('{"command": "axstil parking", "standby_inputs": "def456", "corners": [], "cells": {}, "adders": {}, '
     '"typical_vector_at": {}}', "not of the present inputs"),
])
def test_missing_garbled_or_stale_figures_fail(tmp_path, text, message):
    path = tmp_path / "parking.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(parking.ParkingError, match=message):
        parking.read(path, "abc123")
