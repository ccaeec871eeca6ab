# ----------------------------------------------------------------------
# chain.py    Four-adder carry-chain testbench of the paper
# ----------------------------------------------------------------------

import multiprocessing
import os
from dataclasses import dataclass
from pathlib import Path

from axstil import library, logic, spice
from axstil.characterise import measure

STAGES = 4
LOAD_FF = 20.0
RAMP_PS = 50.0                  # CI edge, 20% to 80%
START_NS = 0.1
STEPS_PER_RUN = 500
STEPS_PER_DELAY = 100           # at most, when a ripple delay is expected
OPTIONS = "method=gear reltol=1e-3 abstol=1e-15 vntol=1e-7"

# Dynamic gmin stepping fails on the differential chains at a reltol of
# 1e-3. The gmin of standby.py holds the static power to a transient tail,
# where the default of 1e-12 S read the DCVSL chain 22% high at 1.20 V.
DC_OPTIONS = "reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-15"
SWEEP_POINTS = 10               # steps of each DC sweep from one rail to the other
LADDER = [20e-9 * 2 ** k for k in range(9)]    # bench periods, s

# every adder holds A high and B low, so S = !CI and CO = CI
HELD = {"A": 1, "B": 0}


@dataclass(frozen=True)
class Style:
    name: str
    cell: str
    inputs: tuple
    outputs: tuple
    netlists: tuple
    gate: str                       # gate of the DC transfer curve
    prefix: str                     # of instance and net names in the routed block

    @property
    def differential(self):
        return "CI_N" in self.inputs


def chain_style(style):
    """The chain's view of a style of the library, or of the kit reference."""
    adder = library.info(style.adder)
    netlists = tuple(library.reference_cells()) if style == library.REFERENCE else (style.adder,)
    return Style(style.name, style.adder, tuple(adder.inputs), tuple(adder.outputs), netlists, style.gate,
                 style.prefix)


STYLES = {style.name: chain_style(style) for style in library.STYLES + [library.REFERENCE]}

# subcircuit of the kit reference adder, written into each of its run folders
REFERENCE = library.reference_subckt()


# An output counts as settled within the valid-level band of the study, because
# a pseudo-NMOS low level sits about 4% of VDD above VSS and never nears it.
VALID = 0.10


class ChainError(Exception):
    pass


@dataclass
class Ripple:
    style: str
    rising: float
    falling: float

    @property
    def delay(self):
        """The reported ripple delay: the larger of the two carry edges."""
        return max(self.rising, self.falling)


@dataclass
class Run:
    style: str
    vdd: float
    period: float
    settled: bool
    rising: float = None
    falling: float = None
    energy: float = None
    unsettled: str = ""

    @property
    def ripple(self):
        return Ripple(self.style, self.rising, self.falling)


# ----------------------------------------------------------------------
# Chain nets
# ----------------------------------------------------------------------

def stage_nets(stage):
    return {"A": "a", "A_N": "a_n", "B": "b", "B_N": "b_n",
            "CI": f"ci_{stage}", "CI_N": f"ci_n_{stage}",
            "CO": f"ci_{stage + 1}", "CO_N": f"ci_n_{stage + 1}",
            "S": f"s_{stage}", "S_N": f"s_n_{stage}", "VDD": "vdd", "VSS": "0"}


def expected(output, carry):
    return logic.evaluate(library.ADDER[output], {**HELD, "CI": carry})


def probes(style, stages=STAGES):
    """Every adder output as (node, output pin), stage by stage."""
    return [(stage_nets(stage)[output], output) for stage in range(stages) for output in style.outputs]


def held_sources(style, vdd="{vdd}"):
    """The DC inputs A and B of every adder, and their complements."""
    lines = [f"VA a 0 {vdd}", "VB b 0 0"]
    if style.differential:
        lines += ["VAN a_n 0 0", f"VBN b_n 0 {vdd}"]
    return lines


def sources(style):
    """Every source that delivers power to the chain, with the node it drives."""
    found = [("vvdd", "vdd"), ("vci", "ci_0")]
    if style.differential:
        found.append(("vcin", "ci_n_0"))
    found += [("va", "a"), ("vb", "b")]
    if style.differential:
        found += [("van", "a_n"), ("vbn", "b_n")]
    return found


def adders(style, loads=True, stages=STAGES):
    lines = []
    for stage in range(stages):
        nets = stage_nets(stage)
        ports = style.inputs + style.outputs + ("VDD", "VSS")
        lines.append(f"X{stage} {' '.join(nets[port] for port in ports)} {style.cell}")
        if loads:
            lines += [f"C_{output}_{stage} {nets[output]} 0 {LOAD_FF}f" for output in style.outputs]
    return lines


def netlists(style, extracted, folder):
    """Extracted cell netlists, and the reference adder written into the run folder."""
    paths = [Path(extracted) / f"{name}.spice" for name in style.netlists]
    if style.name == "reference":
        Path(folder).mkdir(parents=True, exist_ok=True)
        reference = Path(folder) / f"{style.cell}.spice"
        reference.write_text(REFERENCE)
        paths.append(reference)
    return paths


# ----------------------------------------------------------------------
# Transient bench
# ----------------------------------------------------------------------

def vectors(style, stages=STAGES):
    nodes = ["ci_0"] + [node for node, _ in probes(style, stages)]
    nodes += [node for _, node in sources(style) if node not in nodes]
    return [f"v({node})" for node in nodes] + [f"i({source})" for source, _ in sources(style)]


def carry_waves(vdd, period):
    """CI and CI_N of one bench period, and its start, the falling edge and the end in ns."""
    ramp = RAMP_PS * 1e-3 / 0.6
    start, second = START_NS, START_NS + 0.5 * period * 1e9
    stop = START_NS + period * 1e9
    carry = f"pwl(0 0 {start}n 0 {start + ramp:.6g}n {vdd} {second:.6g}n {vdd} {second + ramp:.6g}n 0)"
    complement = f"pwl(0 {vdd} {start}n {vdd} {start + ramp:.6g}n 0 {second:.6g}n 0 {second + ramp:.6g}n {vdd})"
    return carry, complement, start, second, stop


def deck(style, corner, period, stages=STAGES, expected_delay=None):
    """The chain: A high and B low in every adder, CI of the first one toggled once each way."""
    vdd = corner.vdd
    carry, complement, start, second, stop = carry_waves(vdd, period)
    lines = [f"VVDD vdd 0 {vdd}", f"VCI ci_0 0 {carry}"]
    if style.differential:
        lines.append(f"VCIN ci_n_0 0 {complement}")
    lines += held_sources(style, vdd) + adders(style, stages=stages)
    # Hold the step to a share of the expected delay too, because a share of
    # a long period alone is too coarse for the carry edges.
    step = (stop - start) / STEPS_PER_RUN
    if expected_delay:
        step = min(step, expected_delay * 1e9 / STEPS_PER_DELAY)
    lines += [f".options {OPTIONS}",
              f".tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
              ".control", "run", f"wrdata wave.txt {' '.join(vectors(style, stages))}", ".endc", ".end"]
    return "\n".join(lines), start * 1e-9, second * 1e-9, stop * 1e-9


def ripple(times, carry_in, carry_out, vdd, first, second, stop):
    """Rising and falling ripple delay, 50% of CI to 50% of the last CO, in seconds."""
    rise_in = measure.crossing(times, carry_in, 0.5 * vdd, "rise", 0.0, second)
    fall_in = measure.crossing(times, carry_in, 0.5 * vdd, "fall", second, stop)
    rise_out = measure.crossing(times, carry_out, 0.5 * vdd, "rise", first, second)
    fall_out = measure.crossing(times, carry_out, 0.5 * vdd, "fall", second, stop)
    return rise_out - rise_in, fall_out - fall_in


def off_rail(level, high, vdd):
    return abs(level - (vdd if high else 0.0)) > VALID * vdd


def invalid(wave, probed, vdd, moment, carry):
    """Outputs that are not within the valid band of their logic level at moment.

    probed holds (vector, output pin) for every output of the chain.
    """
    bad = []
    for vector, output in probed:
        high = expected(output, carry)
        if not measure.settled(wave["time"], wave[vector], vdd, high, moment, VALID):
            level = measure.value_at(wave["time"], wave[vector], moment)
            bad.append(f"{vector} at {100 * level / vdd:.1f}% of VDD, expected {'VDD' if high else 'VSS'}")
    return bad


def energy(wave, style, start, stop):
    """Energy that VDD and every input source deliver over [start, stop], in J."""
    times = wave["time"]
    total = 0.0
    for source, node in sources(style):
        power = [-voltage * current for voltage, current in zip(wave[f"v({node})"], wave[f"i({source})"])]
        total += measure.integral(times, power, start, stop)
    return total


def read_wave(path, names):
    if not Path(path).is_file():
        raise ChainError(f"{path}: not written")
    return measure.read_wrdata(Path(path).read_text(), names)


def transient(name, corner, period, folder, extracted="build/extracted", stages=STAGES, expected_delay=None):
    """One run of the chain at one bench period: settled or not, and if so its figures."""
    style = STYLES[name]
    paths = netlists(style, extracted, folder)
    body, first, second, stop = deck(style, corner, period, stages, expected_delay)
    text = spice.deck(f"carry chain {name} at {corner.name}, period {period * 1e9:g} ns", corner, paths, body)
    spice.run(text, folder)
    wave = read_wave(Path(folder) / "wave.txt", vectors(style, stages))
    end = wave["time"][-1]
    if end < stop * (1 - 1e-6):
        raise ChainError(f"{folder}: the run stopped at {end:.4g} s, before {stop:.4g} s")
    probed = [(f"v({node})", output) for node, output in probes(style, stages)]
    bad = invalid(wave, probed, corner.vdd, second, 1) + invalid(wave, probed, corner.vdd, end, 0)
    if bad:
        return Run(name, corner.vdd, period, False, unsettled="; ".join(bad[:3]))
    rising, falling = ripple(wave["time"], wave["v(ci_0)"], wave[f"v(ci_{stages})"], corner.vdd, first, second, end)
    return Run(name, corner.vdd, period, True, rising, falling, energy(wave, style, first, stop))


def simulate(name, corner, folder, extracted="build/extracted", periods=None):
    """Ripple delays of one style at the first period of the ladder at which the chain settles."""
    if periods is None:
        periods = LADDER
    for period in periods:
        run = transient(name, corner, period, folder, extracted)
        if run.settled:
            return run.ripple
    raise ChainError(f"{name} chain at {corner.name}: no output valid within a period of "
                     f"{periods[-1] * 1e9:g} ns ({run.unsettled})")


def _one(job):
    name, corner, folder, extracted = job
    return name, simulate(name, corner, folder, extracted)


def simulate_all(corner, folder, extracted="build/extracted", names=None):
    """The chain of every style named (default: all), one process each, in a fixed order."""
    for name in names or []:
        if name not in STYLES:
            raise ChainError(f"no style {name}; the styles are {', '.join(STYLES)}")
    jobs = [(name, corner, Path(folder) / name, extracted) for name in STYLES if not names or name in names]
    with multiprocessing.Pool(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        return dict(pool.map(_one, jobs))


# ----------------------------------------------------------------------
# DC levels of the chain
# ----------------------------------------------------------------------

@dataclass
class Levels:
    vdd: float
    invalid: list
    static: tuple                   # power from every source with CI low and with CI high, in W
    nets: dict = None               # (stage, net): voltage with CI low and with CI high, when asked for


def supply_label(vdd):
    return f"{vdd:.2f}".replace(".", "p")


def sweeps(source, supply, name, vectors_):
    """Two DC sweeps of source, up and down, each written to its own file."""
    step = supply / SWEEP_POINTS
    return [f"dc {source} 0 {supply:g} {step:.6g}", f"wrdata {name}_up.txt {' '.join(vectors_)}",
            f"dc {source} {supply:g} 0 {-step:.6g}", f"wrdata {name}_down.txt {' '.join(vectors_)}"]


def copy_vectors(style, carry):
    return [f"v({node}_{carry})" for node, _ in probes(style)] + \
           [f"i(e{source}_{carry})" for source, _ in sources(style)]


def source_levels(supply, carry):
    return {"vdd": supply, "ci_0": supply * carry, "ci_n_0": supply * (1 - carry),
            "a": supply, "b": 0.0, "a_n": 0.0, "b_n": supply}


def inner_nets(path, cell):
    """Nets of an extracted subcircuit that are none of its ports."""
    ports, nets, inside = subckt_ports(path, cell), set(), False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2] == [cell]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        elif inside and words[0][0] in "CcRr":
            nets.update(words[1:3])
    return sorted(nets - set(ports))


def net_vectors(style, carry, inner):
    """The voltage of every port and every inner net of every adder, as (stage, net, vector)."""
    found = []
    for stage in range(STAGES):
        nets = stage_nets(stage)
        ports = style.inputs + style.outputs
        found += [(stage, port, f"v({nets[port]}_{carry})") for port in ports]
        found += [(stage, net, f"v(x{stage}_{carry}.{net.lower()})") for net in inner]
    return found


def levels_deck(style, supplies, inner=()):
    """Two copies of the chain, CI low and CI high, swept together from the highest supply down.

    Every high input and each copy's VDD follow one swept node through a
    controlled source, so each step starts from the solution of the step above.
    """
    lines = [f"VSUPPLY supply 0 {supplies[0]:g}"]
    for carry in (0, 1):
        lines.append(f"* CI {'high' if carry else 'low'}")
        lines += [f"E{source.upper()}_{carry} {node}_{carry} 0 supply 0 {source_levels(1.0, carry)[node]:g}"
                  for source, node in sources(style)]
        for stage in range(STAGES):
            nets = stage_nets(stage)
            ports = style.inputs + style.outputs + ("VDD", "VSS")
            nodes = ["0" if port == "VSS" else f"{nets[port]}_{carry}" for port in ports]
            lines.append(f"X{stage}_{carry} {' '.join(nodes)} {style.cell}")
    # Start the sweep one step above the first supply, because a differential
    # chain does not converge from a cold start but does from the point above.
    step = supplies[1] - supplies[0] if len(supplies) > 1 else -0.05
    vectors_ = copy_vectors(style, 0) + copy_vectors(style, 1)
    lines += ["", f".options {DC_OPTIONS}", ".control",
              f"dc vsupply {supplies[0] - step:g} {supplies[-1]:g} {step:.6g}",
              f"wrdata levels.txt {' '.join(vectors_)}"]
    if inner:
        for carry in (0, 1):
            lines.append(f"wrdata nets_{carry}.txt {' '.join(vector for _, _, vector in net_vectors(style, carry, inner))}")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def last_row(path, names):
    if not Path(path).is_file():
        raise ChainError(f"{path}: not written")
    columns = measure.read_wrdata(Path(path).read_text(), names)
    return {name: values[-1] for name, values in columns.items()}


def operating_points(name, supplies, folder, extracted="build/extracted", process="tt", temp=25.0, nets=False):
    """Levels and static power of the chain in both carry states at every supply, and if asked the
    voltage of every net of every adder at the first supply."""
    style = STYLES[name]
    corner = spice.Corner(f"{process}_{temp:g}C", process, supplies[0], temp)
    inner = inner_nets(Path(extracted) / f"{style.cell}.spice", style.cell) if nets else ()
    text = spice.deck(f"carry chain {name}, DC levels from {supplies[0]:g} to {supplies[-1]:g} V",
                      corner, netlists(style, extracted, folder), levels_deck(style, supplies, inner))
    spice.run(text, folder)
    path = Path(folder) / "levels.txt"
    if not path.is_file():
        raise ChainError(f"{path}: not written")
    columns = measure.read_wrdata(path.read_text(), copy_vectors(style, 0) + copy_vectors(style, 1))
    found = {}
    for supply in supplies:
        rows = [index for index, value in enumerate(columns["time"]) if abs(value - supply) < 1e-6]
        if len(rows) != 1:
            raise ChainError(f"{path}: {len(rows)} rows at {supply:g} V, expected one")
        bad, static = [], []
        for carry in (0, 1):
            for node, output in probes(style):
                high = expected(output, carry)
                level = columns[f"v({node}_{carry})"][rows[0]]
                if off_rail(level, high, supply):
                    bad.append(f"{node} at {100 * level / supply:.1f}% of VDD with CI "
                               f"{'high' if carry else 'low'}, expected {'VDD' if high else 'VSS'}")
            levels = source_levels(supply, carry)
            static.append(sum(-levels[node] * columns[f"i(e{source}_{carry})"][rows[0]]
                              for source, node in sources(style)))
        if min(static) <= 0:
            raise ChainError(f"{path}: a static power of {min(static):.3g} W at {supply:g} V, "
                             f"so the .op has not converged")
        found[supply] = Levels(supply, bad, tuple(static))
    if inner:
        found[supplies[0]].nets = swings(style, inner, folder, supplies[0])
    return found


def swings(style, inner, folder, supply):
    states = []
    for carry in (0, 1):
        listed = net_vectors(style, carry, inner)
        path = Path(folder) / f"nets_{carry}.txt"
        if not path.is_file():
            raise ChainError(f"{path}: not written")
        columns = measure.read_wrdata(path.read_text(), [vector for _, _, vector in listed])
        rows = [index for index, value in enumerate(columns["time"]) if abs(value - supply) < 1e-6]
        if len(rows) != 1:
            raise ChainError(f"{path}: {len(rows)} rows at {supply:g} V, expected one")
        states.append({(stage, net): columns[vector][rows[0]] for stage, net, vector in listed})
    return {key: (states[0][key], states[1][key]) for key in states[0]}


# ----------------------------------------------------------------------
# DC transfer curve of one gate
# ----------------------------------------------------------------------

def gate_info(style):
    return library.info(style.gate)


def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"{path}: netlist not found (run make extract)")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise ChainError(f"{path}: no .subckt {name}")


def sensitised(info):
    """Levels of the other inputs at which every output follows input A."""
    others = [pin for pin in logic.independent(info.inputs) if pin != "A"]
    for bits in range(2 ** len(others)):
        values = {pin: (bits >> index) & 1 for index, pin in enumerate(others)}
        if all(logic.evaluate(function, {**values, "A": 0}) != logic.evaluate(function, {**values, "A": 1})
               for function in info.functions.values()):
            return values
    raise ChainError(f"{info.name}: no level of the other inputs lets every output follow A")


def transfer_deck(style, supplies, ports):
    info = gate_info(style)
    held = sensitised(info)
    lines = [f"VVDD vdd 0 {supplies[0]:g}", "VIN a 0 0"]
    nodes, high = [], []
    for port in ports:
        if port in ("VDD", "VSS"):
            nodes.append("vdd" if port == "VDD" else "0")
            continue
        nodes.append(port.lower())
        if port == "A_N":
            lines.append("EAN a_n 0 vdd a 1")
        elif port == "A" or port in info.outputs:
            continue
        elif port in held or port.endswith("_N") and port[:-2] in held:
            level = held[port] if port in held else 1 - held[port[:-2]]
            lines.append(f"V{port} {port.lower()} 0 {supplies[0] if level else 0:g}")
            if level:
                high.append(f"v{port.lower()}")
        else:
            raise ChainError(f"{style.gate}: port {port} is neither a supply, an input nor an output")
    lines.append(f"X0 {' '.join(nodes)} {style.gate}")
    vectors_ = [f"v({output.lower()})" for output in info.outputs]
    lines += [f".options {OPTIONS}", ".control"]
    for supply in supplies:
        lines += [f"alter {source} dc = {supply:g}" for source in ["vvdd"] + high]
        lines += sweeps("vin", supply, f"transfer_{supply_label(supply)}", vectors_)
    lines += [".endc", ".end"]
    return "\n".join(lines)


def transfer(name, supplies, folder, extracted="build/extracted", process="tt", temp=25.0):
    """Verdict of the DC transfer curve of the style's gate at each supply: the invalid levels found."""
    style = STYLES[name]
    info = gate_info(style)
    netlist = Path(extracted) / f"{style.gate}.spice"
    ports = subckt_ports(netlist, style.gate)
    corner = spice.Corner(f"{process}_{temp:g}C", process, supplies[0], temp)
    text = spice.deck(f"{style.gate} DC transfer from {supplies[0]:g} to {supplies[-1]:g} V",
                      corner, [netlist], transfer_deck(style, supplies, ports))
    spice.run(text, folder)
    held = sensitised(info)
    names = [f"v({output.lower()})" for output in info.outputs]
    found = {}
    for supply in supplies:
        bad = []
        for level_a, direction in ((0, "down"), (1, "up")):
            row = last_row(Path(folder) / f"transfer_{supply_label(supply)}_{direction}.txt", names)
            for output, function in info.functions.items():
                high = logic.evaluate(function, {**held, "A": level_a})
                level = row[f"v({output.lower()})"]
                if off_rail(level, high, supply):
                    bad.append(f"{output} at {100 * level / supply:.1f}% of VDD with A "
                               f"{'high' if level_a else 'low'}")
        found[supply] = bad
    return found
