# ----------------------------------------------------------------------
# parking.py    Parking vectors and break-even idle times
# ----------------------------------------------------------------------

import itertools
import json
import math
from dataclasses import asdict, dataclass
from fractions import Fraction
from pathlib import Path

from axstil import liberty, library, logic, standby, tech

COMMAND = "axstil parking"
OUT = Path("build/parking")
RESULTS = OUT / "parking.json"
REPORT = Path("build/doc/report/parking.rst")

WIDTH = 16
LOAD = 20e-15

# Vectors are ordered by A * 2^(N+1) + B * 2 + CI, and a tie in power goes to
# the lower value. A state of one cell is ordered by its label read as a
# binary number, the first input highest.
ORDER = "A * 2^(N+1) + B * 2 + CI"

# A rising node is charged C VDD^2 and a falling node nothing, so a round trip
# charges every node that toggles exactly once. An arc whose output stays
# put takes the mean of its rise and fall tables, so a round trip counts
# both tables of every arc of a toggling input once.
EDGE_RULE = ("rising node C VDD^2, falling node none; arc of a toggling input at its output's edge, "
             "mean of rise and fall where the output stays; a state-dependent input as the mean of the "
             "side states before and after the move, each with the groups of the outputs it moves there")


class ParkingError(Exception):
    pass


def engineering(value, unit, digits=4):
    if value is None:
        return "never"
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(value) < scale * 1000:
            break
    return f"{value / scale:.{digits}g} {prefix}{unit}"


# ----------------------------------------------------------------------
# Standby tables
# ----------------------------------------------------------------------

def corner_vdd(results, corner):
    for each in results.corners:
        if each["name"] == corner:
            return each["vdd"]
    names = ", ".join(each["name"] for each in results.corners) or "none"
    raise ParkingError(f"no standby figures at corner {corner} (corners {names})")


def table(results, corner, name):
    """Every legal state of one cell at one corner by label; a missing, doubled or illegal state fails."""
    corner_vdd(results, corner)
    info = library.info(name)
    try:
        found = results.states(corner, name)
    except standby.StandbyError as error:
        raise ParkingError(f"{error} (run {standby.COMMAND})") from None
    free = logic.independent(list(info.inputs))
    legal = {label: values for label, values in logic.states(list(info.inputs))}
    states = {}
    for state in found:
        where = f"{name} at {corner}, state {state.label}"
        if set(state.values) != set(info.inputs):
            raise ParkingError(f"{where}: values of {' '.join(sorted(state.values))}, "
                               f"expected {' '.join(info.inputs)}")
        if info.legal and not logic.evaluate(info.legal, state.values):
            raise ParkingError(f"{where}: breaks {info.legal}")
        if state.label not in legal or state.values != legal[state.label]:
            raise ParkingError(f"{where}: no legal state of {' '.join(free)}")
        if state.label in states:
            raise ParkingError(f"{where}: given twice")
        if not math.isfinite(state.power):
            raise ParkingError(f"{where}: power is {state.power}")
        states[state.label] = state
    missing = [label for label in legal if label not in states]
    if missing:
        raise ParkingError(f"{name} at {corner}: no figures of state {missing[0]}")
    return states


# ----------------------------------------------------------------------
# Parking state of one cell
# ----------------------------------------------------------------------

@dataclass
class Pick:
    cell: str
    style: str
    corner: str
    inputs: list
    park: str
    park_power: float
    worst: str
    worst_power: float
    mean_power: float
    least_leakage: str = ""
    least_leakage_power: float = 0.0
    round_trip: float = 0.0
    break_even: float = None

    @property
    def saving_worst(self):
        return self.worst_power - self.park_power

    @property
    def saving_mean(self):
        return self.mean_power - self.park_power


def least(figures):
    """The label of the least figure, a tie to the lower label."""
    return min(figures, key=lambda label: (figures[label], int(label, 2)))


def greatest(figures):
    return min(figures, key=lambda label: (-figures[label], int(label, 2)))


def pick(states, name, corner, vdd, loaded=False):
    """Parking, worst and mean state by standby power, static current included."""
    info = library.info(name)
    power = {label: state.power for label, state in states.items()}
    park, worst = least(power), greatest(power)
    found = Pick(name, info.style, corner, logic.independent(list(info.inputs)), park, power[park],
                 worst, power[worst], math.fsum(power.values()) / len(power))
    if loaded:
        leakage = {label: state.power - vdd * state.static for label, state in states.items()}
        found.least_leakage = least(leakage)
        found.least_leakage_power = leakage[found.least_leakage]
    return found


# ----------------------------------------------------------------------
# Liberty move energy
# ----------------------------------------------------------------------

@dataclass
class Libraries:
    corner: str
    own: liberty.Library
    kit: liberty.Library


def read_library(path, vdd, where):
    try:
        found = liberty.read(path)
        found.check_units()
        voltage = found.number("nom_voltage")
    except liberty.LibertyError as error:
        raise ParkingError(f"{where}: {error}") from None
    if not math.isclose(voltage, vdd, rel_tol=1e-9, abs_tol=0.0):
        raise ParkingError(f"{path}: nom_voltage {voltage:g} V, but the corner runs at {vdd:g} V")
    return found


def libraries(corner, vdd, folder=liberty.FOLDER, kit_root=None):
    """The library's Liberty and the kit's at one corner."""
    own = Path(folder) / liberty.path(corner).name
    kit = Path(kit_root or tech.kit_root()) / liberty.kit_path(corner)
    return Libraries(corner, read_library(own, vdd, f"Liberty of {corner}"),
                     read_library(kit, vdd, f"kit Liberty of {corner}"))


def internal(found, cell, output, pin, rising, load, values=None):
    """Internal energy (J) of the arc pin to output at the middle slew and the given load.

    rising None gives the mean of the rise and the fall table. Where the
    arc's groups carry a when, values (input levels) picks the one group
    that holds, and an arc with no group holding gives 0: its output stays
    in that side state, and the outputs that move carry the pin's energy.
    """
    if rising is None:
        return (internal(found, cell, output, pin, True, load, values)
                + internal(found, cell, output, pin, False, load, values)) / 2
    where = f"{found.path}: cell {cell.name} arc {pin} to {output}"
    if output not in cell.pins:
        raise ParkingError(f"{found.path}: cell {cell.name} has no pin {output}")
    groups = [power for power in cell.pins[output].powers if power.related_pin == pin]
    if groups and all(power.when for power in groups):
        if values is None:
            raise ParkingError(f"{where}: internal power depends on the side state, and none is given")
        try:
            groups = [power for power in groups if logic.evaluate(power.when, values)]
        except ValueError as error:
            raise ParkingError(f"{where}: {error}") from None
        if not groups:
            return 0.0
    if len(groups) != 1:
        raise ParkingError(f"{where}: {len(groups)} internal_power groups, expected one")
    kind = "rise_power" if rising else "fall_power"
    if kind not in groups[0].tables:
        raise ParkingError(f"{where}: no {kind}")
    entry = groups[0].tables[kind]
    if not entry.index_1 or not entry.index_2:
        raise ParkingError(f"{where}: {kind} is not a slew by load table")
    row = entry.values[len(entry.index_1) // 2]
    points = entry.index_2
    target = load * 1e12
    if target < points[0] * (1 - 1e-9) or target > points[-1] * (1 + 1e-9):
        raise ParkingError(f"{where}: load {target:g} pF lies outside {points[0]:g} to {points[-1]:g} pF")
    target = min(max(target, points[0]), points[-1])
    upper = next(index for index, point in enumerate(points) if point >= target)
    lower = max(upper - 1, 0)
    if upper == lower:
        energy = row[upper]
    else:
        share = (target - points[lower]) / (points[upper] - points[lower])
        energy = row[lower] + share * (row[upper] - row[lower])
    return energy * 1e-12


def rising_capacitance(found, cell, pin):
    if pin not in cell.pins or cell.pins[pin].rise_capacitance is None:
        raise ParkingError(f"{found.path}: cell {cell.name} pin {pin} has no rise_capacitance")
    return cell.pins[pin].rise_capacitance * 1e-12


def pin_capacitance(found, cell, pin):
    if pin not in cell.pins or cell.pins[pin].capacitance is None:
        raise ParkingError(f"{found.path}: cell {cell.name} pin {pin} has no capacitance")
    return cell.pins[pin].capacitance * 1e-12


@dataclass
class Energy:
    internal: float
    inputs: float
    outputs: float

    @property
    def total(self):
        return self.internal + self.inputs + self.outputs


def liberty_cell(found, name):
    try:
        return found.cell(name)
    except liberty.LibertyError as error:
        raise ParkingError(str(error)) from None


def moved_by(info, pin, values):
    """Outputs that pin moves, with its complement, while the other inputs hold their levels in values."""
    low, high = dict(values), dict(values)
    low[pin], high[pin] = 0, 1
    if f"{pin}_N" in info.inputs:
        low[f"{pin}_N"], high[f"{pin}_N"] = 1, 0
    return {output for output, function in info.functions.items()
            if logic.evaluate(function, low) != logic.evaluate(function, high)}


def cell_move(found, name, start, end, vdd, load=LOAD):
    """Energy of one move of a library or kit cell from input values start to end.

    Every input that toggles adds the internal energy of each of its arcs.
    An input whose internal power depends on the side state takes the mean
    of the side states before and after the move, and in each only the
    groups of the outputs that it moves there, which hold its whole energy.
    A rising pin takes its rise capacitance times VDD^2, a rising output the
    load times VDD^2.
    """
    info = library.info(name)
    cell = liberty_cell(found, name)
    toggled = [pin for pin in logic.independent(list(info.inputs)) if start[pin] != end[pin]]
    levels = {output: (logic.evaluate(function, start), logic.evaluate(function, end))
              for output, function in info.functions.items()}
    switched = [output for output, (before, after) in levels.items() if before != after]
    energy = Energy(0.0, 0.0, 0.0)
    for pin in toggled:
        arcs = [output for output in info.outputs if output in cell.pins
                and any(power.related_pin == pin for power in cell.pins[output].powers)]
        if not arcs:
            raise ParkingError(f"{found.path}: cell {name} has no internal power of input {pin}")
        stated = any(power.when for output in arcs for power in cell.pins[output].powers
                     if power.related_pin == pin)
        for values in (start, end):
            outputs = [output for output in info.outputs if output in arcs or output in switched]
            if stated:
                outputs = [output for output in outputs if output in moved_by(info, pin, values)]
            for output in outputs:
                energy.internal += internal(found, cell, output, pin, edge(levels[output]), load, values) / 2
    for pin in info.inputs:
        if not start[pin] and end[pin]:
            energy.inputs += rising_capacitance(found, cell, pin) * vdd ** 2
    energy.outputs = sum(load * vdd ** 2 for output in switched if levels[output][1])
    return energy


def edge(levels):
    """True for a rising node, False for a falling one, None for one that stays."""
    before, after = levels
    return None if before == after else bool(after)


def reference_nets(values):
    """Every net of the reference adder, from its gates in the order they are listed."""
    nets = {pin.lower(): bool(values[pin]) for pin in library.REFERENCE_ADDER.inputs}
    for name, _, sources, target in library.REFERENCE_GATES:
        info = library.KIT[name]
        function = info.functions[info.outputs[0]]
        nets[target] = logic.evaluate(function, dict(zip(info.inputs, (nets[net] for net in sources))))
    return nets


def reference_move(found, start, end, vdd, load=LOAD):
    """Energy of one move of the reference adder, gate by gate from the kit's Liberty."""
    adder = library.REFERENCE_ADDER
    outputs = {pin.lower() for pin in adder.outputs}
    pins = {}
    for name, _, sources, _ in library.REFERENCE_GATES:
        cell = liberty_cell(found, name)
        for pin, net in zip(library.KIT[name].inputs, sources):
            pins.setdefault(net, []).append((cell, pin))
    before, after = reference_nets(start), reference_nets(end)
    levels = {net: (int(value), int(after[net])) for net, value in before.items()}
    for pin in adder.inputs:
        if levels[pin.lower()] != (start[pin], end[pin]):
            raise ParkingError(f"reference adder: net {pin.lower()} does not follow pin {pin}")

    energy = Energy(0.0, 0.0, 0.0)
    for name, _, sources, target in library.REFERENCE_GATES:
        cell = liberty_cell(found, name)
        net_load = sum(pin_capacitance(found, each, pin) for each, pin in pins.get(target, []))
        net_load += load if target in outputs else 0.0
        for pin, net in zip(library.KIT[name].inputs, sources):
            if levels[net][0] != levels[net][1]:
                energy.internal += internal(found, cell, library.KIT[name].outputs[0], pin,
                                            edge(levels[target]), net_load)
    for net, (first, last) in levels.items():
        if first or not last:
            continue
        charge = sum(rising_capacitance(found, each, pin) for each, pin in pins.get(net, [])) * vdd ** 2
        if net in (pin.lower() for pin in adder.inputs):
            energy.inputs += charge
        else:
            energy.internal += charge
            energy.outputs += load * vdd ** 2 if net in outputs else 0.0
    return energy


def move(found, name, start, end, vdd, load=LOAD):
    """Energy of one move of a cell between two states given by label."""
    info = library.info(name)
    states = dict(logic.states(list(info.inputs)))
    for label in (start, end):
        if label not in states:
            raise ParkingError(f"{name}: {label} is no legal state")
    if name == library.REFERENCE.adder:
        return reference_move(found.kit, states[start], states[end], vdd, load)
    source = found.kit if name in library.KIT else found.own
    return cell_move(source, name, states[start], states[end], vdd, load)


def break_even(found, picked, vdd, load=LOAD):
    """Mean round-trip energy from every other state and the idle time that earns it back."""
    states = [label for label, _ in logic.states(list(library.info(picked.cell).inputs))]
    trips = [move(found, picked.cell, label, picked.park, vdd, load).total
             + move(found, picked.cell, picked.park, label, vdd, load).total
             for label in states if label != picked.park]
    if not trips:
        raise ParkingError(f"{picked.cell} at {picked.corner}: no state but the parking state")
    energy = math.fsum(trips) / len(trips)
    if energy <= 0:
        raise ParkingError(f"{picked.cell} at {picked.corner}: mean round-trip energy "
                           f"{energy * 1e15:.4g} fJ is not positive")
    saving = picked.saving_mean
    return energy, (energy / saving if saving > 0 else None)


# ----------------------------------------------------------------------
# Ripple-carry adder
# ----------------------------------------------------------------------

@dataclass
class Vector:
    width: int
    a: int
    b: int
    ci: int
    power: float

    @property
    def value(self):
        return (self.a << (self.width + 1)) | (self.b << 1) | self.ci

    def stages(self):
        """The state label of every stage, the lowest bit first."""
        carry, labels = self.ci, []
        for index in range(self.width):
            a, b = (self.a >> index) & 1, (self.b >> index) & 1
            labels.append(f"{a}{b}{carry}")
            carry = int(a + b + carry >= 2)
        return labels

    def text(self):
        digits = max(1, (self.width + 3) // 4)
        return f"A=0x{self.a:0{digits}X}, B=0x{self.b:0{digits}X}, CI={self.ci}"


def styles():
    return list(library.STYLES) + [library.REFERENCE]


def stage_costs(adder, inverter, width, pins=()):
    """Standby power of every state of every stage, exact, with the kit inverters of the pins named."""
    costs = []
    for index in range(width):
        stage = {}
        for a, b, c in itertools.product((0, 1), repeat=3):
            label = f"{a}{b}{c}"
            cost = Fraction(adder[label])
            for pin, bit in (("A", a), ("B", b)):
                if pin in pins:
                    cost += Fraction(inverter[str(bit)])
            if index == 0 and "CI" in pins:
                cost += Fraction(inverter[str(c)])
            stage[label] = cost
        costs.append(stage)
    return costs


def style_costs(results, corner, style, width=WIDTH):
    """Stage costs of one style's adder as built in the routed block."""
    if width < 1:
        raise ParkingError(f"an adder of {width} bits has no stage")
    name = style.adder
    info = library.info(name)
    pairs = library.complements(list(info.inputs))
    adder = {label: state.power for label, state in table(results, corner, name).items()}
    inverter = {}
    if pairs:
        inverter = {label: state.power for label, state in table(results, corner, library.INVERTER).items()}
    return stage_costs(adder, inverter, width, tuple(pin for pin in ("A", "B", "CI") if pin in pairs))


def extreme(costs, sense=1):
    """Least (sense 1) or greatest (sense -1) total over every vector, a tie to the lower vector.

    The program keeps, per carry into the next stage, the best prefix by
    (sense times power, vector value). Both parts add up stage by stage, so
    the best prefix of a best vector is itself best.
    """
    width = len(costs)
    best = {carry: (Fraction(0), carry, 0, 0, carry) for carry in (0, 1)}
    for index, stage in enumerate(costs):
        following = {}
        for carry, (total, value, a_bits, b_bits, ci) in best.items():
            for a, b in itertools.product((0, 1), repeat=2):
                after = total + sense * stage[f"{a}{b}{carry}"]
                key = (after, value + (a << (width + 1 + index)) + (b << (1 + index)))
                out = int(a + b + carry >= 2)
                if out not in following or key < following[out][:2]:
                    following[out] = key + (a_bits | (a << index), b_bits | (b << index), ci)
        best = following
    total, _, a_bits, b_bits, ci = min(best.values(), key=lambda entry: entry[:2])
    return Vector(width, a_bits, b_bits, ci, float(sense * total)), sense * total


def mean(costs):
    """Mean total over every vector, exact: the program with sums instead of minima."""
    counts, sums = {0: 1, 1: 1}, {0: Fraction(0), 1: Fraction(0)}
    for stage in costs:
        next_counts, next_sums = {0: 0, 1: 0}, {0: Fraction(0), 1: Fraction(0)}
        for carry in (0, 1):
            for a, b in itertools.product((0, 1), repeat=2):
                out = int(a + b + carry >= 2)
                next_counts[out] += counts[carry]
                next_sums[out] += sums[carry] + counts[carry] * stage[f"{a}{b}{carry}"]
        counts, sums = next_counts, next_sums
    return (sums[0] + sums[1]) / (counts[0] + counts[1])


def total(costs, vector):
    return sum((stage[label] for stage, label in zip(costs, vector.stages())), Fraction(0))


def exhaustive(costs):
    """Least and greatest vector and the mean, by trying every vector."""
    width = len(costs)
    found = []
    for a, b, ci in itertools.product(range(1 << width), range(1 << width), (0, 1)):
        vector = Vector(width, a, b, ci, 0.0)
        found.append((total(costs, vector), vector.value, vector))
    low = min(found, key=lambda entry: (entry[0], entry[1]))
    high = min(found, key=lambda entry: (-entry[0], entry[1]))
    for entry in (low, high):
        entry[2].power = float(entry[0])
    mean_total = sum((entry[0] for entry in found), Fraction(0)) / len(found)
    return low[2], high[2], mean_total


@dataclass
class Adder:
    style: str
    cell: str
    corner: str
    width: int
    inverters: int
    least: Vector
    worst: Vector
    mean_power: float


def adder(results, corner, style, width=WIDTH):
    """Parking and worst vector and the mean of one style's adder at one corner."""
    costs = style_costs(results, corner, style, width)
    low, _ = extreme(costs, 1)
    high, _ = extreme(costs, -1)
    pairs = library.complements(list(library.info(style.adder).inputs))
    inverters = width * len([pin for pin in ("A", "B") if pin in pairs]) + (1 if "CI" in pairs else 0)
    return Adder(style.name, style.adder, corner, width, inverters, low, high, float(mean(costs)))


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def cells():
    return library.names() + [library.REFERENCE.adder]


def loaded(results, name):
    """Whether the cell has pseudo-NMOS loads, so static current."""
    try:
        return bool(results.unit(name)["loads"])
    except (standby.StandbyError, KeyError, TypeError) as error:
        raise ParkingError(f"{name}: no unit entry in the standby figures ({error})") from None


def run(results, folder=liberty.FOLDER, kit_root=None, width=WIDTH, load=LOAD):
    """Every pick, break-even time and adder, per corner."""
    picks, adders, moved = {}, {}, {}
    for each in results.corners:
        corner, vdd = each["name"], each["vdd"]
        found = libraries(corner, vdd, folder, kit_root)
        picks[corner] = {}
        for name in cells():
            picked = pick(table(results, corner, name), name, corner, vdd, loaded(results, name))
            picked.round_trip, picked.break_even = break_even(found, picked, vdd, load)
            picks[corner][name] = picked
        adders[corner] = {style.name: adder(results, corner, style, width) for style in styles()}
    typical = results.corners[0]["name"]
    for other in [each["name"] for each in results.corners[1:]]:
        moved[other] = {style.name: float(total(style_costs(results, other, style, width),
                                                adders[typical][style.name].least))
                        for style in styles()}
    return {"picks": picks, "adders": adders, "moved": moved}


def as_json(results, found, width=WIDTH, load=LOAD):
    def vector(each):
        return {"A": f"0x{each.a:0{(width + 3) // 4}X}", "B": f"0x{each.b:0{(width + 3) // 4}X}",
                "CI": each.ci, "value": each.value, "power_W": each.power}

    picks = {corner: {name: dict(asdict(picked), saving_worst=picked.saving_worst, saving_mean=picked.saving_mean)
                      for name, picked in cells_found.items()}
             for corner, cells_found in found["picks"].items()}
    adders = {corner: {name: {"cell": each.cell, "inverters": each.inverters, "least": vector(each.least),
                              "worst": vector(each.worst), "mean_W": each.mean_power}
                       for name, each in styles_found.items()}
              for corner, styles_found in found["adders"].items()}
    return {"command": COMMAND, "standby_inputs": results.inputs, "corners": results.corners,
            "width": width, "load_F": load, "order": f"{ORDER}, a tie to the lower value",
            "edges": EDGE_RULE, "cells": picks, "adders": adders,
            "typical_vector_at": found["moved"]}


def save(results, found, path=RESULTS, width=WIDTH, load=LOAD):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(as_json(results, found, width, load), indent=1) + "\n")
    return path


def read(path=RESULTS, inputs=None):
    """The saved parking figures, refused unless they come from the standby figures of inputs."""
    path = Path(path)
    if not path.is_file():
        raise ParkingError(f"{path}: not found (run {COMMAND})")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParkingError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("command") != COMMAND:
        raise ParkingError(f"{path}: not written by {COMMAND}")
    for key in ("standby_inputs", "corners", "cells", "adders", "typical_vector_at"):
        if key not in data:
            raise ParkingError(f"{path}: no {key}")
    if inputs is not None and data["standby_inputs"] != inputs:
        raise ParkingError(f"{path}: figures of inputs {data['standby_inputs']}, not of the present inputs "
                           f"{inputs} (run {COMMAND})")
    return data


def load_standby(path=standby.RESULTS, inputs=None):
    try:
        return standby.load(path, inputs)
    except standby.StandbyError as error:
        raise ParkingError(str(error)) from None


# ----------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------

def listing(results, found, width=WIDTH):
    lines = []
    for each in results.corners:
        corner = each["name"]
        lines += [f"parking states at {corner} ({each['vdd']:g} V, {each['temp']:g} C), standby power "
                  f"over every source, break-even against the mean state", ""]
        rows = [["cell", "park", "power", "worst", "power", "mean", "saved/worst", "saved/mean",
                 "least leakage", "round trip", "break-even"]]
        for name, picked in found["picks"][corner].items():
            rows.append([name, picked.park, engineering(picked.park_power, "W"), picked.worst,
                         engineering(picked.worst_power, "W"), engineering(picked.mean_power, "W"),
                         f"{picked.saving_worst / picked.worst_power:.1%}",
                         f"{picked.saving_mean / picked.mean_power:.1%}",
                         f"{picked.least_leakage} {engineering(picked.least_leakage_power, 'W')}"
                         if picked.least_leakage else "",
                         engineering(picked.round_trip, "J"), engineering(picked.break_even, "s")])
        lines += standby.columns(rows, right=(2, 4, 5, 6, 7, 9, 10)) + [""]

        lines += [f"{width}-bit ripple-carry adders at {corner}, vectors ordered by {ORDER}", ""]
        rows = [["style", "parking vector", "power", "worst vector", "power", "mean", "saved/mean", "inverters"]]
        for name, built in found["adders"][corner].items():
            rows.append([name, built.least.text(), engineering(built.least.power, "W"), built.worst.text(),
                         engineering(built.worst.power, "W"), engineering(built.mean_power, "W"),
                         f"{1 - built.least.power / built.mean_power:.1%}", str(built.inverters)])
        lines += standby.columns(rows, right=(2, 4, 5, 6, 7)) + [""]
    typical = results.corners[0]["name"]
    for other, moved in found["moved"].items():
        lines += [f"parking vector of {typical} at {other}", ""]
        rows = [["style", "vector", "power", "own parking power", "excess"]]
        for name, power in moved.items():
            own = found["adders"][other][name].least.power
            rows.append([name, found["adders"][typical][name].least.text(), engineering(power, "W"),
                         engineering(own, "W"), f"{power / own - 1:+.2%}"])
        lines += standby.columns(rows, right=(2, 3, 4)) + [""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def rst_text(results, found, width=WIDTH):
    """The parking section of the study report, included after the standby section."""
    rule = ".. " + "-" * 70
    names = [each["name"] for each in results.corners]
    typical = names[0]
    lines = [f".. Written by {COMMAND} (inputs {results.inputs}); do not edit.", rule,
             f".. parking.rst    Parking vectors of the {width}-bit adders", rule, "",
             "Parking vectors", "===============", ""]
    lines += [f"A block that waits can hold its inputs at the vector that leaks least. In a ripple-carry "
              f"adder the carry into each stage follows from the operands below it, so the parking vector of "
              f"the {width}-bit adder of every style is found by a dynamic program over the carry, not taken "
              f"from the best state of one cell. Each stage adds the standby power of its full adder in its "
              f"own state, every source counted, and the kit inverters that make the complement inputs of a "
              f"differential adder add theirs. Vectors are ordered by {ORDER}, and of two vectors of equal "
              f"power the lower is taken.", ""]

    title = f"1. {width}-bit adders"
    lines += [title, "-" * len(title), ""]
    lines += [f"The parking vector, the worst vector and the mean over every operand vector of each style's "
              f"{width}-bit adder are given in the table below, with the power saved against the mean.", ""]
    rows = []
    for corner in names:
        for name, built in found["adders"][corner].items():
            rows.append([corner, name, built.least.text(), engineering(built.least.power, "W"),
                         built.worst.text(), engineering(built.worst.power, "W"),
                         engineering(built.mean_power, "W"), f"{100 * (1 - built.least.power / built.mean_power):.1f}",
                         str(built.inverters)])
    lines += standby.rst_table(["corner", "style", "parking vector", "power", "worst vector", "power", "mean",
                        "saved (%)", "inverters"], rows)
    for other, moved in found["moved"].items():
        same, costly = [], []
        rows = []
        for name, power in moved.items():
            own = found["adders"][other][name].least.power
            rows.append([name, found["adders"][typical][name].least.text(), engineering(power, "W"),
                         engineering(own, "W"), f"{100 * (power / own - 1):+.2f}"])
            (same if found["adders"][typical][name].least.value == found["adders"][other][name].least.value
             else costly).append(name)
        lines += [f"The parking vector of {typical} is given in the table below with its power at {other}, "
                  f"beside the parking power of {other} itself.", ""]
        lines += standby.rst_table(["style", f"vector of {typical}", f"power at {other}", "own parking power",
                            "excess (%)"], rows)
        verdict = f"One vector serves both corners for {joined(same)}." if same else \
            "No style has one vector for both corners."
        if costly:
            excess = [f"{100 * (moved[name] / found['adders'][other][name].least.power - 1):.2f}% for {name}"
                      for name in costly]
            verdict += (f" The vector of {typical} costs {joined(excess)} more at {other} than the parking "
                        f"vector of {other}.")
        lines += [verdict, ""]

    lines += ["2. Break-even idle time", "-----------------------", ""]
    lines += ["Parking pays only when the block waits longer than the energy of moving its inputs to the "
              "parking state and back, over the power it saves. The mean of that round trip over every other "
              "legal state of each full adder, taken from its Liberty, and the break-even idle time against "
              "the mean state are given in the table below.", ""]
    rows = []
    for corner in names:
        for name, built in found["adders"][corner].items():
            picked = found["picks"][corner][built.cell]
            rows.append([corner, name, picked.park, engineering(picked.saving_mean, "W"),
                         engineering(picked.round_trip, "J"), engineering(picked.break_even, "s")])
    lines += standby.rst_table(["corner", "style", "parking state", "saved against the mean", "round trip",
                        "break-even"], rows)
    lines += ["The energy of a move counts the internal energy of every arc of each toggling input at the "
              "middle slew, and C times VDD squared for every node that rises, an input pin or a load of "
              f"{LOAD * 1e15:g} fF on an output. A pseudo-NMOS adder's power is mostly the static current of "
              "its loads, so it pays back in nanoseconds.", ""]
    return "\n".join(lines)
