# ----------------------------------------------------------------------
# bench.py    Transient and standby decks of one cell
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass
from pathlib import Path

from axstil import cdl, logic, spice
from axstil.characterise import measure
from axstil.characterise import settings as cfg


@dataclass(frozen=True)
class Run:
    pin: str
    side: tuple
    slew: float
    load: float
    ratio: float = 1.0
    pairs: tuple = ()

    @property
    def label(self):
        side = "".join(f"{name}{value}" for name, value in self.side) or "none"
        label = f"{self.pin}_{side}_{self.slew:g}_{self.load:g}"
        return label if self.ratio == 1.0 else f"{label}_x{self.ratio:g}"

    def load_of(self, output):
        """The load of one output: the second output of each pair carries ratio times the load."""
        if any(output == second for _, second in self.pairs):
            return self.load * self.ratio
        return self.load


@dataclass
class Half:
    """What one input edge did: per output its edge, delay and slew."""
    edges: dict
    energy: float
    charge: dict


class Cell:
    """A cell to characterise: its schematic ports, function and netlist."""

    def __init__(self, info, schematic, netlist):
        self.info = info
        self.name = info.name
        self.circuit = cdl.cell(schematic, info.name)
        self.netlist = Path(netlist)
        self.free = logic.independent(info.inputs)
        self.outputs = info.outputs

    def values(self, pin, level, side):
        values = dict(side)
        values[pin] = level
        for name in self.info.inputs:
            if name not in values:
                values[name] = 1 - values[name[:-2]]
        return values

    def output(self, name, values):
        return int(logic.evaluate(self.info.functions[name], values))

    def sides(self, pin):
        others = [name for name in self.free if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            yield tuple(zip(others, bits))

    def responses(self, pin, side):
        """Outputs that toggle with pin in this side state, and their edge when pin rises."""
        found = {}
        for name in self.outputs:
            low = self.output(name, self.values(pin, 0, side))
            high = self.output(name, self.values(pin, 1, side))
            if low != high:
                found[name] = "rise" if high else "fall"
        return found

    def state(self, values):
        return "".join(str(values[name]) for name in self.free)


# ----------------------------------------------------------------------
# Transient run
# ----------------------------------------------------------------------

def timing(run, settle):
    ramp = run.slew * cfg.RAMP_PER_SLEW
    half = ramp + settle
    start = cfg.START_NS
    return start, ramp, start + half, start + 2 * half


def ramps(run, settle, vdd):
    """PWL points of the toggled pin and of its complement."""
    start, ramp, second, stop = timing(run, settle)
    rising = f"0 0 {start:.6g}n 0 {start + ramp:.6g}n {vdd} {second:.6g}n {vdd} {second + ramp:.6g}n 0"
    falling = f"0 {vdd} {start:.6g}n {vdd} {start + ramp:.6g}n 0 {second:.6g}n 0 {second + ramp:.6g}n {vdd}"
    return rising, falling, stop


def transient_deck(cell, corner, runs, settles):
    """A deck that toggles one pin once for each load of runs.

    The runs share pin, side state and slew. Each load gets its own time
    base through alter, so the netlist and models are read only once.
    """
    first = runs[0]
    vdd = corner.vdd
    rising, falling, _ = ramps(first, settles[0], vdd)
    values = cell.values(first.pin, 0, first.side)
    complement = f"{first.pin}_N"

    lines = [f"VVDD vdd 0 {vdd}"]
    nodes = []
    for port in cell.circuit.ports:
        if port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port in cell.info.inputs:
            node = f"in_{port.lower()}"
            if port == first.pin:
                lines.append(f"V_{port} {node} 0 pwl({rising})")
            elif port == complement:
                lines.append(f"V_{port} {node} 0 pwl({falling})")
            else:
                lines.append(f"V_{port} {node} 0 {vdd if values[port] else 0}")
            nodes.append(node)
        else:
            node = f"out_{port.lower()}"
            lines.append(f"C_{port} {node} 0 {first.load_of(port):.6g}p")
            nodes.append(node)
    lines.append(f"X1 {' '.join(nodes)} {cell.name}")

    vectors = [f"v(in_{first.pin.lower()})"] + [f"v(out_{name.lower()})" for name in cell.outputs]
    vectors += ["i(vvdd)"] + [f"i(v_{name.lower()})" for name in (first.pin, complement)
                              if name in cell.info.inputs]
    lines += [f".options {cfg.OPTIONS}", ".control"]
    for index, (run, settle) in enumerate(zip(runs, settles)):
        rising, falling, stop = ramps(run, settle, vdd)
        step = stop / cfg.STEPS_PER_RUN
        lines += [f"alter c_{name.lower()} = {run.load_of(name):.6g}p" for name in cell.outputs]
        lines.append(f"alter @v_{first.pin.lower()}[pwl] = [ {rising} ]")
        if complement in cell.info.inputs:
            lines.append(f"alter @v_{complement.lower()}[pwl] = [ {falling} ]")
        lines += [f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"wrdata wave_{index}.txt {' '.join(vectors)}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines), vectors


def session(cell, corner, runs, folder, standby, settles):
    """Simulates runs of one pin, side state and slew in one ngspice process.

    Returns {run: halves} for the runs that settled in time, {run: settling
    time in ns} for the same runs, and the errors of the others.
    """
    body, vectors = transient_deck(cell, corner, runs, settles)
    label = f"{runs[0].pin} {runs[0].side} {runs[0].slew:g} ns"
    text = spice.deck(f"{cell.name} {label} at {corner.name}", corner, [cell.netlist], body)
    spice.run(text, folder)
    results, needs, errors = {}, {}, {}
    for index, (run, settle) in enumerate(zip(runs, settles)):
        wave = measure.read_wrdata((Path(folder) / f"wave_{index}.txt").read_text(), vectors)
        try:
            results[run], needs[run] = halves(cell, corner, run, settle, wave, vectors, standby)
        except measure.MeasureError as error:
            errors[run] = str(error)
    return results, needs, errors


def simulate(cell, corner, run, folder, standby, settle=None, growth=2):
    """Runs one toggle of run.pin, lengthening the run until every output settles.

    Returns the two halves and the settling time, in ns, that the run needed.
    """
    settle = settle or cfg.SETTLE_NS + cfg.SETTLE_NS_PER_PF * run.load
    for attempt in range(cfg.RETRIES + 1):
        done, needs, errors = session(cell, corner, [run], folder, standby, [settle])
        if run in done:
            return done[run], needs[run]
        settle *= growth
    raise measure.MeasureError(f"{cell.name} {run.label} at {corner.name}: {errors[run]} "
                               f"after {cfg.RETRIES} longer runs")


def calibrate(cell, corner, runs, folder, standby):
    """Runs of one pin and side state in rising load, each lengthened until it settles.

    A run starts from the last one's settling time scaled by the load, so
    that a slow cell does not retry every run. Returns {run: halves} and
    {(pin, side, load): settling time in ns}.
    """
    results, settling = {}, {}
    previous = None
    for run in sorted(runs, key=lambda run: run.load):
        settle = cfg.SETTLE_NS + cfg.SETTLE_NS_PER_PF * run.load
        if previous is not None:
            load, needed = previous
            scale = (run.load + cfg.INTERNAL_PF) / (load + cfg.INTERNAL_PF)
            settle = max(settle, cfg.SETTLE_MARGIN * needed * scale)
        results[run], needed = simulate(cell, corner, run, Path(folder) / run.label, standby, settle,
                                        cfg.CALIBRATION_GROWTH)
        settling[(run.pin, run.side, run.load)] = needed
        previous = (run.load, needed)
    return results, settling


def sweep(cell, corner, runs, folder, standby, needed):
    """Runs of one pin, side state and slew in one process, with a lone retry for any that did not settle.

    needed maps the smallest and the largest load to the settling time that
    each took; other loads get a settling time interpolated between them.
    """
    folder = Path(folder)
    (low, low_time), (high, high_time) = sorted(needed.items())
    settles = []
    for run in runs:
        share = (run.load - low) / (high - low) if high > low else 1.0
        settles.append(max(cfg.SETTLE_NS, cfg.SETTLE_MARGIN * (low_time + share * (high_time - low_time))))
    first = runs[0]
    side = "".join(f"{name}{value}" for name, value in first.side) or "none"
    done, _, _ = session(cell, corner, runs, folder / f"{first.pin}_{side}_{first.slew:g}", standby, settles)
    for run, settle in zip(runs, settles):
        if run not in done:
            done[run], _ = simulate(cell, corner, run, folder / run.label, standby, 2 * settle)
    return done


def halves(cell, corner, run, settle, wave, vectors, standby):
    vdd = corner.vdd
    start, ramp, second, stop = [value * 1e-9 for value in timing(run, settle)]
    times = wave["time"]
    # ngspice may stop a rounding step short of the requested end
    if stop - times[-1] > 1e-3 * (stop - start):
        raise measure.MeasureError(f"the run ended at {times[-1]:.4g} s, before {stop:.4g} s")
    stop = times[-1]
    responding = cell.responses(run.pin, run.side)
    before = cell.state(cell.values(run.pin, 0, run.side))
    after = cell.state(cell.values(run.pin, 1, run.side))
    supply = [-value for value in wave["i(vvdd)"]]

    result, needed = [], 0.0
    for begin, end, old, new, flip in ((start, second, before, after, False),
                                       (second, stop, after, before, True)):
        moment = begin + ramp / 2
        edges = {}
        for name, direction in responding.items():
            if flip:
                direction = "fall" if direction == "rise" else "rise"
            values = wave[f"v(out_{name.lower()})"]
            expected = 1 if direction == "rise" else 0
            # the next edge must start from a settled output, or it reads fast
            if not measure.settled(times, values, vdd, expected, end, cfg.SETTLED):
                raise measure.MeasureError(f"{name} has not settled by {end:.4g} s")
            middle, transition = measure.edge(times, values, vdd, direction, begin, end)
            taken = measure.settling(times, values, vdd, expected, begin, end, cfg.SETTLED) - ramp
            needed = max(needed, taken * 1e9)
            edges[name] = (direction, middle - moment, transition,
                           measure.value_at(times, values, begin), measure.value_at(times, values, end))

        # internal energy: supply energy less static current and the loads it charged
        energy = vdd * measure.integral(times, supply, begin, end)
        energy -= vdd * (standby[old] * (moment - begin) + standby[new] * (end - moment))
        for name, (direction, _, _, first, last) in edges.items():
            if direction == "rise":
                energy -= run.load_of(name) * 1e-12 * vdd * (last - first)

        charge = {}
        for name in (run.pin, f"{run.pin}_N"):
            key = f"i(v_{name.lower()})"
            if key in wave:
                charge[name] = -measure.integral(times, wave[key], begin, end)
        result.append(Half(edges, energy, charge))
    return result, needed


# ----------------------------------------------------------------------
# Standby run
# ----------------------------------------------------------------------

def standby_deck(cell, corner):
    vdd = corner.vdd
    lines, prints = [], []
    for label, values in logic.states(cell.info.inputs):
        nodes, sources = [], []
        lines.append(f"VVDD_{label} vdd_{label} 0 {vdd}")
        for port in cell.circuit.ports:
            if port == "VDD":
                nodes.append(f"vdd_{label}")
            elif port == "VSS":
                nodes.append("0")
            elif port in cell.info.inputs:
                level = vdd if values[port] else 0
                lines.append(f"V_{port}_{label} in_{port.lower()}_{label} 0 {level}")
                nodes.append(f"in_{port.lower()}_{label}")
                sources.append((f"v_{port.lower()}_{label}", level))
            else:
                nodes.append(f"out_{port.lower()}_{label}")
        lines.append(f"X{label} {' '.join(nodes)} {cell.name}")
        power = " + ".join([f"{vdd} * i(vvdd_{label})"] + [f"{level} * i({name})" for name, level in sources])
        prints += [f"let supply_{label} = -i(vvdd_{label})", f"let power_{label} = -({power})",
                   f"print supply_{label} power_{label}"]
    lines += [".options reltol=1e-6 abstol=1e-15 gmin=1e-15 gminsteps=0", ".control", "op"] + prints + [".endc", ".end"]
    return "\n".join(lines)


def standby(cell, corner, folder):
    """VDD current and the power of all sources, per legal state, from one .op."""
    text = spice.deck(f"{cell.name} standby at {corner.name}", corner, [cell.netlist], standby_deck(cell, corner))
    printed = spice.run(text, folder)
    if "source stepping failed" in printed:
        raise measure.MeasureError(f"{cell.name} at {corner.name}: the standby .op did not converge")
    supply = spice.figures(printed, "supply_")
    power = spice.figures(printed, "power_")
    currents, powers = {}, {}
    for label, _ in logic.states(cell.info.inputs):
        for table, found, key in ((currents, supply, f"supply_{label}"), (powers, power, f"power_{label}")):
            if key not in found or len(found[key]) != 1:
                raise measure.MeasureError(f"{cell.name} at {corner.name}: no single {key} in the standby run")
            table[label] = found[key][0]
    return currents, powers
