# ----------------------------------------------------------------------
# parkcheck.py    Parking figures checked by whole-adder and move runs
# ----------------------------------------------------------------------

import argparse
import math
import multiprocessing
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from axstil import block, liberty, library, logic, parking, spice, standby
from axstil.characterise import edge, measure
from axstil.characterise import settings as cfg

COMMAND = "python -m axstil.parkcheck"
OUT = Path("build/parkcheck")
EXTRACTED = standby.EXTRACTED
WIDTH = block.PAPER_WIDTH

OP_LIMIT = 0.05
MOVE_LIMIT = 0.10

# A figure exactly on a limit passes. Its difference is found from two
# rounded figures, so the limit is widened by a share this small.
ROUNDING = 1e-9

# move transient
LOAD = parking.LOAD
HOLD_NS = 10.0
STEPS = 2000


PENDING = Path("signoff/pending")
PENDING_KEY = "axstil-spec:parking:"


class ParkError(Exception):
    pass


@dataclass(frozen=True)
class Miss:
    key: str
    message: str
    measured: bool              # a figure outside its limit, not a failed run


def styles():
    """Every style of the library and the kit reference, by name."""
    return {style.name: style for style in library.STYLES + [library.REFERENCE]}


def style_of(name):
    found = styles()
    if name not in found:
        raise ParkError(f"no style {name} (styles: {', '.join(found)})")
    return found[name]


def within(difference, limit):
    return abs(difference) <= limit * (1 + ROUNDING)


# ----------------------------------------------------------------------
# Operand vectors
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Vector:
    a: int
    b: int
    ci: int

    def check(self, width=WIDTH):
        for name in ("a", "b"):
            value = getattr(self, name)
            if not isinstance(value, int) or not 0 <= value < 1 << width:
                raise ParkError(f"operand {name} = {value!r} is no {width}-bit number")
        if self.ci not in (0, 1):
            raise ParkError(f"carry in {self.ci!r} is neither 0 nor 1")
        return self

    @property
    def text(self):
        digits = (WIDTH + 3) // 4
        return f"A=0x{self.a:0{digits}X} B=0x{self.b:0{digits}X} CI={self.ci}"


# ----------------------------------------------------------------------
# Whole adder
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Adder:
    style: str
    section: block.Section
    netlists: tuple
    ports: dict


def twin_of(info):
    """The library adder whose pins and functions the reference adder copies."""
    for cell in library.CELLS:
        if cell.inputs == info.inputs and cell.functions == info.functions:
            return cell.name
    raise ParkError(f"{info.name}: no library cell has its pins and functions")


def ports_of(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise ParkError(f"{path}: netlist not found (run make extract)")
    try:
        ports, _ = standby.subcircuit(path.read_text(), name, path)
    except standby.StandbyError as error:
        raise ParkError(str(error)) from None
    return ports


def adder(name, folder, extracted=EXTRACTED):
    """The 4-bit ripple-carry adder of a style, built as block.py builds the 16-bit one."""
    style = style_of(name)
    extracted = Path(extracted)
    netlists, ports = [], {}
    if style is library.REFERENCE:
        # block.py knows the reference adder's pins only through its twin
        twin = replace(style, adder=twin_of(library.REFERENCE_ADDER))
        section = block.adder_chain(twin, style.prefix, WIDTH, f"{style.name} {WIDTH}-bit adder")
        for instance in section.instances():
            if instance.cell == twin.adder:
                instance.cell = style.adder
        try:
            unit = standby.reference(Path(folder), extracted)
        except standby.StandbyError as error:
            raise ParkError(str(error)) from None
        netlists += unit.netlists
        ports[style.adder] = unit.ports
    else:
        section = block.adder_chain(style, style.prefix, WIDTH, f"{style.name} {WIDTH}-bit adder")
        netlist = extracted / f"{style.adder}.spice"
        ports[style.adder] = ports_of(netlist, style.adder)
        netlists.append(str(netlist))

    if any(instance.cell == library.INVERTER for instance in section.instances()):
        netlist = extracted / f"{library.INVERTER}.spice"
        ports[library.INVERTER] = ports_of(netlist, library.INVERTER)
        netlists.append(str(netlist))
    return Adder(style.name, section, tuple(netlists), ports)


def node(net):
    return re.sub(r"\[(\d+)\]", r"_\1", net).lower()


def operand(port, prefix):
    """Name of a port without its style suffix (a, b, ci, s, s_n, co, co_n)."""
    suffix = f"_{prefix}"
    if not port.name.endswith(suffix):
        raise ParkError(f"port {port.name} does not end in {suffix}")
    return port.name[:-len(suffix)]


def bits(found, direction, values):
    """(node, value) of every port bit of one direction, each port's value taken from values by name."""
    prefix = style_of(found.style).prefix
    result = []
    for port in found.section.ports:
        if port.direction != direction:
            continue
        name = operand(port, prefix)
        if name not in values:
            raise ParkError(f"{found.style}: port {port.name} is neither an operand nor a result")
        for index, net in enumerate(block.port_bits(port)):
            result.append((node(net), values[name] >> index & 1 if port.width else values[name] & 1))
    return result


def driven(found, vector):
    return bits(found, "input", {"a": vector.a, "b": vector.b, "ci": vector.ci})


def expected(found, vector):
    total = vector.a + vector.b + vector.ci
    return bits(found, "output", {"s": total, "s_n": ~total, "co": total >> WIDTH, "co_n": ~(total >> WIDTH)})


def whole_deck(found, corner, vector):
    """The adder held at the vector, with the .op options of the standby figures."""
    vector.check()
    vdd = corner.vdd
    lines, terms = [f"VVDD vdd 0 {vdd}"], [f"{vdd} * i(vvdd)"]
    for net, value in driven(found, vector):
        level = vdd if value else 0
        lines.append(f"V_{net} {net} 0 {level}")
        terms.append(f"{level} * i(v_{net})")
    for instance in found.section.instances():
        nodes = []
        for port in found.ports[instance.cell]:
            if port == "VDD":
                nodes.append("vdd")
            elif port == "VSS":
                nodes.append("0")
            elif port in instance.pins:
                nodes.append(node(instance.pins[port]))
            else:
                raise ParkError(f"{instance.name}: port {port} of {instance.cell} is not connected")
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")

    prints = ["let whole_supply = -i(vvdd)", f"let whole_power = -({' + '.join(terms)})"]
    prints += [f"let whole_level_{net} = v({net})" for net, _ in expected(found, vector)]
    names = [line.split()[1] for line in prints]
    body = lines + [f".options {standby.OPTIONS}", ".control", "op", "set numdgt=12"] + prints
    body += [f"print {name}" for name in names] + [".endc", ".end"]
    return "\n".join(body)


@dataclass
class Whole:
    style: str
    corner: str
    vector: Vector
    power: float
    supply: float
    total: float = math.nan

    @property
    def difference(self):
        return self.power / self.total - 1


def read_whole(printed, found, corner, vector):
    """Power, supply current and logic levels of one .op printout; a missing or unread figure fails."""
    where = f"{found.style} {WIDTH}-bit adder at {vector.text}, {corner.name}"
    if "source stepping failed" in printed or "gmin stepping failed" in printed:
        raise ParkError(f"{where}: the .op did not converge")
    try:
        figures = spice.figures(printed, "whole_")
    except spice.SpiceError as error:
        raise ParkError(f"{where}: {error}") from None

    def single(key):
        values = figures.get(key, [])
        if len(values) != 1:
            raise ParkError(f"{where}: {key} printed {len(values)} times, expected once")
        if not math.isfinite(values[0]):
            raise ParkError(f"{where}: {key} is {values[0]}")
        return values[0]

    for net, value in expected(found, vector):
        level = single(f"whole_level_{net}")
        if (level > corner.vdd / 2) != bool(value):
            raise ParkError(f"{where}: {net} sits at {level:.4g} V, expected {'high' if value else 'low'}")
    power = single("whole_power")
    if power <= 0:
        raise ParkError(f"{where}: standby power {power:.4g} W is not positive")
    return Whole(found.style, corner.name, vector, power, single("whole_supply"))


def operate(name, corner, vector, folder, extracted=EXTRACTED):
    """Standby power of the whole adder at one vector, V times I over VDD and every input source."""
    folder = Path(folder)
    found = adder(name, folder, extracted)
    text = spice.deck(f"{COMMAND}: {found.style} {WIDTH}-bit adder .op at {vector.text}, {corner.name}",
                      corner, found.netlists, whole_deck(found, corner, vector))
    try:
        printed = spice.run(text, folder)
    except spice.SpiceError as error:
        raise ParkError(str(error)) from None
    return read_whole(printed, found, corner, vector)


def judge_whole(found):
    """The .op power of the whole adder against the program's total."""
    where = f"{found.style} {WIDTH}-bit adder at {found.vector.text}, {found.corner}"
    if not found.total > 0:
        raise ParkError(f"{where}: program total {found.total:.4g} W is not positive")
    if not within(found.difference, OP_LIMIT):
        raise ParkError(f"{where}: the .op power {found.power:.6g} W disagrees with the program total "
                        f"{found.total:.6g} W by {found.difference:+.2%}, beyond {OP_LIMIT:.0%}")


def check_whole(name, corner, vector, total, folder, extracted=EXTRACTED):
    """The whole adder's .op at a vector against a program total; a miss fails."""
    found = replace(operate(name, corner, vector, folder, extracted), total=total)
    judge_whole(found)
    return found


# ----------------------------------------------------------------------
# Move energy by transient
# ----------------------------------------------------------------------

# The Liberty figure (parking.move there and back) counts the internal
# energy of every arc of each toggling input at the middle slew and 20 fF,
# rise and fall once each per round trip, and one charge per node and round
# trip: rise_capacitance times VDD^2 of every toggling pin and 20 fF times
# VDD^2 of every toggling output. The transient counts the same charges,
# because over a round trip VDD delivers C VDD^2 for every node that it
# charges once, and an input is paid for as its driver would pay (see
# move_energy). Only the internal energy can differ, and in general it
# will. The characteriser measured each arc in its slowest side state with
# one input moving, and per set of switching outputs only for a buffered
# pin, so a move in which fewer outputs switch than in the state measured,
# or in which several inputs move at once, has no table of its own.

def middle_slew(info):
    slews, _ = cfg.grid(info.height)
    return slews[len(slews) // 2]


def state_values(info, label):
    for each, values in logic.states(list(info.inputs)):
        if each == label:
            if info.legal and not logic.evaluate(info.legal, values):
                raise ParkError(f"{info.name}: state {label} breaks {info.legal}")
            return values
    raise ParkError(f"{info.name}: no input state {label}")


def moving(info, start, end):
    """Input pins that differ between two states, complement rails included."""
    before, after = state_values(info, start), state_values(info, end)
    pins = [pin for pin in info.inputs if before[pin] != after[pin]]
    if not pins:
        raise ParkError(f"{info.name}: states {start} and {end} are the same")
    return pins


@dataclass(frozen=True)
class Timing:
    """Starts of the two edges, end of the run and lead of an edge to its 50% point, in ns."""
    first: float
    second: float
    stop: float
    lead: float

    @property
    def moves(self):
        """The input 50% points in s, where the standby state is taken to change."""
        return (self.first + self.lead) * 1e-9, (self.second + self.lead) * 1e-9


def round_trip(slew, hold=HOLD_NS):
    shape = edge.shape()
    length = slew * shape.span
    first = cfg.START_NS
    second = first + length + hold
    return Timing(first, second, second + length + hold, shape.lead * slew)


def move_deck(unit, corner, start, end, slew, hold=HOLD_NS, load=LOAD):
    """The cell held in start, moved to end and back with the characteriser's edge, a load on every output."""
    info = library.get(unit.name)
    before, after = state_values(info, start), state_values(info, end)
    timing = round_trip(slew, hold)
    shape = edge.shape()
    vdd = corner.vdd
    lines, nodes = [f"VVDD vdd 0 {vdd}"], []
    for port in unit.ports:
        if port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port in unit.inputs:
            level = before[port]
            if level != after[port]:
                points = (shape.points(timing.first, slew, rising=not level)
                          + shape.points(timing.second, slew, rising=bool(level)))
                text = " ".join([f"0 {vdd if level else 0:g}"]
                                + [f"{moment:.9g}n {share * vdd:.9g}" for moment, share in points])
                lines.append(f"V_{port} in_{port.lower()} 0 pwl({text})")
            else:
                lines.append(f"V_{port} in_{port.lower()} 0 {vdd if level else 0:g}")
            nodes.append(f"in_{port.lower()}")
        else:
            lines.append(f"C_{port} out_{port.lower()} 0 {load:.6g}")
            nodes.append(f"out_{port.lower()}")
    lines.append(f"X1 {' '.join(nodes)} {unit.name}")

    vectors = ["i(vvdd)"] + [f"i(v_{pin.lower()})" for pin in unit.inputs]
    vectors += [f"v(out_{output.lower()})" for output in unit.outputs]
    step = timing.stop / STEPS
    lines += [f".options {cfg.OPTIONS}", ".control",
              f"tran {step:.6g}n {timing.stop:.6g}n 0 {step:.6g}n",
              f"wrdata move.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines), vectors, timing


@dataclass
class Move:
    style: str
    cell: str
    corner: str
    start: str
    end: str
    slew: float
    supply: float
    inputs: float
    standby: float
    liberty: float = math.nan

    @property
    def energy(self):
        """Energy of the round trip: what VDD and the input drivers deliver, less standby."""
        return self.supply + self.inputs - self.standby

    @property
    def difference(self):
        return self.energy / self.liberty - 1


def high_spans(level, moves, timing, stop):
    """Spans in s in which an input's driver pulls it up, from the start of a rising edge to that of a falling one."""
    first, second = timing.first * 1e-9, timing.second * 1e-9
    if not moves:
        return [(0.0, stop)] if level else []
    return [(0.0, first), (second, stop)] if level else [(first, second)]


def read_move(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise ParkError(f"{path}: ngspice wrote no waveform")
    try:
        return measure.read_wrdata(path.read_text(), vectors)
    except measure.MeasureError as error:
        raise ParkError(f"{path}: {error}") from None


def move_energy(wave, unit, corner, start, end, timing, states):
    """Energy that VDD and the input drivers deliver over the round trip, and the standby energy within it.

    An ideal source takes back on a falling edge what it gave on the rising
    one, so a pin that is only a capacitance would cost nothing. An input
    is therefore paid for as a driver would pay: VDD times the charge that
    the source delivers while it is pulled up. Held high, that is the
    input's share of the .op power, so the standby figures subtract it.
    """
    info = library.get(unit.name)
    before, after = state_values(info, start), state_values(info, end)
    vdd = corner.vdd
    times = wave["time"]
    stop = timing.stop * 1e-9
    if stop - times[-1] > 1e-6 * stop:
        raise ParkError(f"{unit.name}: the move transient ended at {times[-1]:.6g} s, before {stop:.6g} s")
    stop = times[-1]

    for moment, label in ((timing.second * 1e-9, end), (stop, start)):
        for output in unit.outputs:
            values = wave[f"v(out_{output.lower()})"]
            level = states[label].levels[output]
            if not measure.settled(times, values, vdd, None, moment, cfg.SETTLED, level):
                raise ParkError(f"{unit.name}: {output} sits at {measure.value_at(times, values, moment):.4g} V "
                                f"at {moment * 1e9:.4g} ns, not within {cfg.SETTLED:.0%} of VDD of its level "
                                f"{level:.4g} V in state {label}")

    supply = vdd * measure.integral(times, [-value for value in wave["i(vvdd)"]], 0.0, stop)
    inputs = 0.0
    for pin in unit.inputs:
        current = [-value for value in wave[f"i(v_{pin.lower()})"]]
        for begin, finish in high_spans(before[pin], before[pin] != after[pin], timing, stop):
            if finish > begin:
                inputs += vdd * measure.integral(times, current, begin, finish)
    into, back = timing.moves
    held = states[start].power * (into + stop - back) + states[end].power * (back - into)
    return supply, inputs, held


def simulate_move(name, corner, start, end, folder, extracted=EXTRACTED, hold=HOLD_NS):
    """Round trip of a style's full adder from start to end and back at the middle slew."""
    style = style_of(name)
    if style is library.REFERENCE:
        raise ParkError(f"{name}: the reference adder has no Liberty of its own, so no move energy is checked")
    info = library.get(style.adder)
    folder = Path(folder)
    ports_of(Path(extracted) / f"{info.name}.spice", info.name)
    moving(info, start, end)
    try:
        unit = standby.unit(info, extracted)
        states = {state.label: state for state in standby.operate(unit, corner, folder / "op")}
    except (standby.StandbyError, spice.SpiceError) as error:
        raise ParkError(str(error)) from None

    slew = middle_slew(info)
    body, vectors, timing = move_deck(unit, corner, start, end, slew, hold)
    text = spice.deck(f"{COMMAND}: {info.name} from {start} to {end} and back at {corner.name}",
                      corner, unit.netlists, body)
    run = folder / "move"
    try:
        spice.run(text, run)
    except spice.SpiceError as error:
        raise ParkError(str(error)) from None
    wave = read_move(run / "move.txt", vectors)
    try:
        supply, inputs, held = move_energy(wave, unit, corner, start, end, timing, states)
    except measure.MeasureError as error:
        raise ParkError(f"{run}: {error}") from None
    return Move(style.name, info.name, corner.name, start, end, slew, supply, inputs, held)


def judge_move(found):
    """The transient's round-trip energy against the Liberty-based move energy."""
    where = f"{found.cell} from {found.start} to {found.end} and back at {found.corner}"
    if not found.liberty > 0:
        raise ParkError(f"{where}: Liberty move energy {found.liberty:.4g} J is not positive")
    if not within(found.difference, MOVE_LIMIT):
        raise ParkError(f"{where}: the transient gives {found.energy * 1e15:.3f} fJ against "
                        f"{found.liberty * 1e15:.3f} fJ from the Liberty, {found.difference:+.2%}, "
                        f"beyond {MOVE_LIMIT:.0%}")


def check_move(name, corner, start, end, energy, folder, extracted=EXTRACTED):
    """The round trip's transient energy against a Liberty-based move energy; a miss fails."""
    found = replace(simulate_move(name, corner, start, end, folder, extracted), liberty=energy)
    judge_move(found)
    return found


# ----------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------

def attempt(job):
    key, function, arguments = job
    try:
        return key, function(*arguments), None
    except (ParkError, parking.ParkingError, standby.StandbyError, spice.SpiceError, measure.MeasureError) as error:
        return key, None, str(error)


def pool_map(jobs, processes):
    if processes == 1 or len(jobs) < 2:
        return {key: (found, error) for key, found, error in map(attempt, jobs)}
    with multiprocessing.Pool(min(processes, len(jobs))) as pool:
        return {key: (found, error) for key, found, error in pool.imap_unordered(attempt, jobs)}


def whole_jobs(results, corners, names, folder, extracted=EXTRACTED):
    """Every style's parking and worst vector of the parking program at every corner, with its total."""
    jobs = []
    for corner in corners:
        for name in names:
            style = style_of(name)
            built = parking.adder(results, corner.name, style, WIDTH)
            for kind, picked in (("parking", built.least), ("worst", built.worst)):
                vector = Vector(picked.a, picked.b, picked.ci)
                run = Path(folder) / "op" / corner.name / style.prefix / kind
                jobs.append(((corner.name, name, kind, picked.power), operate, (name, corner, vector, run, extracted)))
    return jobs


def move_jobs(results, corners, names, folder, extracted=EXTRACTED, liberties=liberty.FOLDER):
    """Per style and corner the round trip from the full adder's worst state to its parking state."""
    jobs = []
    for corner in corners:
        found = parking.libraries(corner.name, corner.vdd, liberties)
        for name in names:
            style = style_of(name)
            if style is library.REFERENCE:
                continue
            cell = style.adder
            picked = parking.pick(parking.table(results, corner.name, cell), cell, corner.name, corner.vdd)
            start, end = picked.worst, picked.park
            energy = (parking.move(found, cell, start, end, corner.vdd, LOAD).total
                      + parking.move(found, cell, end, start, corner.vdd, LOAD).total)
            run = Path(folder) / "move" / corner.name / style.prefix
            jobs.append(((corner.name, name, energy), simulate_move,
                         (name, corner, start, end, run, extracted)))
    return jobs


def whole_table(done, jobs):
    rows = [["style", "corner", "vector", "", ".op (nW)", "program (nW)", "difference"]]
    misses = []
    for key, _, arguments in jobs:
        corner, name, kind, total = key
        vector = arguments[2]
        found, error = done[key]
        if error is None:
            found = replace(found, total=total)
            try:
                judge_whole(found)
            except ParkError as miss:
                error = str(miss)
        if found is None:
            rows.append([name, corner, vector.text, kind, "failed", f"{total * 1e9:.6f}", ""])
        else:
            rows.append([name, corner, vector.text, kind, f"{found.power * 1e9:.6f}", f"{total * 1e9:.6f}",
                         f"{found.difference:+.4%}"])
        if error:
            misses.append(Miss(f"{PENDING_KEY}{name}/op/{corner}", error, found is not None))
    return standby.columns(rows, right=(4, 5, 6)), misses


def move_table(done, jobs):
    rows = [["style", "corner", "from", "to", "transient (fJ)", "Liberty (fJ)", "difference"]]
    misses = []
    for key, _, arguments in jobs:
        corner, name, energy = key
        start, end = arguments[2], arguments[3]
        found, error = done[key]
        if error is None:
            found = replace(found, liberty=energy)
            try:
                judge_move(found)
            except ParkError as miss:
                error = str(miss)
        if found is None:
            rows.append([name, corner, start, end, "failed", f"{energy * 1e15:.3f}", ""])
        else:
            rows.append([name, corner, start, end, f"{found.energy * 1e15:.3f}", f"{energy * 1e15:.3f}",
                         f"{found.difference:+.2%}"])
        if error:
            misses.append(Miss(f"{PENDING_KEY}{name}/move/{corner}", error, found is not None))
    return standby.columns(rows, right=(4, 5, 6)), misses


def listed_rows(path=PENDING):
    """Keys of signoff/pending under which a measured miss of these checks stands open."""
    if not Path(path).is_file():
        raise ParkError(f"{path}: not found")
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#") and line.split()[0].startswith(PENDING_KEY)}


def judge(misses, listed, checked):
    """Failures: misses not listed, runs that failed, and listed rows of checked keys that no longer miss."""
    failures = [miss.message for miss in misses if not miss.measured or miss.key not in listed]
    missed = {miss.key for miss in misses}
    failures += [f"{key} is listed in signoff/pending but passes; remove the row"
                 for key in sorted(listed & checked - missed)]
    return failures


def add_arguments(parser):
    parser.add_argument("--standby", type=Path, default=standby.RESULTS, help="figures of axstil standby")
    parser.add_argument("--lib", type=Path, default=liberty.FOLDER, help="folder of the Liberty files")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--work", type=Path, default=OUT, help="run folders")
    parser.add_argument("--only", choices=("op", "move"), help="run one of the two checks")
    parser.add_argument("--style", action="append", choices=list(styles()), help="style (default: every style)")
    parser.add_argument("--corner", action="append", help="corner of the .op runs (default: every corner)")
    parser.add_argument("--move-corner", action="append",
                        help="corner of the move transients (default: the typical corner)")
    parser.add_argument("--processes", type=int, default=None, help="pool width (default: nproc)")
    parser.add_argument("--pending", type=Path, default=PENDING, help="list of open items")


def command(arguments):
    """Both checks with the vectors, totals and move energies of the parking program; a miss fails."""
    processes = arguments.processes or len(os.sched_getaffinity(0)) or 1
    corners = {corner.name: corner for corner in spice.corners()}
    chosen = {}
    for kind, given in (("op", arguments.corner or list(corners)),
                        ("move", arguments.move_corner or [next(iter(corners))])):
        unknown = [name for name in given if name not in corners]
        if unknown:
            raise ParkError(f"no corner {unknown[0]} (corners: {', '.join(corners)})")
        chosen[kind] = [corners[name] for name in given]
    names = arguments.style or list(styles())
    try:
        results = parking.load_standby(arguments.standby)
    except parking.ParkingError as error:
        raise ParkError(str(error)) from None
    misses, checked = [], set()

    checks = [("op", lambda: whole_jobs(results, chosen["op"], names, arguments.work, arguments.extracted),
               whole_table, f"{WIDTH}-bit adders, .op power (V times I over VDD and every input source) against "
               f"the parking program's total, within {OP_LIMIT:.0%}", ".op runs"),
              ("move", lambda: move_jobs(results, chosen["move"], names, arguments.work, arguments.extracted,
                                         arguments.lib),
               move_table, f"full adders from the worst to the parking state and back at the middle slew and "
               f"{LOAD * 1e15:g} fF, transient against parking.move, within {MOVE_LIMIT:.0%}", "move transients")]
    for kind, jobs_of, table, title, what in checks:
        if arguments.only not in (None, kind):
            continue
        try:
            jobs = jobs_of()
        except parking.ParkingError as error:
            raise ParkError(str(error)) from None
        began = time.monotonic()
        done = pool_map(jobs, processes)
        seconds = time.monotonic() - began
        lines, found = table(done, jobs)
        misses += found
        checked |= {f"{PENDING_KEY}{key[1]}/{kind}/{key[0]}" for key, _, _ in jobs}
        print(title)
        print("\n".join(lines))
        print(f"{len(jobs)} {what} in {seconds:.1f} s on {processes} processes\n")

    listed = listed_rows(arguments.pending)
    failures = judge(misses, listed, checked)
    for miss in misses:
        if miss.measured and miss.key in listed:
            print(f"open (listed): {miss.message}")
    if failures:
        raise ParkError(f"{len(failures)} failures:\n" + "\n".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="whole-adder .op and move-energy checks "
                                     "of the parking figures")
    add_arguments(parser)
    try:
        command(parser.parse_args(argv))
    except ParkError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
