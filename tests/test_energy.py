# ----------------------------------------------------------------------
# test_energy.py    Edge energy and pin capacitance against lone decks
# ----------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from axstil import liberty, logic, spice
import builders

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CORNERS = spice.corners(ROOT / spice.LIMITS)
CORNER = CORNERS[0]
WAVEFORM = tomllib.loads((ROOT / "signoff" / "axstil.toml").read_text())["models"]["waveform"]
LIMIT = 0.10

# One grid point of each cell, chosen where the rising and the falling
# edge differ by far more than the limit, so that an exchange must show.
# Per output, the edge it makes while the pin rises.
ENERGY_CASES = {
    "axs_nand2_scmos_1": ("A", {"B": 1}, 0.0186, 0.001, {"Y": "fall"}),
    "axs_and2_dcvsl_1": ("A", {"B": 1}, 0.0186, 0.0648, {"X": "rise", "Y": "fall"}),
}

# The middle slew at the smallest load, where Liberty takes pin
# capacitance. The pass-gate control B_N of the DCVSPG pass network is a pin
# whose rise and fall capacitance differ by more than 20%.
CAPACITANCE_CASES = {
    "axs_and2_dcvsl_1": ("A", {"B": 1}, 0.3294, 0.001, None),
    "axs_and2_dcvspg_1": ("B", {"A": 1}, 0.3294, 0.001, "B_N"),
}

# The DCVSPG gate puts an inverter behind every pin, which evens out rise and
# fall capacitance. Its pass network is therefore characterised alone, from
# its schematic, in a tree of its own under the gate's name and pins.
NETWORK = {"axs_and2_dcvspg_1"}

# The characteriser at one grid point, run in the copy of the code that
# PYTHONPATH names; prints per output and edge the Liberty energy in J,
# and per input its (rise, fall) capacitance in F.
POINT = """
import json, sys
from pathlib import Path
from axstil import spice
from axstil.characterise import bench, liberty, plan

name, pin, side, slew, load, root, folder = json.loads(sys.argv[1])
side = tuple(sorted(side.items()))
corner = spice.corners()[0]
folder = Path(folder)
each = plan.Plan(name, corner, Path(root) / "build/extracted" / f"{name}.spice", Path(root) / "cells" / f"{name}.cdl", folder)
each.standby = bench.standby(each.cell, corner, folder / "standby")
run = bench.Run(pin, side, slew, load)
_, needs = bench.probe(each.cell, corner, [run], folder / "probe", each.standby)
each.runs, _ = bench.measured(each.cell, corner, [run], folder / "run", each.standby, [bench.window(needs[run])])
each.slews, each.loads = [slew], [load]
each.arcs = [plan.Arc(pin, output, "", {"rise": [side], "fall": [side]}) for output in each.cell.responses(pin, side)]
result = each.result()
energy = {arc.output: {edge: tables[2][0][0] * 1e-12 for edge, tables in liberty.arc_tables(result, arc).items()}
          for arc in each.arcs}
print(json.dumps({"energy": energy, "capacitance": result.capacitance}))
"""


def characterised(code, name, pin, side, slew, load, folder, root=ROOT):
    """Liberty energy and capacitance at one grid point, from the characteriser in code."""
    arguments = json.dumps([name, pin, side, slew, load, str(root), str(folder)])
    done = subprocess.run([sys.executable, "-c", POINT, arguments], cwd=code, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(code)))
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


def patched(tmp_path, patch):
    """A copy of the package and its configuration with one deliberate test bug applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "axstil", copy / "axstil", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True, capture_output=True)
    return copy


def netlist(name, root=ROOT):
    path = root / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract first")
    return path


def network_root(folder, name):
    """A tree whose schematic and netlist of name hold only the gate's pass network."""
    schematic, netlist = builders.pass_network(name)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "extracted").mkdir(parents=True, exist_ok=True)
    (folder / "cells" / f"{name}.cdl").write_text(schematic)
    (folder / "build" / "extracted" / f"{name}.spice").write_text(netlist)
    return folder


# ----------------------------------------------------------------------
# Lone deck
# ----------------------------------------------------------------------

def edge_times(slew):
    """Times in ns from the start of the stated edge, scaled to a 20-80% slew, and its shares."""
    times, shares = [point[0] for point in WAVEFORM], [point[1] for point in WAVEFORM]

    def at(level):
        for (t0, s0), (t1, s1) in zip(zip(times, shares), zip(times[1:], shares[1:])):
            if s0 <= level <= s1:
                return t0 + (level - s0) * (t1 - t0) / (s1 - s0)

    scale = slew / (at(0.8) - at(0.2))
    return [(time - times[0]) * scale for time in times], shares


def gate_shares(name, root=ROOT):
    """Per input of a flat schematic, the PMOS share of the gate area it drives."""
    area = {}
    for line in (root / "cells" / f"{name}.cdl").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("M"):
            continue
        sizes = dict(field.lower().split("=") for field in fields[6:])
        kind = "p" if "pmos" in fields[5] else "n"
        totals = area.setdefault(fields[2], {"n": 0.0, "p": 0.0})
        totals[kind] += float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
    return {net: totals["p"] / (totals["n"] + totals["p"]) for net, totals in area.items()}


def lone(name, pin, side, slew, load, folder, root=ROOT, corner=CORNER):
    """One rising and one falling edge on pin, each in its own long window.

    Returns per half what VDD delivers, the charge that each input source
    delivers and the level of each output at the start and the end, and the
    charge that each switching input delivers over its own edge. Static
    power is at most a few nW here, four orders below these energies over
    the run, so no .op is taken out.
    """
    vdd = corner.vdd
    path = netlist(name, root)
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", path.read_text(), re.M | re.I).group(1).split()
    offsets, shares = edge_times(slew)
    half = 4 * slew * 4 + 0.6e3 * load + 5.0
    first, second, stop = 0.2, 0.2 + half, 0.2 + 2 * half
    length = offsets[-1]

    def source(rising):
        points = [(0.0, 0.0 if rising else 1.0)]
        points += [(first + offset, share if rising else 1 - share) for offset, share in zip(offsets, shares)]
        points += [(second + offset, 1 - share if rising else share) for offset, share in zip(offsets, shares)]
        return " ".join(f"{time:.9g}n {level * vdd:.9g}" for time, level in points)

    lines = [f"VVDD vdd 0 {vdd}", "VVSS vss 0 0"]
    inputs, outputs = [], []
    for port in ports:
        if port in ("VDD", "VSS"):
            continue
        if port == pin or port == f"{pin}_N":
            lines.append(f"V{port} n_{port} 0 pwl({source(port == pin)})")
        elif port in side or port.removesuffix("_N") in side:
            level = side[port] if port in side else 1 - side[port[:-2]]
            lines.append(f"V{port} n_{port} 0 {level * vdd}")
        else:
            lines.append(f"C{port} n_{port} 0 {load}p")
            outputs.append(port)
            continue
        inputs.append(port)
    lines.append(f"X1 {' '.join(port.lower() if port in ('VDD', 'VSS') else f'n_{port}' for port in ports)} {name}")
    lines += [".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7", ".control",
              f"tran {stop / 4000:.6g}n {stop:.6g}n 0 {stop / 4000:.6g}n",
              f"let up = {vdd} * (-i(vvdd))"]
    lines += [f"let q_{port} = -i(v{port})" for port in inputs]
    names = []
    for index, (begin, end) in enumerate(((first, second), (second, stop))):
        lines.append(f"meas tran up_{index} integ up from={begin}n to={end}n")
        names.append(f"up_{index}")
        for port in inputs:
            lines.append(f"meas tran flow_{port.lower()}_{index} integ q_{port} from={begin}n to={end}n")
            names.append(f"flow_{port.lower()}_{index}")
        for port in outputs:
            lines += [f"meas tran from_{port.lower()}_{index} find v(n_{port}) at={begin}n",
                      f"meas tran to_{port.lower()}_{index} find v(n_{port}) at={end}n"]
            names += [f"from_{port.lower()}_{index}", f"to_{port.lower()}_{index}"]
        for port in (pin, f"{pin}_N"):
            if port in inputs:
                lines.append(f"meas tran charge_{port.lower()}_{index} integ q_{port} from={begin}n to={begin + length}n")
                names.append(f"charge_{port.lower()}_{index}")
    # meas prints its window after the value, so each figure is printed again alone
    lines += [f"let found_{key} = {key}" for key in names] + [f"print found_{key}" for key in names]
    lines += [".endc", ".end"]
    text = spice.deck(f"{name} {pin} alone at {slew} ns, {load} pF", corner, [path], "\n".join(lines))
    printed = spice.run(text, folder)
    found = {key.removeprefix("found_"): values[0] for key, values in spice.figures(printed, "found_").items()}
    assert set(found) == set(names)
    return found, inputs, outputs


def lone_tables(name, pin, side, slew, load, edges, folder, root=ROOT):
    """Per output and edge, the energy that the lone deck gives it; per input, (rise, fall) capacitance.

    The energy of a half is what VDD delivers, plus the PMOS share of the
    charge that each input delivers, less VDD times the charge of every
    rising load, shared equally among the outputs that switched.
    """
    found, inputs, outputs = lone(name, pin, side, slew, load, folder, root)
    vdd = CORNER.vdd
    shares = gate_shares(name, root)
    energy = {}
    for index in (0, 1):
        total = found[f"up_{index}"]
        total += vdd * sum(shares.get(port, 0.0) * found[f"flow_{port.lower()}_{index}"] for port in inputs)
        for port in outputs:
            swing = found[f"to_{port.lower()}_{index}"] - found[f"from_{port.lower()}_{index}"]
            if port in edges and swing > 0:
                total -= vdd * load * 1e-12 * swing
        for output, rising in edges.items():
            edge = rising if index == 0 else ("fall" if rising == "rise" else "rise")
            energy.setdefault(output, {})[edge] = total / len(edges)
    capacitance = {pin: (found[f"charge_{pin.lower()}_0"] / vdd, -found[f"charge_{pin.lower()}_1"] / vdd)}
    if f"charge_{pin.lower()}_n_0" in found:
        capacitance[f"{pin}_N"] = (found[f"charge_{pin.lower()}_n_1"] / vdd, -found[f"charge_{pin.lower()}_n_0"] / vdd)
    return energy, capacitance


def misses(table, reference):
    return [(key, edge, value, reference[key][edge]) for key, edges in table.items() for edge, value in edges.items()
            if abs(value - reference[key][edge]) > LIMIT * abs(reference[key][edge])]


@pytest.fixture(scope="module")
def roots(tmp_path_factory):
    return {name: network_root(tmp_path_factory.mktemp(f"{name}_network"), name) if name in NETWORK else ROOT
            for name in set(ENERGY_CASES) | set(CAPACITANCE_CASES)}


@pytest.fixture(scope="module")
def references(tmp_path_factory, roots):
    folder = tmp_path_factory.mktemp("lone")
    found = {name: lone_tables(name, *case, folder / name, roots[name])[0] for name, case in ENERGY_CASES.items()}
    for name, (pin, side, slew, load, _) in CAPACITANCE_CASES.items():
        found[("capacitance", name)] = lone_tables(name, pin, side, slew, load, {}, folder / f"{name}_pin",
                                                   roots[name])[1]
    return found


# ----------------------------------------------------------------------
# Energy of each edge
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(ENERGY_CASES))
def test_edge_energy_agrees_with_a_lone_deck(tmp_path, references, name):
    pin, side, slew, load, _ = ENERGY_CASES[name]
    table = characterised(ROOT, name, pin, side, slew, load, tmp_path)["energy"]
    assert not misses(table, references[name])
    # both edges positive, and far enough apart for an exchange to show
    for edges in references[name].values():
        assert min(edges.values()) > 0
        assert max(edges.values()) > 1.25 * min(edges.values())


@pytest.mark.parametrize("patch", ["energy_edge_swap.patch", "energy_half_swap.patch"])
@pytest.mark.parametrize("name", sorted(ENERGY_CASES))
def test_exchanged_energy_fails(tmp_path, references, patch, name):
    pin, side, slew, load, _ = ENERGY_CASES[name]
    table = characterised(patched(tmp_path, patch), name, pin, side, slew, load, tmp_path / "run")["energy"]
    assert misses(table, references[name])


# ----------------------------------------------------------------------
# Pin capacitance from its own edges
# ----------------------------------------------------------------------

def by_edge(capacitance):
    return {pin: dict(zip(("rise", "fall"), values)) for pin, values in capacitance.items()}


@pytest.mark.parametrize("name", sorted(CAPACITANCE_CASES))
def test_pin_capacitance_agrees_with_a_lone_deck(tmp_path, references, roots, name):
    pin, side, slew, load, unequal = CAPACITANCE_CASES[name]
    found = characterised(ROOT, name, pin, side, slew, load, tmp_path, roots[name])["capacitance"]
    reference = references[("capacitance", name)]
    assert set(found) == set(reference)
    assert not misses(by_edge(found), by_edge(reference))
    if unequal:
        rise, fall = reference[unequal]
        assert abs(rise - fall) > 0.2 * min(rise, fall)


def test_exchanged_capacitance_fails(tmp_path, references, roots):
    name = "axs_and2_dcvspg_1"
    pin, side, slew, load, unequal = CAPACITANCE_CASES[name]
    found = characterised(patched(tmp_path, "capacitance_swap.patch"), name, pin, side, slew, load,
                          tmp_path / "run", roots[name])["capacitance"]
    wrong = misses(by_edge(found), by_edge(references[("capacitance", name)]))
    assert unequal in {key for key, _, _, _ in wrong}


# ----------------------------------------------------------------------
# Carry-in energy of the DCVSPG adder in every side state
# ----------------------------------------------------------------------

# The arcs check of signoff judges, in each side state where an arc is
# slowest, its rise plus fall energy times the outputs that switch against
# one cycle of the pin, at the fastest slew and the smallest load. Carry-in
# of the DCVSPG adder is slowest in all four side states, and two or four
# outputs switch in them.
SIDE_NAME, SIDE_PIN = "axs_fa_dcvspg_1", "CI"
SIDE_SLEW, SIDE_LOAD = 0.0186, 0.001
SIDE_FACTOR = 1.35
SIDE_STATES = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]


def side_values(side):
    """Levels of the side inputs and their complements, by Liberty pin name."""
    values = dict(side)
    values.update({f"{name}_N": 1 - level for name, level in side.items()})
    return values


def arc_energy(cell, output, pin, values, slew, load):
    """Rise plus fall energy (J) of the one internal_power group of pin to output that holds in values.

    A group whose when holds comes before one without when; no such group,
    or two, is an error. A when that names the pin itself has no value and
    is an error too.
    """
    groups = [power for power in cell.pins[output].powers if power.related_pin == pin]
    held = [power for power in groups if power.when and logic.evaluate(power.when, values)]
    if not held:
        held = [power for power in groups if not power.when]
    if len(held) != 1:
        raise ValueError(f"{cell.name} {pin} to {output}: {len(held)} internal_power groups hold in {values}")
    return sum(held[0].tables[kind].at(slew, load) for kind in ("rise_power", "fall_power")) * 1e-12


def cycle_energy(found, outputs, load, vdd):
    """VDD energy (J) of one cycle of the pin, less the load's C VDD^2 of each output that switches.

    Returns it with the outputs that switch, each of which must also come back.
    """
    switching = []
    for port in outputs:
        start, middle, end = (found[f"{key}_{port.lower()}_{index}"] for key, index in
                              (("from", 0), ("to", 0), ("to", 1)))
        if abs(middle - start) > vdd / 2:
            assert abs(end - start) < 0.1 * vdd, f"{port} does not come back"
            switching.append(port)
    return found["up_0"] + found["up_1"] - len(switching) * load * 1e-12 * vdd ** 2, switching


def side_misses(cases, factor=SIDE_FACTOR):
    """(state, output, ratio) beyond the factor either way, from (state, ngspice J, {output: Liberty J})."""
    found = []
    for state, total, arcs in cases:
        if total <= 0:
            raise ValueError(f"{state}: no energy from ngspice")
        for output, energy in sorted(arcs.items()):
            ratio = energy * len(arcs) / total
            if not 1 / factor <= ratio <= factor:
                found.append((state, output, round(ratio, 4)))
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_carry_in_energy_holds_in_every_side_state(tmp_path, corner):
    cell = liberty.read(ROOT / liberty.path(corner.name)).cell(SIDE_NAME)
    cases, counts = [], {}
    for side in SIDE_STATES:
        label = "".join(f"{name}{level}" for name, level in side.items())
        found, _, outputs = lone(SIDE_NAME, SIDE_PIN, side, SIDE_SLEW, SIDE_LOAD, tmp_path / label, corner=corner)
        total, switching = cycle_energy(found, outputs, SIDE_LOAD, corner.vdd)
        counts[label] = len(switching)
        values = side_values(side)
        cases.append((label, total, {output: arc_energy(cell, output, SIDE_PIN, values, SIDE_SLEW, SIDE_LOAD)
                                     for output in switching}))
    # S and S_N always, CO and CO_N too while A and B differ
    assert counts == {"A0B0": 2, "A0B1": 4, "A1B0": 4, "A1B1": 2}
    assert not side_misses(cases)


POWER_GROUPS = """
library (hand) {
  cell (c) {
    pin (S) {
      direction : output;
      internal_power () {
        related_pin : "CI";
        when : "A&!A_N";
        rise_power (scalar) { index_1 ("0.1"); index_2 ("0.01"); values ("0.004"); }
        fall_power (scalar) { index_1 ("0.1"); index_2 ("0.01"); values ("0.002"); }
      }
      internal_power () {
        related_pin : "CI";
        rise_power (scalar) { index_1 ("0.1"); index_2 ("0.01"); values ("0.001"); }
        fall_power (scalar) { index_1 ("0.1"); index_2 ("0.01"); values ("0.003"); }
      }
    }
  }
}
"""


def test_arc_energy_takes_the_group_whose_when_holds():
    cell = liberty.parse(POWER_GROUPS, "hand.lib").cell("c")
    assert arc_energy(cell, "S", "CI", {"A": 1, "A_N": 0}, 0.1, 0.01) * 1e15 == pytest.approx(6.0, abs=1e-9)
    assert arc_energy(cell, "S", "CI", {"A": 0, "A_N": 1}, 0.1, 0.01) * 1e15 == pytest.approx(4.0, abs=1e-9)


def test_arc_energy_fails_without_one_group():
    plain = '''        related_pin : "CI";
        rise_power (scalar) { index_1 ("0.1"); index_2 ("0.01"); values ("0.001"); }'''
    # only the conditioned group, in a state where it does not hold
    alone = liberty.parse(POWER_GROUPS.replace(plain, '        related_pin : "CO";\n' + plain.split("\n")[1]),
                          "hand.lib").cell("c")
    with pytest.raises(ValueError, match="0 internal_power groups"):
        arc_energy(alone, "S", "CI", {"A": 0, "A_N": 1}, 0.1, 0.01)
    # two conditioned groups that both hold
    both = liberty.parse(POWER_GROUPS.replace(plain, plain.replace('"CI";', '"CI";\n        when : "A";')),
                         "hand.lib").cell("c")
    with pytest.raises(ValueError, match="2 internal_power groups"):
        arc_energy(both, "S", "CI", {"A": 1, "A_N": 0}, 0.1, 0.01)
    # a side state that leaves a pin of the when without a value
    cell = liberty.parse(POWER_GROUPS, "hand.lib").cell("c")
    with pytest.raises(ValueError, match="has no value"):
        arc_energy(cell, "S", "CI", {"B": 1}, 0.1, 0.01)


@pytest.mark.parametrize("ratio, missed", [(1.349, False), (1.351, True), (1 / 1.349, False), (1 / 1.351, True)])
def test_side_misses_past_the_factor_either_way(ratio, missed):
    # two outputs switch, so each arc holds half of the cycle at a ratio of 1
    cases = [("A0B0", 100e-15, {"S": 50e-15 * ratio, "S_N": 50e-15})]
    assert [miss[1] for miss in side_misses(cases)] == (["S"] if missed else [])
    cases = [("A0B0", 100e-15, {"S": 50e-15, "S_N": 50e-15 * ratio})]
    assert [miss[1] for miss in side_misses(cases)] == (["S_N"] if missed else [])


def test_side_misses_fail_without_energy():
    with pytest.raises(ValueError):
        side_misses([("A0B0", 0.0, {"S": 50e-15})])
