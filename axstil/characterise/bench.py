# ----------------------------------------------------------------------
# bench.py    Transient and standby decks of one cell
# ----------------------------------------------------------------------

import collections
import itertools
from dataclasses import dataclass
from pathlib import Path

from axstil import cdl, logic, spice
from axstil.characterise import edge, measure
from axstil.characterise import settings as cfg


# ngspice processes, measured runs and probe runs of this process
COUNTS = collections.Counter()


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
    """What one input edge did: per output its edge, delay and slew; the energy; the input charge."""
    edges: dict
    energy: float
    charge: dict


@dataclass
class Standby:
    """Per legal input state: the VDD current, the power of every source and the level of every output."""
    currents: dict
    power: dict
    levels: dict


def flat(schematic, name):
    """Every transistor of a cell through every instance of its schematic, as (device, drain, gate, source).

    Nets are named as the cell's ports, or by their instance path inside it.
    """
    circuits = cdl.read(schematic)
    found = []

    def visit(circuit, nets, path):
        def net(local):
            return nets.get(local) or f"{path}/{local}"

        for device in circuit.devices.values():
            found.append((device, net(device.drain), net(device.gate), net(device.source)))
        for instance, child, connections in circuit.instances:
            if child not in circuits:
                raise cdl.CdlError(f"{schematic}: {instance} names no subcircuit {child}")
            inner = circuits[child]
            visit(inner, {port: net(local) for port, local in zip(inner.ports, connections)}, f"{path}/{instance}")

    if name not in circuits:
        raise cdl.CdlError(f"{schematic}: no subcircuit {name}")
    visit(circuits[name], {port: port for port in circuits[name].ports}, name)
    return found


def wiring(schematic, name, inputs):
    """How the inputs of a cell reach its transistors.

    Returns the inputs that reach a drain or source, which can hand charge
    to a load, and for every other input the PMOS share of the gate area it
    drives.
    """
    channels, area = set(), {}
    for device, drain, gate, source in flat(schematic, name):
        channels.update(net for net in (drain, source) if net in inputs)
        if gate in inputs:
            kinds = area.setdefault(gate, {"n": 0.0, "p": 0.0})
            kinds[device.type] += device.w * device.l
    shares = {pin: kinds["p"] / (kinds["n"] + kinds["p"]) for pin, kinds in area.items() if pin not in channels}
    return sorted(channels), dict(sorted(shares.items()))


def buffered(schematic, name, inputs):
    """Inputs whose only load is one inverter.

    Such an input drives the gates of one NMOS and one PMOS, whose drains
    meet on one net and whose sources lie on VSS and VDD. Its inverter draws
    the same energy on every edge, whatever the outputs do.
    """
    # per net, (kind, drain, source) of each gate it drives and a mark for each channel end
    loads = {}
    for device, drain, gate, source in flat(schematic, name):
        loads.setdefault(gate, []).append((device.type, drain, source))
        for terminal in (drain, source):
            loads.setdefault(terminal, []).append(("channel", "", ""))
    found = []
    for pin in inputs:
        each = sorted(loads.get(pin, []))
        if (len(each) == 2 and [kind for kind, _, _ in each] == ["n", "p"] and each[0][1] == each[1][1]
                and each[0][2] == "VSS" and each[1][2] == "VDD"):
            found.append(pin)
    return found


class Cell:
    """A cell to characterise: its schematic ports, function and netlist."""

    def __init__(self, info, schematic, netlist):
        self.info = info
        self.name = info.name
        self.circuit = cdl.cell(schematic, info.name)
        self.channels, self.shares = wiring(schematic, info.name, info.inputs)
        self.buffered = buffered(schematic, info.name, info.inputs)
        self.netlist = Path(netlist)
        self.free = logic.independent(info.inputs)
        self.outputs = info.outputs

    @property
    def devices(self):
        """Transistors in the netlist, a measure of the cost of a run."""
        return sum(1 for line in self.netlist.read_text().splitlines() if line[:1] in "XxMm")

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
# Transient runs
# ----------------------------------------------------------------------

def timing(run, settle):
    """Start of the first edge, length of an edge, start of the second edge and end of the run, in ns."""
    length = run.slew * edge.shape().span
    half = length + settle
    start = cfg.START_NS
    return start, length, start + half, start + 2 * half


def waveforms(run, settle, vdd):
    """PWL points of the toggled pin and of its complement, and the end of the run."""
    shape = edge.shape()
    start, _, second, stop = timing(run, settle)
    points = shape.points(start, run.slew) + shape.points(second, run.slew, rising=False)
    rising = " ".join(["0 0"] + [f"{time:.9g}n {share * vdd:.9g}" for time, share in points])
    falling = " ".join([f"0 {vdd:g}"] + [f"{time:.9g}n {(1 - share) * vdd:.9g}" for time, share in points])
    return rising, falling, stop


def transient_deck(cell, corner, runs, settles, steps=cfg.STEPS_PER_RUN, options=cfg.OPTIONS):
    """A deck that toggles one pin up and down once for each run.

    The runs share their pin. Each gets its own side state, loads, edges and
    time base through alter, so the netlist and models are read only once.
    """
    first = runs[0]
    vdd = corner.vdd
    rising, falling, _ = waveforms(first, settles[0], vdd)
    values = cell.values(first.pin, 0, first.side)
    complement = f"{first.pin}_N"
    switching = [name for name in (first.pin, complement) if name in cell.info.inputs]

    lines = [f"VVDD vdd 0 {vdd}", "VVSS vss 0 0"]
    nodes = []
    for port in cell.circuit.ports:
        if port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("vss")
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

    vectors = [f"v(in_{name.lower()})" for name in switching]
    vectors += [f"v(out_{name.lower()})" for name in cell.outputs]
    vectors += ["i(vvdd)", "i(vvss)"] + [f"i(v_{name.lower()})" for name in cell.info.inputs]

    # The load currents are the capacitors' own, solved at the same time
    # points as the supplies and with the same integration error. A load
    # current taken from the output's slope moved the NAND2's heavy-load
    # energies by up to 9% at a 500th of the run. A 0 V source in series
    # with the load gives the same current, but its branch stopped a run at
    # a 4000th with "timestep too small" on the first input breakpoint.
    loads = [f"@c_{name.lower()}[i]" for name in cell.outputs]
    vectors += loads
    lines += [f".options {options}", ".control", f"save all {' '.join(loads)}"]
    for index, (run, settle) in enumerate(zip(runs, settles)):
        if run.pin != first.pin:
            raise ValueError(f"runs of one deck toggle one pin, not {first.pin} and {run.pin}")
        rising, falling, stop = waveforms(run, settle, vdd)
        step = stop / steps
        held = cell.values(run.pin, 0, run.side)
        lines += [f"alter v_{name.lower()} = {vdd if held[name] else 0}"
                  for name in cell.info.inputs if name not in switching]
        lines += [f"alter c_{name.lower()} = {run.load_of(name):.6g}p" for name in cell.outputs]
        lines.append(f"alter @v_{first.pin.lower()}[pwl] = [ {rising} ]")
        if complement in switching:
            lines.append(f"alter @v_{complement.lower()}[pwl] = [ {falling} ]")
        lines += [f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"wrdata wave_{index}.txt {' '.join(vectors)}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines), vectors


def session(cell, corner, runs, folder, standby, settles, steps=cfg.STEPS_PER_RUN, options=cfg.OPTIONS):
    """Simulates runs of one pin in one ngspice process.

    Returns {run: halves} for the runs that settled in time, {run: settling
    time in ns} for the same runs, and the errors of the others.
    """
    body, vectors = transient_deck(cell, corner, runs, settles, steps, options)
    sides = len({run.side for run in runs})
    text = spice.deck(f"{cell.name} {runs[0].pin} in {sides} side states, {len(runs)} runs at {corner.name}",
                      corner, [cell.netlist], body)
    spice.run(text, folder)
    COUNTS.update({"processes": 1, "runs" if steps == cfg.STEPS_PER_RUN else "probes": len(runs)})
    results, needs, errors = {}, {}, {}
    for index, (run, settle) in enumerate(zip(runs, settles)):
        wave = measure.read_wrdata((Path(folder) / f"wave_{index}.txt").read_text(), vectors)
        try:
            results[run], needs[run] = halves(cell, corner, run, settle, wave, standby)
        except measure.MeasureError as error:
            errors[run] = str(error)
    return results, needs, errors


def first_guess(run):
    return cfg.PROBE_NS + cfg.PROBE_NS_PER_PF * run.load


def simulate(cell, corner, run, folder, standby, settle=None, growth=2):
    """Runs one toggle of run.pin alone, lengthening the run until every output settles.

    Returns the two halves and the settling time, in ns, that the run needed.
    """
    settle = settle or first_guess(run)
    for attempt in range(cfg.RETRIES + 1):
        done, needs, errors = session(cell, corner, [run], Path(folder) / f"try_{attempt}", standby, [settle])
        if run in done:
            return done[run], needs[run]
        settle *= growth
    raise measure.MeasureError(f"{cell.name} {run.label} at {corner.name}: {errors[run]} "
                               f"after {cfg.RETRIES} longer runs")


def probe(cell, corner, runs, folder, standby):
    """Coarse runs of one pin: their halves, and their settling times in ns.

    A probe holds its step to a 50th of the run, which puts delays
    within about 1% of a measured run, enough to rank side states and to
    size the measured runs. One that has not settled is run again
    PROBE_GROWTH times longer.
    """
    done, found, errors = {}, {}, {}
    settles = {run: first_guess(run) for run in runs}
    for attempt in range(cfg.RETRIES + 1):
        left = [run for run in runs if run not in found]
        if not left:
            break
        halves, needs, errors = session(cell, corner, left, Path(folder) / f"probe_{attempt}", standby,
                                        [settles[run] for run in left], cfg.STEPS_PER_PROBE)
        done.update(halves)
        found.update(needs)
        settles = {run: settle * cfg.PROBE_GROWTH for run, settle in settles.items()}
    missing = [run for run in runs if run not in found]
    if missing:
        raise measure.MeasureError(f"{cell.name} {missing[0].label} at {corner.name}: {errors[missing[0]]} "
                                   f"after {cfg.RETRIES} longer probes")
    return done, found


def window(needed):
    """Settling time of a measured run from the settling time that its probe found."""
    return max(cfg.SETTLE_NS, cfg.SETTLE_MARGIN * needed)


def measured(cell, corner, runs, folder, standby, settles):
    """Runs of one pin in one process, with a lone retry for any that did not settle.

    Returns {run: halves} and {run: settling time in ns}.
    """
    folder = Path(folder)
    done, needs, _ = session(cell, corner, runs, folder / "runs", standby, settles)
    for run, settle in zip(runs, settles):
        if run not in done:
            done[run], needs[run] = simulate(cell, corner, run, folder / run.label, standby, 2 * settle)
    return done, needs


def halves(cell, corner, run, settle, wave, standby):
    """Edges, energy and input charge of the rising and the falling half of one run."""
    vdd = corner.vdd
    start, length, second, stop = [value * 1e-9 for value in timing(run, settle)]
    lead = edge.shape().lead * run.slew * 1e-9
    times = wave["time"]
    # ngspice may stop a rounding step short of the requested end
    if stop - times[-1] > 1e-3 * (stop - start):
        raise measure.MeasureError(f"the run ended at {times[-1]:.4g} s, before {stop:.4g} s")
    stop = times[-1]
    responding = cell.responses(run.pin, run.side)
    levels = cell.values(run.pin, 0, run.side)
    before = cell.state(levels)
    after = cell.state(cell.values(run.pin, 1, run.side))

    # Energy is what VDD delivers, because VSS at 0 V delivers none and what
    # an input source delivers is charged to its driver through the pin
    # capacitance of this cell.
    supply = [-value for value in wave["i(vvdd)"]]
    ground = wave["i(vvss)"]
    sources = {name: [-value for value in wave[f"i(v_{name.lower()})"]] for name in cell.info.inputs}

    result, needed = [], 0.0
    for begin, end, old, new, flip in ((start, second, before, after, False),
                                       (second, stop, after, before, True)):
        moment = begin + lead
        edges = {}
        for name, direction in responding.items():
            if flip:
                direction = "fall" if direction == "rise" else "rise"
            values = wave[f"v(out_{name.lower()})"]
            expected = 1 if direction == "rise" else 0
            # The next edge must start from a settled output, or it reads
            # fast. A ratioed output settles at its .op level, not a rail.
            level = standby.levels[new][name]
            if not measure.settled(times, values, vdd, expected, end, cfg.SETTLED, level):
                raise measure.MeasureError(f"{name} has not settled by {end:.4g} s")
            middle, transition = measure.edge(times, values, vdd, direction, begin, end)
            taken = measure.settling(times, values, vdd, expected, begin, end, cfg.SETTLED, level) - length
            needed = max(needed, taken * 1e9)
            edges[name] = (direction, middle - moment, transition,
                           measure.value_at(times, values, begin), measure.value_at(times, values, end))

        flows = {name: measure.integral(times, sources[name], begin, end) for name in cell.info.inputs}
        energy = vdd * measure.integral(times, supply, begin, end)

        # A rising input pushes the charge of the PMOS gates it drives into
        # VDD, which delivers it again on the falling edge. Each half gets
        # its share back so that the two edges do not trade it.
        energy += vdd * sum(share * flows[name] for name, share in cell.shares.items())

        # A power tool changes the leakage state at the input's 50% point.
        # A ratioed cell's static current can build up later or stop sooner
        # (a load current grows only as its output falls, and a heavy load
        # starves the pull-down of a slow input), so no more static charge
        # is taken out than went from VDD through to VSS in this half.
        outputs = [(wave[f"@c_{name.lower()}[i]"], found[0]) for name, found in edges.items()]
        charging, discharging = measure.loads(len(times), outputs)
        inputs = [(share, sources[name]) for name, share in cell.shares.items()]
        current = measure.through(supply, ground, charging, discharging, inputs)
        static = standby.currents[old] * (moment - begin) + standby.currents[new] * (end - moment)
        energy -= vdd * min(static, max(0.0, measure.integral(times, current, begin, end)))

        # Rising loads are charged from VDD, except for what an input hands
        # them through a pass device, which its driver pays for, and never
        # with more than VDD delivers at the time. The load charge is
        # integrated over the same samples as the supply, not taken as C
        # times the swing, so that both carry the same integration error: at
        # 0.3 pF that error is as large as a NAND2's own rising energy.
        charged = measure.integral(times, charging, begin, end)
        handed = sum(max(0.0, flows[name]) for name in cell.channels)
        drawn = [min(load, max(0.0, delivered)) for load, delivered in zip(charging, supply)]
        energy -= vdd * min(max(0.0, charged - handed), measure.integral(times, drawn, begin, end))

        # input charge over the input edge alone
        charge = {name: measure.integral(times, sources[name], begin, begin + length)
                  for name in (run.pin, f"{run.pin}_N") if name in sources}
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
        for output in cell.outputs:
            prints += [f"let level_{label}_{output.lower()} = v(out_{output.lower()}_{label})",
                       f"print level_{label}_{output.lower()}"]
    lines += [".options reltol=1e-6 abstol=1e-15 gmin=1e-15 gminsteps=0", ".control", "op"] + prints + [".endc", ".end"]
    return "\n".join(lines)


def standby(cell, corner, folder):
    """VDD current, the power of all sources and the output levels, per legal state, from one .op."""
    text = spice.deck(f"{cell.name} standby at {corner.name}", corner, [cell.netlist], standby_deck(cell, corner))
    printed = spice.run(text, folder)
    COUNTS.update({"processes": 1})
    if "source stepping failed" in printed:
        raise measure.MeasureError(f"{cell.name} at {corner.name}: the standby .op did not converge")
    found = {}
    for prefix in ("supply_", "power_", "level_"):
        found.update(spice.figures(printed, prefix))

    def single(key):
        if key not in found or len(found[key]) != 1:
            raise measure.MeasureError(f"{cell.name} at {corner.name}: no single {key} in the standby run")
        return found[key][0]

    result = Standby({}, {}, {})
    for label, _ in logic.states(cell.info.inputs):
        result.currents[label] = single(f"supply_{label}")
        result.power[label] = single(f"power_{label}")
        result.levels[label] = {output: single(f"level_{label}_{output.lower()}") for output in cell.outputs}
    return result
