# ----------------------------------------------------------------------
# standby.py    Standby current of every cell and input state
# ----------------------------------------------------------------------

import json
import math
import multiprocessing
import os
import re
from dataclasses import dataclass
from pathlib import Path

from axstil import library, logic, spice, tech
from axstil.characterise import measure

COMMAND = "axstil standby"
OUT = Path("build/standby")
RESULTS = OUT / "standby.json"
REPORT = Path("build/doc/report")
EXTRACTED = Path("build/extracted")
MODEL_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"

DIGITS = 10
# The default gmin of 1e-12 S would add about 1 pA per junction at 1 V,
# against a few pA of leakage per device.
OPTIONS = "reltol=1e-6 abstol=1e-15 gmin=1e-15 gminsteps=0"

# transient tail
TAIL_LIMIT = 0.20
TAIL_STOP = 1e-3
TAIL_WINDOW = 100e-6
TAIL_EDGE = 10e-9
TAIL_RAMP = 100e-12
TAIL_STEP = 1e-9
TAIL_MAX_STEP = 5e-6
TAIL_OPTIONS = "method=gear reltol=1e-4 abstol=1e-16 vntol=1e-7 chgtol=1e-20 gmin=1e-15"

# hand calculation of one pseudo-NMOS load
HAND_CELL = "axs_nand2_pseudo_1"
HAND_STATE = "11"
HAND_DROP = 0.05
HAND_LIMIT = 0.40

REFERENCE_NAME = library.REFERENCE.name
KIT_STYLE = library.KIT[library.INVERTER].style

# Per style one state and the neighbour it is entered from. The adders'
# states are their worst at typ_1p20V_25C. Every state of the pseudo-NMOS
# adder has a gate whose output is low, so its static current would hide the
# leakage; the NAND2 in state 00 has no low output and is taken instead.
TAILS = {
    "SCMOS":       ("axs_fa_scmos_1", "000", "100"),
    "DCVSL":       ("axs_fa_dcvsl_1", "101", "001"),
    "DCVSPG":      ("axs_fa_dcvspg_1", "010", "110"),
    "PPCL":        ("axs_fa_ppcl_1", "001", "000"),
    "pseudo-NMOS": ("axs_nand2_pseudo_1", "00", "10"),
}


class StandbyError(Exception):
    pass


def significant(value, digits=DIGITS):
    # a 0 V source times a negative current gives -0.0
    return f"{value + 0.0:.{digits - 1}e}"


# ----------------------------------------------------------------------
# Cells and their loads
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Load:
    device: str
    model: str
    node: str


@dataclass(frozen=True)
class Unit:
    name: str
    style: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: tuple
    netlists: tuple
    loads: tuple

    def function(self, output):
        return dict(self.functions)[output]


def subcircuit(text, name, where):
    """Ports and device lines of one .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = tuple(field for field in fields[2:] if "=" not in field), True
        elif inside and keyword == ".ends":
            return ports, devices
        elif inside and fields[0][:1] in "XxMm":
            devices.append(fields)
    raise StandbyError(f"{where}: no complete .subckt {name}")


def loads(devices, inputs, where):
    """Pseudo-NMOS loads: PMOS devices whose gate is on VSS, with the net each one pulls up."""
    found = []
    for fields in devices:
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes.pop()
        if "pmos" not in model.lower() or len(nodes) != 4 or nodes[1] != "VSS":
            continue
        drain, _, source, _ = nodes
        if "VDD" not in (drain, source) or drain == source:
            raise StandbyError(f"{where}: load {fields[0]} has no single terminal on VDD")
        node = source if drain == "VDD" else drain
        found.append(Load(fields[0], model, node))
    for load in found:
        if load.node == "VSS" or load.node in inputs:
            raise StandbyError(f"{where}: load {load.device} pulls up {load.node}")
    return tuple(found)


def unit(info, extracted=EXTRACTED):
    netlist = Path(extracted) / f"{info.name}.spice"
    if not netlist.is_file():
        raise StandbyError(f"{netlist}: netlist not found (run make extract)")
    ports, devices = subcircuit(netlist.read_text(), info.name, netlist)
    missing = [port for port in info.inputs + info.outputs + info.supplies if port not in ports]
    if missing:
        raise StandbyError(f"{netlist}: .subckt {info.name} has no port {missing[0]}")
    found = loads(devices, info.inputs, netlist) if info.style == "pseudo-NMOS" else ()
    if info.style == "pseudo-NMOS" and not found:
        raise StandbyError(f"{netlist}: pseudo-NMOS cell {info.name} has no PMOS with its gate on VSS")
    return Unit(info.name, info.style, ports, tuple(info.inputs), tuple(info.outputs),
                tuple(info.functions.items()), (str(netlist),), found)


def reference(folder, extracted=EXTRACTED):
    """The kit reference adder, its subcircuit written into folder."""
    adder = library.REFERENCE_ADDER
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{adder.name}.spice"
    path.write_text(library.reference_subckt())
    ports, _ = subcircuit(path.read_text(), adder.name, path)
    expected = tuple(adder.inputs + adder.outputs + adder.supplies)
    if ports != expected:
        raise StandbyError(f"{path}: ports {' '.join(ports)}, expected {' '.join(expected)}")
    netlists = []
    for name in library.reference_cells():
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise StandbyError(f"{netlist}: netlist not found (run make extract)")
        netlists.append(str(netlist))
    return Unit(adder.name, REFERENCE_NAME, ports, tuple(adder.inputs), tuple(adder.outputs),
                tuple(adder.functions.items()), tuple(netlists) + (str(path),), ())


def kit_cell(name, extracted=EXTRACTED):
    """A kit cell of the routed block, such as the inverter that makes a complement rail."""
    info = library.KIT[name]
    netlist = Path(extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise StandbyError(f"{netlist}: netlist not found (run make extract)")
    ports, _ = subcircuit(netlist.read_text(), name, netlist)
    expected = set(info.inputs + info.outputs + info.supplies)
    if set(ports) != expected:
        raise StandbyError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(sorted(expected))}")
    return Unit(name, info.style, ports, tuple(info.inputs), tuple(info.outputs),
                tuple(info.functions.items()), (str(netlist),), ())


def units(folder=OUT, extracted=EXTRACTED):
    return ([unit(info, extracted) for info in library.CELLS] + [reference(folder / REFERENCE_NAME, extracted)]
            + [kit_cell(library.INVERTER, extracted)])


def inner_device(model):
    """Name of the device that the kit's wrapper subcircuit of model places."""
    path = tech.kit_root() / MODEL_LIBRARY
    if not path.is_file():
        raise StandbyError(f"{path}: file not found")
    names, inside = set(), False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == model
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and re.fullmatch(r"[Nn]\w+", fields[0]):
            names.add(fields[0].lower())
    if len(names) != 1:
        raise StandbyError(f"{path}: the wrapper of {model} places {len(names)} device names, expected one")
    return names.pop()


# ----------------------------------------------------------------------
# States and their .op
# ----------------------------------------------------------------------

@dataclass
class State:
    label: str
    values: dict
    supply: float
    inputs: dict
    power: float
    static: float
    levels: dict

    @property
    def leakage(self):
        return self.supply - self.static

    def name(self, inputs):
        return " ".join(f"{pin}={self.values[pin]}" for pin in logic.independent(list(inputs)))


def states(cell):
    """Every legal input state of a cell as (label, values)."""
    info = library.BY_NAME.get(cell.name)
    found = []
    for label, values in logic.states(list(cell.inputs)):
        if info and info.legal and not logic.evaluate(info.legal, values):
            raise StandbyError(f"{cell.name}: state {label} breaks {info.legal}")
        found.append((label, values))
    return found


def op_deck(cell, corner):
    """One copy of the cell per legal state, each with its own sources."""
    vdd = corner.vdd
    lines, prints = [], ["set numdgt=12"]
    inner = {model: inner_device(model) for model in {load.model for load in cell.loads}}
    for label, values in states(cell):
        nodes, sources = [], []
        lines.append(f"VVDD_{label} vdd_{label} 0 {vdd}")
        for port in cell.ports:
            if port == "VDD":
                nodes.append(f"vdd_{label}")
            elif port == "VSS":
                nodes.append("0")
            elif port in cell.inputs:
                level = vdd if values[port] else 0
                lines.append(f"V_{port}_{label} in_{port.lower()}_{label} 0 {level}")
                nodes.append(f"in_{port.lower()}_{label}")
                sources.append((port, level))
            else:
                nodes.append(f"out_{port.lower()}_{label}")
        lines.append(f"X{label} {' '.join(nodes)} {cell.name}")

        power = " + ".join([f"{vdd} * i(vvdd_{label})"] +
                           [f"{level} * i(v_{port.lower()}_{label})" for port, level in sources])
        prints += [f"let supply_{label} = -i(vvdd_{label})", f"let power_{label} = -({power})"]
        prints += [f"let input_{label}_{port.lower()} = -i(v_{port.lower()}_{label})" for port, _ in sources]
        prints += [f"let level_{label}_{output.lower()} = v(out_{output.lower()}_{label})"
                   for output in cell.outputs]
        for index, load in enumerate(cell.loads):
            node = (f"out_{load.node.lower()}_{label}" if load.node in cell.outputs
                    else f"x{label}.{load.node.lower()}")
            prints += [f"let load_{label}_{index} = @n.x{label}.{load.device.lower()}.{inner[load.model]}[ids]",
                       f"let node_{label}_{index} = v({node})"]
    names = [line.split()[1] for line in prints if line.startswith("let ")]
    body = lines + [f".options {OPTIONS}", ".control", "op"] + prints
    body += [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(body)


def read(printed, cell, corner):
    """The states of one .op printout; a missing, doubled or unread figure fails."""
    where = f"{cell.name} at {corner.name}"
    if "source stepping failed" in printed or "gmin stepping failed" in printed:
        raise StandbyError(f"{where}: the .op did not converge")
    found = {}
    try:
        for prefix in ("supply_", "power_", "input_", "level_", "load_", "node_"):
            found.update(spice.figures(printed, prefix))
    except spice.SpiceError as error:
        raise StandbyError(f"{where}: {error}") from None

    def single(key):
        if key not in found:
            raise StandbyError(f"{where}: no {key} in the ngspice output")
        if len(found[key]) != 1:
            raise StandbyError(f"{where}: {key} printed {len(found[key])} times")
        value = found[key][0]
        if not math.isfinite(value):
            raise StandbyError(f"{where}: {key} is {value}")
        return value

    result = []
    for label, values in states(cell):
        levels = {output: single(f"level_{label}_{output.lower()}") for output in cell.outputs}
        for output, level in levels.items():
            expected = logic.evaluate(cell.function(output), values)
            if (level > corner.vdd / 2) != expected:
                raise StandbyError(f"{where}: {output} sits at {level:.4g} V in state {label}, "
                                   f"expected {'high' if expected else 'low'}")
        # PSP gives ids in its own source-drain orientation, so only the
        # magnitude is taken. A conducting load always carries VDD downward.
        static = 0.0
        for index, load in enumerate(cell.loads):
            if single(f"node_{label}_{index}") < corner.vdd / 2:
                static += abs(single(f"load_{label}_{index}"))
        inputs = {port: single(f"input_{label}_{port.lower()}") for port in cell.inputs}
        result.append(State(label, values, single(f"supply_{label}"), inputs,
                            single(f"power_{label}"), static, levels))
    return result


def operate(cell, corner, folder):
    text = spice.deck(f"{COMMAND}: {cell.name} .op of every legal state at {corner.name}", corner,
                      cell.netlists, op_deck(cell, corner))
    return read(spice.run(text, folder), cell, corner)


# ----------------------------------------------------------------------
# Worst and best state
# ----------------------------------------------------------------------

@dataclass
class Extremes:
    worst: State
    best: State

    @property
    def ratio(self):
        return self.worst.leakage / self.best.leakage


def extremes(found, where=""):
    """The states of most and least leakage; on equal currents the state listed first."""
    if not found:
        raise StandbyError(f"{where}: no states")
    worst = best = found[0]
    for state in found[1:]:
        if state.leakage > worst.leakage:
            worst = state
        if state.leakage < best.leakage:
            best = state
    if best.leakage <= 0:
        raise StandbyError(f"{where}: state {best.label} leaks {best.leakage:.4g} A, so no ratio can be given")
    return Extremes(worst, best)


def verify(found, picked, where=""):
    """The picked worst and best bound every state's leakage."""
    for state in found:
        if state.leakage > picked.worst.leakage:
            raise StandbyError(f"{where}: the worst state {picked.worst.label} draws less than state {state.label}")
        if state.leakage < picked.best.leakage:
            raise StandbyError(f"{where}: the best state {picked.best.label} draws more than state {state.label}")
    if picked.ratio < 1:
        raise StandbyError(f"{where}: worst to best ratio {picked.ratio:.4g} is below 1")


# ----------------------------------------------------------------------
# Transient tail
# ----------------------------------------------------------------------

@dataclass
class Tail:
    style: str
    cell: str
    corner: str
    state: str
    neighbour: str
    op: float
    tail: float

    @property
    def difference(self):
        return self.tail / self.op - 1


def neighbour_values(cell, state, neighbour):
    chosen = dict(states(cell))
    for label in (state, neighbour):
        if label not in chosen:
            raise StandbyError(f"{cell.name}: {label} is no legal state")
    if sum(a != b for a, b in zip(state, neighbour)) != 1:
        raise StandbyError(f"{cell.name}: {neighbour} is no neighbour of {state}")
    return chosen[state], chosen[neighbour]


def tail_deck(cell, corner, state, neighbour):
    """The cell held in neighbour, moved to state after TAIL_EDGE, and run to TAIL_STOP."""
    vdd = corner.vdd
    after, before = neighbour_values(cell, state, neighbour)
    lines, nodes = [f"VVDD vdd 0 {vdd}"], []
    for port in cell.ports:
        if port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port in cell.inputs:
            first, last = vdd * before[port], vdd * after[port]
            lines.append(f"V_{port} in_{port.lower()} 0 pwl(0 {first:g} {TAIL_EDGE:g} {first:g} "
                         f"{TAIL_EDGE + TAIL_RAMP:g} {last:g})")
            nodes.append(f"in_{port.lower()}")
        else:
            nodes.append(f"out_{port.lower()}")
    lines.append(f"X1 {' '.join(nodes)} {cell.name}")
    vectors = ["i(vvdd)"] + [f"v(out_{output.lower()})" for output in cell.outputs]
    lines += [f".options {TAIL_OPTIONS}", ".control",
              f"tran {TAIL_STEP:g} {TAIL_STOP:g} 0 {TAIL_MAX_STEP:g}",
              f"wrdata tail.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines), vectors


def settled_tail(cell, corner, state, neighbour, folder):
    """Mean VDD current over the last TAIL_WINDOW of a run that enters state from neighbour."""
    folder = Path(folder)
    body, vectors = tail_deck(cell, corner, state, neighbour)
    text = spice.deck(f"{COMMAND}: {cell.name} tail from {neighbour} to {state} at {corner.name}",
                      corner, cell.netlists, body)
    spice.run(text, folder)
    path = folder / "tail.txt"
    if not path.is_file():
        raise StandbyError(f"{path}: ngspice wrote no waveform")
    try:
        wave = measure.read_wrdata(path.read_text(), vectors)
        times = wave["time"]
        if TAIL_STOP - times[-1] > 1e-6 * TAIL_STOP:
            raise StandbyError(f"{path}: the run ended at {times[-1]:.6g} s, before {TAIL_STOP:g} s")
        start = times[-1] - TAIL_WINDOW
        current = -measure.integral(times, wave["i(vvdd)"], start, times[-1]) / TAIL_WINDOW
        after = dict(states(cell))[state]
        for output in cell.outputs:
            level = wave[f"v(out_{output.lower()})"][-1]
            if (level > corner.vdd / 2) != logic.evaluate(cell.function(output), after):
                raise StandbyError(f"{path}: {output} ends at {level:.4g} V in state {state}")
    except measure.MeasureError as error:
        raise StandbyError(f"{path}: {error}") from None
    return current


def judge_tail(tail):
    if tail.op <= 0:
        raise StandbyError(f"{tail.cell} state {tail.state} at {tail.corner}: the .op current {tail.op:.4g} A "
                           f"is not positive")
    if abs(tail.difference) > TAIL_LIMIT:
        raise StandbyError(f"{tail.cell} state {tail.state} at {tail.corner}: the .op current "
                           f"{tail.op:.4g} A disagrees with the transient tail {tail.tail:.4g} A "
                           f"by {tail.difference:+.1%}, beyond {TAIL_LIMIT:.0%}")


# ----------------------------------------------------------------------
# Hand calculation of one load
# ----------------------------------------------------------------------

@dataclass
class Hand:
    cell: str
    device: str
    corner: str
    width: float
    length: float
    vth: float
    beta: float
    hand: float
    simulated: float

    @property
    def difference(self):
        return self.hand / self.simulated - 1


def device_line(netlist, cell, device):
    _, devices = subcircuit(Path(netlist).read_text(), cell, netlist)
    for fields in devices:
        if fields[0] == device:
            return fields
    raise StandbyError(f"{netlist}: no device {device} in {cell}")


def square_law(cell, corner, folder):
    """Saturation current of the cell's first load from the square law.

    Vth and beta come from an .op of the same device alone at VSG = VDD and
    a small VSD, where I = beta (VSG - Vth - VSD/2) VSD.
    """
    load = cell.loads[0]
    fields = device_line(cell.netlists[0], cell.name, load.device)
    parameters = " ".join(field for field in fields if "=" in field)
    sizes = dict(field.split("=", 1) for field in fields if "=" in field)
    inner = inner_device(load.model)
    body = "\n".join([f"VS s 0 {corner.vdd}", f"VD d 0 {corner.vdd - HAND_DROP:g}",
                      f"X1 d 0 s s {load.model} {parameters}",
                      f".options {OPTIONS}", ".control", "set numdgt=12", "op",
                      f"let hand_ids = @n.x1.{inner}[ids]", f"let hand_vth = @n.x1.{inner}[vth]",
                      "print hand_ids hand_vth", ".endc", ".end"])
    text = spice.deck(f"{COMMAND}: {load.model} {load.device} of {cell.name} alone at {corner.name}",
                      corner, [], body)
    printed = spice.run(text, folder)
    try:
        found = spice.figures(printed, "hand_")
    except spice.SpiceError as error:
        raise StandbyError(f"{folder}: {error}") from None
    for key in ("hand_ids", "hand_vth"):
        if len(found.get(key, [])) != 1:
            raise StandbyError(f"{folder}: no single {key} in the ngspice output")
    current, vth = abs(found["hand_ids"][0]), abs(found["hand_vth"][0])
    overdrive = corner.vdd - vth
    if overdrive <= HAND_DROP:
        raise StandbyError(f"{folder}: Vth {vth:.4g} V leaves no overdrive at {corner.vdd:g} V")
    beta = current / ((overdrive - HAND_DROP / 2) * HAND_DROP)
    return load, vth, beta, beta / 2 * overdrive ** 2, sizes


def hand(cell, corner, simulated, folder, law=None):
    """The square law of the cell's first load against its simulated static current."""
    load, vth, beta, current, sizes = law or square_law(cell, corner, folder)
    return Hand(cell.name, load.device, corner.name, spice_length(sizes.get("w")), spice_length(sizes.get("l")),
                vth, beta, current, simulated)


def spice_length(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", text or "")
    if not match:
        raise StandbyError(f"cannot read the length {text!r}")
    return float(match.group(1)) * {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]


def judge_hand(found):
    if found.simulated <= 0:
        raise StandbyError(f"{found.cell} {found.device} at {found.corner}: no static current was simulated")
    if abs(found.difference) > HAND_LIMIT:
        raise StandbyError(f"{found.cell} {found.device} at {found.corner}: the square law gives "
                           f"{found.hand:.4g} A against {found.simulated:.4g} A simulated, "
                           f"{found.difference:+.1%}, beyond {HAND_LIMIT:.0%}")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass
class Results:
    inputs: str
    corners: list
    units: list
    found: dict
    tails: list
    hand: Hand

    def states(self, corner, cell):
        try:
            return self.found[corner][cell]
        except KeyError:
            raise StandbyError(f"no standby figures of {cell} at {corner}") from None

    def unit(self, cell):
        for each in self.units:
            if each["name"] == cell:
                return each
        raise StandbyError(f"no standby figures of {cell}")


def worker(job):
    key, function, arguments = job
    return key, function(*arguments)


def pool_map(jobs, processes):
    if processes == 1:
        return dict(map(worker, jobs))
    with multiprocessing.Pool(min(processes, len(jobs))) as pool:
        return dict(pool.imap_unordered(worker, jobs))


def simulate(inputs, processes=None, folder=OUT, extracted=EXTRACTED):
    """Every .op, the transient tails and the hand calculation, one ngspice process per job."""
    folder = Path(folder)
    processes = processes or len(os.sched_getaffinity(0)) or 1
    corners = spice.corners()
    cells = units(folder, extracted)
    by_name = {each.name: each for each in cells}
    typical = corners[0]

    # tails first, because they take longest
    jobs = []
    for style, (cell, state, neighbour) in TAILS.items():
        jobs.append((("tail", style), settled_tail,
                     (by_name[cell], typical, state, neighbour, folder / "tail" / f"{cell}_{neighbour}_{state}")))
    jobs.append((("hand",), square_law, (by_name[HAND_CELL], typical, folder / "hand")))
    for corner in corners:
        for each in cells:
            jobs.append((("op", corner.name, each.name), operate, (each, corner, folder / corner.name / each.name)))
    done = pool_map(jobs, processes)

    found = {corner.name: {each.name: done[("op", corner.name, each.name)] for each in cells} for corner in corners}
    tails = []
    for style, (cell, state, neighbour) in TAILS.items():
        op = {each.label: each for each in found[typical.name][cell]}[state].supply
        tails.append(Tail(style, cell, typical.name, state, neighbour, op, done[("tail", style)]))
    simulated = {each.label: each for each in found[typical.name][HAND_CELL]}[HAND_STATE].static
    checked = hand(by_name[HAND_CELL], typical, simulated, folder / "hand", done[("hand",)])
    listed = [{"name": each.name, "style": each.style, "inputs": list(each.inputs),
               "loads": [load.device for load in each.loads]} for each in cells]
    return Results(inputs, [vars(corner) for corner in corners], listed, found, tails, checked)


# ----------------------------------------------------------------------
# Results file
# ----------------------------------------------------------------------

def save(results, path=RESULTS):
    data = {"command": COMMAND, "inputs": results.inputs, "corners": results.corners, "units": results.units,
            "states": {corner: {cell: [vars(state) for state in found] for cell, found in cells.items()}
                       for corner, cells in results.found.items()},
            "tails": [vars(tail) for tail in results.tails], "hand": vars(results.hand)}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def load(path=RESULTS, inputs=None):
    """The results of the last run; with inputs, they must come from those inputs."""
    path = Path(path)
    if not path.is_file():
        raise StandbyError(f"{path}: file not found (run {COMMAND})")
    try:
        data = json.loads(path.read_text())
        if data.get("command") != COMMAND:
            raise StandbyError(f"{path}: not written by {COMMAND}")
        if inputs is not None and data["inputs"] != inputs:
            raise StandbyError(f"{path}: figures of inputs {data['inputs']}, not of the present inputs "
                               f"{inputs} (run {COMMAND})")
        found = {corner: {cell: [State(**state) for state in listed] for cell, listed in cells.items()}
                 for corner, cells in data["states"].items()}
        return Results(data["inputs"], data["corners"], data["units"], found,
                       [Tail(**tail) for tail in data["tails"]], Hand(**data["hand"]))
    except (json.JSONDecodeError, AttributeError, KeyError, TypeError) as error:
        raise StandbyError(f"{path}: cannot read the results ({error})") from None


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def summaries(results):
    """Per corner and cell the worst and best state."""
    return {corner: {cell: extremes(found, f"{cell} at {corner}") for cell, found in cells.items()}
            for corner, cells in results.found.items()}


def check(results):
    """Every failure: the picks, the transient tails and the hand calculation."""
    failures = []
    expected = [corner["name"] for corner in results.corners]
    if list(results.found) != expected:
        failures.append(f"figures of corners {', '.join(results.found)}, expected {', '.join(expected)}")
    for corner, cells in results.found.items():
        missing = [each["name"] for each in results.units if each["name"] not in cells]
        if missing:
            failures.append(f"no figures of {missing[0]} at {corner}")
        for cell, found in cells.items():
            try:
                verify(found, extremes(found, f"{cell} at {corner}"), f"{cell} at {corner}")
            except StandbyError as error:
                failures.append(str(error))
    styles = sorted({each["style"] for each in results.units} - {REFERENCE_NAME, KIT_STYLE})
    tailed = sorted(tail.style for tail in results.tails)
    if tailed != styles:
        failures.append(f"transient tails of {', '.join(tailed) or 'no style'}, "
                        f"expected one of each of {', '.join(styles)}")
    for tail in results.tails:
        try:
            judge_tail(tail)
        except StandbyError as error:
            failures.append(str(error))
    try:
        judge_hand(results.hand)
    except StandbyError as error:
        failures.append(str(error))
    return failures


# ----------------------------------------------------------------------
# Printout
# ----------------------------------------------------------------------

def columns(rows, right=()):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(str(entry).rjust(width) if column in right else str(entry).ljust(width)
                      for column, (entry, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def vdd_of(results, corner):
    for each in results.corners:
        if each["name"] == corner:
            return each["vdd"]
    raise StandbyError(f"no corner {corner} in the results")


def input_power(state, vdd):
    return sum(vdd * state.values[port] * current for port, current in state.inputs.items())


def listing(results):
    """Every state's current and power per source, with 10 significant digits."""
    picked = summaries(results)
    lines = [banner(results.inputs), ""]
    for corner in results.corners:
        name, vdd = corner["name"], corner["vdd"]
        lines += [f"standby at {name} ({vdd:g} V, {corner['temp']:g} C), current and power delivered by each source", ""]
        for each in results.units:
            found, pick = results.found[name][each["name"]], picked[name][each["name"]]
            rows = [["state", "source", "current (A)", "power (W)"]]
            for state in found:
                label = state.name(each["inputs"])
                rows.append([label, "VDD", significant(state.supply), significant(vdd * state.supply)])
                for port, current in state.inputs.items():
                    rows.append(["", port, significant(current), significant(vdd * state.values[port] * current)])
                if each["loads"]:
                    rows.append(["", "static", significant(state.static), significant(vdd * state.static)])
                    rows.append(["", "leakage", significant(state.leakage),
                                 significant(state.power - vdd * state.static)])
                rows.append(["", "all", "", significant(state.power)])
            lines += [f"{each['name']} ({each['style']})"] + columns(rows, right=(2, 3))
            lines += [f"worst {pick.worst.name(each['inputs'])} {significant(pick.worst.leakage)} A, "
                      f"best {pick.best.name(each['inputs'])} {significant(pick.best.leakage)} A, "
                      f"ratio {pick.ratio:.4g}", ""]
    lines += ["transient tail against .op, VDD current"]
    rows = [["style", "cell", "corner", "state", "from", ".op (A)", "tail (A)", "difference"]]
    for tail in results.tails:
        rows.append([tail.style, tail.cell, tail.corner, tail.state, tail.neighbour, significant(tail.op),
                     significant(tail.tail), f"{tail.difference:+.4%}"])
    lines += columns(rows, right=(5, 6, 7)) + [""]
    found = results.hand
    lines += [f"square law of {found.cell} {found.device} at {found.corner}: Vth {found.vth:.4f} V, "
              f"beta {found.beta * 1e6:.3f} uA/V2, {significant(found.hand)} A against "
              f"{significant(found.simulated)} A simulated, {found.difference:+.2%}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def banner(inputs):
    return f"Written by {COMMAND} (inputs {inputs}); do not edit."


def comments(inputs, marker, name, description, end=""):
    """The written-by note and the ruled banner of a report file, as comment lines."""
    # XML comments must not hold "--", so the rules of the plots are drawn with "="
    rule = f"{marker} " + ("=" if end else "-") * 70 + end
    return [f"{marker} {banner(inputs)}{end}", rule, f"{marker} {name}    {description}{end}", rule]


def adders(results):
    """Each style's full adder and the kit reference adder, as unit entries."""
    return [each for each in results.units if each["name"].startswith("axs_fa_")
            or each["style"] == REFERENCE_NAME]


def csv_text(results, corner):
    picked = summaries(results)[corner]
    vdd = vdd_of(results, corner)
    lines = comments(results.inputs, "#", f"standby_{corner}.csv", f"Standby current of every state at {corner}")
    lines += ["cell,style,state,vdd_current_A,static_current_A,leakage_current_A,input_power_W,power_W,pick"]
    for each in results.units:
        pick = picked[each["name"]]
        for state in results.found[corner][each["name"]]:
            marks = [mark for mark, chosen in (("worst", pick.worst), ("best", pick.best)) if chosen is state]
            lines.append(",".join([each["name"], each["style"], state.name(each["inputs"]), significant(state.supply),
                                   significant(state.static), significant(state.leakage),
                                   significant(input_power(state, vdd)), significant(state.power), " ".join(marks)]))
    return "\n".join(lines) + "\n"


def svg_text(results, corner):
    """Full adders ranked by the leakage of their worst state, on a log axis in pA."""
    picked = summaries(results)[corner]
    rows = sorted(adders(results), key=lambda each: picked[each["name"]].worst.leakage)
    if not rows:
        raise StandbyError(f"no full adder at {corner} to plot")
    values = [picked[each["name"]].worst.leakage * 1e12 for each in rows]
    values += [picked[each["name"]].best.leakage * 1e12 for each in rows]
    low, high = math.floor(math.log10(min(values))), math.ceil(math.log10(max(values)))
    if high == low:
        high += 1
    left, width, top, pitch, bar = 150, 420, 50, 44, 14
    height = top + pitch * len(rows) + 40

    def x(value):
        return left + width * (math.log10(value) - low) / (high - low)

    lines = comments(results.inputs, "<!--", f"standby_{corner}.svg",
                     f"Standby current of the full adders at {corner}", end=" -->")
    lines += [f'<svg xmlns="http://www.w3.org/2000/svg" width="{left + width + 110}" height="{height}" '
              f'font-family="DejaVu Sans" font-size="12">',
              f'<text x="{left}" y="20">Full adders at {corner}, standby current of the worst and best state</text>',
              f'<rect x="{left}" y="28" width="12" height="10" fill="#1f4e79"/>',
              f'<text x="{left + 16}" y="37">worst</text>',
              f'<rect x="{left + 70}" y="28" width="12" height="10" fill="#9dc3e6"/>',
              f'<text x="{left + 86}" y="37">best</text>']
    bottom = top + pitch * len(rows)
    for decade in range(low, high + 1):
        for step in (1, 2, 5) if decade < high else (1,):
            position = x(step * 10 ** decade)
            shade = "#999999" if step == 1 else "#dddddd"
            lines += [f'<line x1="{position:.1f}" y1="{top - 6}" x2="{position:.1f}" y2="{bottom}" stroke="{shade}"/>',
                      f'<text x="{position:.1f}" y="{bottom + 16}" text-anchor="middle">{step * 10 ** decade:g}</text>']
    lines.append(f'<text x="{left + width / 2:.1f}" y="{bottom + 34}" text-anchor="middle">current (pA)</text>')
    for index, each in enumerate(rows):
        pick = picked[each["name"]]
        y = top + pitch * index
        label = f"{index + 1}. {each['style']}"
        lines.append(f'<text x="{left - 8}" y="{y + bar + 4}" text-anchor="end">{label}</text>')
        for offset, state, colour in ((0, pick.worst, "#1f4e79"), (bar + 2, pick.best, "#9dc3e6")):
            value = state.leakage * 1e12
            end = x(value)
            lines += [f'<rect x="{left}" y="{y + offset}" width="{end - left:.1f}" height="{bar}" fill="{colour}"/>',
                      f'<text x="{end + 4:.1f}" y="{y + offset + bar - 3}">{value:.2f} '
                      f'({state.name(each["inputs"])})</text>']
    lines += ["</svg>", ""]
    return "\n".join(lines)


def rst_table(headers, rows):
    widths = [max(len(str(row[column])) for row in [headers] + rows) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(entry).ljust(width) for entry, width in zip(row, widths)).rstrip()

    return [rule, line(headers), rule] + [line(row) for row in rows] + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def rst_text(results):
    picked = summaries(results)
    names = [corner["name"] for corner in results.corners]
    lines = comments(results.inputs, "..", "standby.rst", "Standby current of every cell and input state")
    lines += [""] + heading("Standby current", "=")
    lines += ["The standby current of a cell is the current it draws from VDD while its inputs stand still. "
              "It was taken from an ``.op`` of the extracted netlist in every legal input state at each "
              "sign-off corner. The standby power counts what VDD and every input source deliver, the sum of "
              "V times I over all sources, because an off pass device of a DCVSPG cell is fed by an input.", "",
              "A pseudo-NMOS cell also draws static current through every load whose gate output is low. "
              "It is the sum of the drain currents of those loads, is listed in its own column and is left "
              "out of the leakage figures, which are the VDD current less the static current. The figures of "
              "every state are given with 10 significant digits in "
              + " and ".join(f"``standby_{name}.csv``" for name in names) + ".", ""]

    lines += heading("1. Full adders", "-")
    lines += ["The worst and the best state of each style's full adder are given in the table below, beside "
              "the kit reference adder built from sg13g2_nand2_1, sg13g2_nor2_1 and sg13g2_inv_1 and run in "
              "the same way. Currents are leakage in pA, static current in uA.", ""]
    rows = []
    for name in names:
        for each in adders(results):
            pick = picked[name][each["name"]]
            static = [state.static for state in results.found[name][each["name"]]]
            rows.append([name, each["style"], pick.worst.name(each["inputs"]), f"{pick.worst.leakage * 1e12:.2f}",
                         pick.best.name(each["inputs"]), f"{pick.best.leakage * 1e12:.2f}", f"{pick.ratio:.3f}",
                         f"{min(static) * 1e6:.3f} to {max(static) * 1e6:.3f}" if each["loads"] else ""])
    lines += rst_table(["corner", "style", "worst state", "pA", "best state", "pA", "ratio", "static (uA)"], rows)
    for name in names:
        lines += [f".. figure:: standby_{name}.svg", "",
                  f"   Full adders at {name}, ranked by the standby current of their worst state. The static "
                  f"current of the pseudo-NMOS adder is left out.", ""]

    lines += heading("2. Every cell", "-")
    lines += ["The worst and the best state of every cell of the library are given in the table below, "
              "in pA.", ""]
    rows = []
    for name in names:
        for each in results.units:
            if each["name"] not in library.BY_NAME:
                continue
            pick = picked[name][each["name"]]
            rows.append([name, each["name"], pick.worst.name(each["inputs"]), f"{pick.worst.leakage * 1e12:.2f}",
                         pick.best.name(each["inputs"]), f"{pick.best.leakage * 1e12:.2f}", f"{pick.ratio:.3f}"])
    lines += rst_table(["corner", "cell", "worst state", "pA", "best state", "pA", "ratio"], rows)

    lines += heading("3. Transient tail", "-")
    lines += [f"The ``.op`` current of one state per style must agree within {TAIL_LIMIT:.0%} with the settled "
              f"tail of a transient run that enters the state from the neighbouring state named below. A run "
              f"that started in the state would agree by construction, and a stacked inner node needs tens to "
              f"hundreds of microseconds to settle, so the run uses Gear integration, lasts "
              f"{TAIL_STOP * 1e3:g} ms and averages the VDD current over its last {TAIL_WINDOW * 1e6:g} us. The "
              f"currents are given in pA in the table below.", ""]
    rows = [[tail.style, tail.cell, tail.corner, tail.neighbour, tail.state, f"{tail.op * 1e12:.3f}",
             f"{tail.tail * 1e12:.3f}", f"{tail.difference * 100:+.4f}"] for tail in results.tails]
    lines += rst_table(["style", "cell", "corner", "from", "state", ".op", "tail", "difference (%)"], rows)

    found = results.hand
    lines += heading("4. Static current of a load", "-")
    lines += [f"The static current of load {found.device} of {found.cell} in state {HAND_STATE} was checked against "
              f"the square law I = beta/2 (VDD - Vth)\\ :sup:`2`, which must hold within {HAND_LIMIT:.0%}. Vth and "
              f"beta were taken from an ``.op`` of the same device alone at VSG = VDD and VSD = "
              f"{HAND_DROP * 1e3:g} mV, where I = beta (VSG - Vth - VSD/2) VSD. The figures are given in the "
              f"table below.", ""]
    lines += rst_table(["figure", "value"],
                       [["corner", found.corner], ["W / L (um)", f"{found.width * 1e6:g} / {found.length * 1e6:g}"],
                        ["Vth (V)", f"{found.vth:.4f}"], ["beta (uA/V2)", f"{found.beta * 1e6:.3f}"],
                        ["square law (uA)", f"{found.hand * 1e6:.4f}"],
                        ["simulated (uA)", f"{found.simulated * 1e6:.4f}"],
                        ["difference (%)", f"{found.difference * 100:+.2f}"]])
    lines += [f"Figures from ``{COMMAND}``, input digest {results.inputs}.", ""]
    return "\n".join(lines)


def report(results):
    """Every report file by path, as text."""
    files = {REPORT / "standby.rst": rst_text(results)}
    for corner in results.corners:
        files[REPORT / f"standby_{corner['name']}.csv"] = csv_text(results, corner["name"])
        files[REPORT / f"standby_{corner['name']}.svg"] = svg_text(results, corner["name"])
    return files


def write_report(results):
    files = report(results)
    for path, content in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(content)
    return list(files)


def stale(results):
    """Report files that are missing or differ from what the results give."""
    return [str(path) for path, content in report(results).items()
            if not path.is_file() or path.read_text() != content]
