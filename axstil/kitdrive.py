# ----------------------------------------------------------------------
# kitdrive.py    Kit-driven paths, OpenSTA against ngspice
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from axstil import library, logic, spice, tech
from axstil import liberty as liberty_reader
from axstil.characterise import measure

CONTROL   = "sg13g2_nand2_1"
INVERTER  = library.INVERTER
EXTRACTED = Path("build/extracted")
LIBERTY   = Path("lib")
OUT       = Path("build/kitdrive")

RAMP_PS   = 100.0                   # 0 to 100%
SLEW_PS   = 60.0                    # 20 to 80% of the ramp
LOADS_FF  = (20.0, 100.0)
LIMIT_PCT = 5.0
LIMIT_PS  = 2.0

# Each pin edge gets a window of WINDOW_PER_DELAY times the slowest delay
# that the cell's Liberty gives at the largest load. A Liberty that is short
# by more than that leaves an output unsettled, and the bench fails.
START_NS         = 0.2
WINDOW_PER_DELAY = 3.0
WINDOW_MIN_NS    = 2.0
STEPS_PER_WINDOW = 50
SETTLED          = 0.01             # of VDD from the rail at the end of a window
VECTORS_PER_FILE = 24

# The charge tolerance lets truncation error set the step on every edge, as
# in characterisation, so the step limit binds only on settled tails. Every
# delay lies within 0.6% of a run at reltol=3e-4 (20 ps of 4.1 ns on the
# AND2 at 100 fF), which took 1.4 times as long on the full adder.
OPTIONS = "method=gear reltol=1e-3 abstol=1e-15 vntol=1e-7 chgtol=1e-16"

EDGES = ("rise", "fall")
MARK  = "kitdrive"


class KitDriveError(Exception):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    index: int
    pin: str
    sides: tuple                    # (pin, level) of every held input, complements included
    load: float                     # fF
    outputs: tuple                  # (output, edge on a rising pin) of every output that switches

    def net(self, name):
        return f"c{self.index}_{name.lower()}"


@dataclass(frozen=True)
class Delay:
    case: Case
    output: str
    event: str                      # edge of the pin
    edge: str                       # edge of the output
    ps: float


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    edge: str
    load: float
    spice_ps: float
    sta_ps: float

    @property
    def error_pct(self):
        return 100.0 * (self.sta_ps / self.spice_ps - 1)

    @property
    def passed(self):
        return abs(self.error_pct) <= LIMIT_PCT or abs(self.sta_ps - self.spice_ps) <= LIMIT_PS


def info(cell):
    if cell in library.KIT:
        return library.KIT[cell]
    return library.get(cell)


def cases(cell, loads=LOADS_FF):
    """One copy of the cell per pin, side state and load, wherever some output switches."""
    found = []
    details = info(cell)
    pairs = library.complements(details.inputs)
    free = logic.independent(details.inputs)
    for pin in free:
        others = [name for name in free if name != pin]
        for bits in range(2 ** len(others)):
            held = {name: (bits >> (len(others) - 1 - place)) & 1 for place, name in enumerate(others)}
            switching = []
            for output, function in details.functions.items():
                low = logic.evaluate(function, with_complements({**held, pin: 0}, pairs))
                high = logic.evaluate(function, with_complements({**held, pin: 1}, pairs))
                if low != high:
                    switching.append((output, "rise" if high else "fall"))
            if not switching:
                continue
            sides = tuple(sorted(with_complements(held, pairs).items()))
            for load in loads:
                found.append(Case(len(found), pin, sides, load, tuple(switching)))
    if not found:
        raise KitDriveError(f"{cell}: no input switches an output")
    return found


def with_complements(values, pairs):
    full = dict(values)
    for pin, complement in pairs.items():
        if pin in values:
            full[complement] = 1 - values[pin]
    return full


def side_label(case):
    return " ".join(f"{pin}={level}" for pin, level in case.sides if not pin.endswith("_N")) or "-"


# ----------------------------------------------------------------------
# Netlist of the copies
# ----------------------------------------------------------------------

def subckt(path, cell):
    """Ports and inner nets of one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise KitDriveError(f"{path}: netlist not found (run signoff extract)")
    found, nets = None, set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if found is None and words[1:2] == [cell]:
                found = words[2:]
                continue
        if found is None:
            continue
        if words[0].lower() == ".ends":
            return found, sorted(nets - set(found))
        if words[0][0] in "Xx":
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        elif words[0][0] in "CcRr":
            nets.update(words[1:3])
    raise KitDriveError(f"{path}: no .subckt {cell}")


def instances(cell, found):
    """Every instance of every copy as (name, cell, {pin: net})."""
    details = info(cell)
    pairs = library.complements(details.inputs)
    inverter = info(INVERTER)
    inverter_in, inverter_out = inverter.inputs[0], inverter.outputs[0]
    placed = []
    for case in found:
        rails = [(case.pin, "")] + ([(pairs[case.pin], "_n")] if case.pin in pairs else [])
        connections = {}
        for pin, suffix in rails:
            placed.append((case.net(f"inv1{suffix}"), INVERTER,
                           {inverter_in: case.net(f"ramp{suffix}"), inverter_out: case.net(f"mid{suffix}")}))
            placed.append((case.net(f"inv2{suffix}"), INVERTER,
                           {inverter_in: case.net(f"mid{suffix}"), inverter_out: case.net(pin)}))
            connections[pin] = case.net(pin)
        for pin, _ in case.sides:
            connections[pin] = case.net(pin)
        for output in details.outputs:
            connections[output] = case.net(output)
            placed.append((case.net(f"end_{output}"), INVERTER,
                           {inverter_in: case.net(output), inverter_out: case.net(f"{output}_end")}))
        placed.append((case.net("dut"), cell, connections))
    return placed


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    start: float                    # ns of the rising pin
    window: float                   # ns from each edge to the next
    step: float                     # ps, largest time step

    @property
    def edges(self):
        return {"rise": self.start, "fall": self.start + self.window}

    @property
    def stop(self):
        return self.start + 2 * self.window


def timing(cell, liberty, loads=LOADS_FF):
    """Windows and step of the run, from the slowest delay of the cell's Liberty at the largest load."""
    try:
        cells = liberty_reader.read(liberty).cells
    except (OSError, liberty_reader.LibertyError) as error:
        raise KitDriveError(f"{liberty}: {error}") from None
    if cell not in cells:
        raise KitDriveError(f"{liberty}: no cell {cell}")
    slowest = 0.0
    for pin in cells[cell].pins.values():
        for arc in pin.timings:
            for name in ("cell_rise", "cell_fall"):
                if name not in arc.tables:
                    continue
                table = arc.tables[name]
                above = [place for place, load in enumerate(table.index_2) if load >= max(loads) * 1e-3]
                column = above[0] if above else len(table.index_2) - 1
                slowest = max(slowest, max(row[column] for row in table.values))
    if slowest <= 0:
        raise KitDriveError(f"{liberty}: no delay tables for {cell}")
    window = max(WINDOW_MIN_NS, WINDOW_PER_DELAY * slowest)
    return Timing(START_NS, window, window / STEPS_PER_WINDOW * 1e3)


def ramp(timing, vdd, rising):
    low, high = (0, vdd) if rising else (vdd, 0)
    edge = RAMP_PS * 1e-3
    fall = timing.start + timing.window
    return (f"pwl(0 {low:g} {timing.start:g}n {low:g} {timing.start + edge:g}n {high:g} "
            f"{fall:g}n {high:g} {fall + edge:g}n {low:g})")


def levels(cell, case, inner):
    """Logic level of every net of a copy before its first edge, for .nodeset."""
    details = info(cell)
    pairs = library.complements(details.inputs)
    values = with_complements({**dict(case.sides), case.pin: 0}, pairs)
    found = {case.net("mid"): 1, case.net(case.pin): 0}
    if case.pin in pairs:
        found.update({case.net("mid_n"): 0, case.net(pairs[case.pin]): 1})
    for output, function in details.functions.items():
        level = int(logic.evaluate(function, values))
        found.update({case.net(output): level, case.net(f"{output}_end"): 1 - level})
    for net, function in details.inner.items():
        if net.lower() in inner:
            found[f"x{case.net('dut')}.{net.lower()}"] = int(logic.evaluate(function, values))
    return found


def deck_body(cell, found, circuits, timing, vdd):
    """Sources, copies and transient of one deck; circuits gives each subcircuit's ports and inner nets."""
    details = info(cell)
    pairs = library.complements(details.inputs)
    lines = [f"VDD vdd 0 {vdd:g}", ""]
    for case in found:
        lines.append(f"* copy {case.index}: {case.pin} with {side_label(case)}, {case.load:g} fF")
        lines.append(f"Vc{case.index}_ramp {case.net('ramp')} 0 {ramp(timing, vdd, True)}")
        if case.pin in pairs:
            lines.append(f"Vc{case.index}_ramp_n {case.net('ramp_n')} 0 {ramp(timing, vdd, False)}")
        for pin, level in case.sides:
            lines.append(f"Vc{case.index}_{pin.lower()} {case.net(pin)} 0 {vdd if level else 0:g}")
        for output in details.outputs:
            lines.append(f"Cc{case.index}_{output.lower()} {case.net(output)} 0 {case.load:g}f")
    lines.append("")
    for name, subckt, connections in instances(cell, found):
        nets = []
        for port in circuits[subckt][0]:
            if port == "VDD":
                nets.append("vdd")
            elif port == "VSS":
                nets.append("0")
            elif port in connections:
                nets.append(connections[port])
            else:
                raise KitDriveError(f"{subckt}: port {port} is left open in {name}")
        lines.append(f"X{name} {' '.join(nets)} {subckt}")

    # Every net starts its operating point at its logic level, because gmin
    # stepping takes thousands of iterations on the cross-coupled copies.
    inner = {net.lower() for net in circuits[cell][1]}
    lines.append("")
    for case in found:
        lines += [f".nodeset v({net})={vdd * level:g}" for net, level in levels(cell, case, inner).items()]

    vectors = probes(found)
    lines += ["", f".options {OPTIONS}",
              f".tran {timing.step:g}p {timing.stop:g}n 0 {timing.step:g}p", ".control", "run"]
    for number, start in enumerate(range(0, len(vectors), VECTORS_PER_FILE)):
        chunk = vectors[start:start + VECTORS_PER_FILE]
        lines.append(f"wrdata wave{number}.txt {' '.join(f'v({net})' for net in chunk)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probes(found):
    """Nets written to the waveform files: each copy's first inverter output and switching outputs."""
    nets = []
    for case in found:
        nets.append(case.net("mid"))
        nets += [case.net(output) for output, _ in case.outputs]
    return nets


def read_waves(folder, nets):
    waves = {}
    for number, start in enumerate(range(0, len(nets), VECTORS_PER_FILE)):
        chunk = nets[start:start + VECTORS_PER_FILE]
        path = Path(folder) / f"wave{number}.txt"
        if not path.is_file():
            raise KitDriveError(f"{path}: not written by ngspice")
        try:
            columns = measure.read_wrdata(path.read_text(), [f"v({net})" for net in chunk])
        except measure.MeasureError as error:
            raise KitDriveError(f"{path}: {error}") from None
        if "time" in waves and columns["time"] != waves["time"]:
            raise KitDriveError(f"{path}: time points differ from wave0.txt")
        waves["time"] = columns["time"]
        waves.update({net: columns[f"v({net})"] for net in chunk})
    return waves


def spice_delays(found, waves, timing, vdd):
    """Delay of every switching output on both pin edges, from the first inverter output, in ps."""
    times = waves["time"]
    delays = []
    for case in found:
        for event in EDGES:
            start = timing.edges[event] * 1e-9
            end = start + timing.window * 1e-9
            reference = crossing(waves, case.net("mid"), vdd, other(event), start, end, case)
            for output, rising in case.outputs:
                edge = rising if event == "rise" else other(rising)
                moment = crossing(waves, case.net(output), vdd, edge, reference, end, case)
                final = measure.value_at(times, waves[case.net(output)], min(end, times[-1]))
                target = vdd if edge == "rise" else 0.0
                if abs(final - target) > SETTLED * vdd:
                    raise KitDriveError(f"copy {case.index} ({case.pin}, {side_label(case)}, {case.load:g} fF): "
                                        f"{output} at {final:.3f} V after a {event} window of {timing.window:g} ns, "
                                        f"not settled")
                delays.append(Delay(case, output, event, edge, (moment - reference) * 1e12))
    return delays


def crossing(waves, net, vdd, edge, start, end, case):
    if net not in waves:
        raise KitDriveError(f"no waveform of {net}")
    try:
        return measure.crossing(waves["time"], waves[net], 0.5 * vdd, edge, start, end)
    except measure.MeasureError as error:
        raise KitDriveError(f"copy {case.index} ({case.pin}, {side_label(case)}, {case.load:g} fF), "
                            f"{net}: {error}") from None


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

def verilog(cell, found):
    details = info(cell)
    pairs = library.complements(details.inputs)
    inputs, outputs = [], []
    for case in found:
        inputs.append(case.net("ramp"))
        if case.pin in pairs:
            inputs.append(case.net("ramp_n"))
        inputs += [case.net(pin) for pin, _ in case.sides]
        outputs += [case.net(f"{output}_end") for output in details.outputs]
    placed = instances(cell, found)
    driven = {net for _, _, connections in placed for net in connections.values()}
    wires = sorted(driven - set(inputs) - set(outputs))
    lines = [f"module kitdrive ({', '.join(inputs + outputs)});",
             f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};",
             f"  wire {', '.join(wires)};"]
    for name, subckt, connections in placed:
        pins = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        lines.append(f"  {subckt} {name} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


def script(cell, found, kit, liberty):
    details = info(cell)
    pairs = library.complements(details.inputs)
    ramps = [case.net("ramp") for case in found] + [case.net("ramp_n") for case in found if case.pin in pairs]
    high = [case.net(pin) for case in found for pin, level in case.sides if level]
    low = [case.net(pin) for case in found for pin, level in case.sides if not level]
    lines = [f"read_liberty {kit}",
             f"read_liberty {liberty}",
             "read_verilog kitdrive.v",
             "link_design kitdrive",
             "create_clock -name virtual -period 100",
             f"set_input_delay 0 -clock virtual [get_ports {{{' '.join(ramps)}}}]",
             "set_output_delay 0 -clock virtual [all_outputs]",
             f"set_input_transition {SLEW_PS * 1e-3:g} [get_ports {{{' '.join(ramps)}}}]"]
    if high:
        lines.append(f"set_case_analysis 1 [get_ports {{{' '.join(high)}}}]")
    if low:
        lines.append(f"set_case_analysis 0 [get_ports {{{' '.join(low)}}}]")
    for load in sorted({case.load for case in found}):
        nets = [case.net(output) for case in found if case.load == load for output in details.outputs]
        lines.append(f"set_load {load * 1e-3:g} [get_nets {{{' '.join(nets)}}}]")
    for case in found:
        for output, rising in case.outputs:
            for event in EDGES:
                edge = rising if event == "rise" else other(rising)
                for rail in rails(case, pairs):
                    start = event if rail == "true" else other(event)
                    lines.append(f'puts "{MARK} {case.index} {output} {event} {rail}"')
                    lines.append(f"report_checks -{start}_from [get_ports {ramp_port(case, rail)}] "
                                 f"-{edge}_through [get_pins {case.net('dut')}/{output}] -format full -digits 5")
    lines.append(f'puts "{MARK} end"')
    return "\n".join(lines + [""])


def rails(case, pairs):
    return ("true", "complement") if case.pin in pairs else ("true",)


def ramp_port(case, rail):
    return case.net("ramp" if rail == "true" else "ramp_n")


PATH_LINE = re.compile(rf"^\s*({spice.NUMBER})\s+({spice.NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")
ARRIVAL = re.compile(rf"^\s*({spice.NUMBER})\s+data arrival time\s*$")


def sections(text):
    """The report of each request, by (copy, output, pin edge, rail)."""
    found, key, lines = {}, None, []
    ended = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [MARK]:
            if key is not None:
                found[key] = lines
            if words[1:] == ["end"]:
                ended, key = True, None
                continue
            if len(words) != 5 or not words[1].isdigit() or words[3] not in EDGES:
                raise KitDriveError(f"OpenSTA report: cannot read the marker '{line.strip()}'")
            key, lines = (int(words[1]), words[2], words[3], words[4]), []
            if key in found:
                raise KitDriveError(f"OpenSTA report: request {' '.join(words[1:])} is given twice")
        elif key is not None:
            lines.append(line)
    if not ended:
        raise KitDriveError("OpenSTA report: truncated, the end marker is missing")
    return found


def arrivals(lines, case, output, event, rail):
    """Arrival at the first inverter output and at the cell output of one path, in ps, or None for no path."""
    where = f"copy {case.index} {output} on a {event} of {case.pin} ({rail} rail)"
    text = "\n".join(lines)
    if "No paths found." in text:
        if text.strip() != "No paths found.":
            raise KitDriveError(f"OpenSTA report, {where}: cannot read the report")
        return None
    if text.count("Startpoint:") != 1:
        raise KitDriveError(f"OpenSTA report, {where}: expected one path, found {text.count('Startpoint:')}")

    times, last, arrival = {}, None, None
    for line in lines:
        match = PATH_LINE.match(line)
        if match:
            last = float(match.group(2)) * 1e3
            times.setdefault((match.group(4), match.group(3)), last)
        elif ARRIVAL.match(line):
            arrival = float(ARRIVAL.match(line).group(1)) * 1e3
            break
    if arrival is None:
        raise KitDriveError(f"OpenSTA report, {where}: no data arrival time")

    start = event if rail == "true" else other(event)
    suffix = "" if rail == "true" else "_n"
    edge = [rising if event == "rise" else other(rising) for name, rising in case.outputs if name == output][0]
    marks = {"rise": "^", "fall": "v"}
    needed = [(case.net("ramp" + suffix), marks[start]),
              (f"{case.net('inv1' + suffix)}/{info(INVERTER).outputs[0]}", marks[other(start)]),
              (f"{case.net('dut')}/{output}", marks[edge])]
    for pin, mark in needed:
        if (pin, mark) not in times:
            raise KitDriveError(f"OpenSTA report, {where}: no line for {mark} {pin}")
    if abs(arrival - last) > 1e-6:
        raise KitDriveError(f"OpenSTA report, {where}: data arrival time is not that of the last pin")
    return times[needed[1]], times[needed[2]]


def sta_delays(cell, found, text):
    """OpenSTA delay of every switching output on both pin edges, from the first inverter output, in ps."""
    pairs = library.complements(info(cell).inputs)
    reports = sections(text)
    delays = []
    for case in found:
        for output, rising in case.outputs:
            for event in EDGES:
                edge = rising if event == "rise" else other(rising)
                found_rails = {}
                for rail in rails(case, pairs):
                    key = (case.index, output, event, rail)
                    if key not in reports:
                        raise KitDriveError(f"OpenSTA report: no report for copy {case.index} {output} "
                                            f"on a {event} of {case.pin} ({rail} rail)")
                    found_rails[rail] = arrivals(reports[key], case, output, event, rail)
                if found_rails["true"] is None:
                    raise KitDriveError(f"OpenSTA finds no path from {case.pin} ({event}) to {output} ({edge}) "
                                        f"in copy {case.index}")
                reference = found_rails["true"][0]
                latest = max(times[1] for times in found_rails.values() if times is not None)
                delays.append(Delay(case, output, event, edge, latest - reference))
    return delays


def run_sta(cell, found, kit, liberty, folder):
    if shutil.which("sta") is None:
        raise KitDriveError("OpenSTA (sta) is not installed")
    for path in (kit, liberty):
        if not Path(path).is_file():
            raise KitDriveError(f"{path}: Liberty not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kitdrive.v").write_text(verilog(cell, found))
    (folder / "kitdrive.tcl").write_text(script(cell, found, Path(kit).resolve(), Path(liberty).resolve()))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "kitdrive.tcl"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "kitdrive.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise KitDriveError(f"{folder}/kitdrive.tcl: sta exited with {result.returncode}")
    # a pin that get_pins cannot find only warns, and the report would then time another path
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*(Error\b|\[ERROR)", line) or re.match(r"^\s*Warning\b.*not found", line):
            raise KitDriveError(f"{folder}/kitdrive.tcl: {line.strip()}")
    return result.stdout


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def compare(cell, spice_found, sta_found):
    """Slowest ngspice case against OpenSTA's largest delay, per pin, output, output edge and load."""
    def slowest(delays):
        table = {}
        for delay in delays:
            key = (delay.case.pin, delay.output, delay.edge, delay.case.load)
            table[key] = max(table.get(key, delay.ps), delay.ps)
        return table

    simulated, timed = slowest(spice_found), slowest(sta_found)
    if set(simulated) != set(timed):
        raise KitDriveError(f"{cell}: ngspice and OpenSTA time different arcs")
    arcs = []
    for key in sorted(simulated, key=lambda key: (key[0], key[1], key[2] != "rise", key[3])):
        if simulated[key] <= 0:
            raise KitDriveError(f"{cell}: ngspice delay of {key[0]} to {key[1]} ({key[2]}, {key[3]:g} fF) "
                                f"is {simulated[key]:.1f} ps")
        arcs.append(Arc(cell, *key, simulated[key], timed[key]))
    return arcs


def worst(arcs):
    """Signed error of the largest-magnitude arc among those more than LIMIT_PS apart, else 0."""
    apart = [arc for arc in arcs if abs(arc.sta_ps - arc.spice_ps) > LIMIT_PS]
    if not apart:
        return 0.0
    return max(apart, key=lambda arc: abs(arc.error_pct)).error_pct


def table(arcs):
    rows = [f"{'cell':<20}{'pin':<5}{'output':<8}{'edge':<6}{'load (fF)':>10}{'ngspice (ps)':>14}"
            f"{'OpenSTA (ps)':>14}{'error (%)':>11}  verdict"]
    for arc in arcs:
        rows.append(f"{arc.cell:<20}{arc.pin:<5}{arc.output:<8}{arc.edge:<6}{arc.load:>10g}{arc.spice_ps:>14.1f}"
                    f"{arc.sta_ps:>14.1f}{arc.error_pct:>+11.1f}  {'pass' if arc.passed else 'fail'}")
    return "\n".join(rows)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

@dataclass
class Setup:
    corner: spice.Corner
    header: list                    # deck lines ahead of the netlists
    netlists: dict                  # cell to its extracted netlist
    folder: Path


def setup(cell, corner_name=None, folder=None, environment=os.environ):
    """Corner, models and netlists, from signoff's variables when they are set."""
    if environment.get("SIGNOFF_CORNER"):
        try:
            corner = spice.Corner(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"],
                                  float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
        except (KeyError, ValueError) as error:
            raise KitDriveError(f"signoff variables incomplete or unreadable: {error}") from None
        if corner_name and corner_name != corner.name:
            raise KitDriveError(f"--corner {corner_name} against SIGNOFF_CORNER {corner.name}")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not environment.get(name):
                raise KitDriveError(f"{name} is not set")
        header_file, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
        for path in (header_file, netlist):
            if not path.is_file():
                raise KitDriveError(f"{path}: file not found")
        header = [f'.include "{header_file.resolve()}"', ".options num_threads=1"]
        netlists = {cell: netlist.resolve()}
        folder = Path(folder or environment["SIGNOFF_DIR"])
    else:
        known = {corner.name: corner for corner in spice.corners()}
        corner_name = corner_name or next(iter(known))
        if corner_name not in known:
            raise KitDriveError(f"corner {corner_name} is not one of {', '.join(known)}")
        corner = known[corner_name]
        header = spice.header(corner, [])
        netlists = {cell: EXTRACTED / f"{cell}.spice"}
        folder = Path(folder or OUT / cell / corner.name)
    for kit_cell in (INVERTER, CONTROL):
        netlists.setdefault(kit_cell, EXTRACTED / f"{kit_cell}.spice")
    for path in netlists.values():
        if not Path(path).is_file():
            raise KitDriveError(f"{path}: netlist not found (run signoff extract)")
    return Setup(corner, header, netlists, folder)


def bench(cell, settings, folder, liberty):
    """Arcs of one cell at one corner, with the seconds that ngspice took."""
    kit = tech.kit_root() / liberty_reader.kit_path(settings.corner.name)
    used = list(dict.fromkeys([INVERTER, cell]))
    includes = [settings.netlists[name] for name in used]
    circuits = {name: subckt(settings.netlists[name], name) for name in used}

    # one deck per load, each with windows of its own length
    simulated, timed, seconds = [], [], 0.0
    for load in LOADS_FF:
        found = cases(cell, (load,))
        run = folder / f"{load:g}fF"
        windows = timing(cell, kit if cell in library.KIT else liberty, (load,))
        body = deck_body(cell, found, circuits, windows, settings.corner.vdd)
        text = "\n".join([f"* kitdrive {cell} at {settings.corner.name}, {load:g} fF"] + settings.header
                         + [f'.include "{Path(path).resolve()}"' for path in includes] + [body])

        began = time.monotonic()
        spice.run(text, run / "spice")
        seconds += time.monotonic() - began
        waves = read_waves(run / "spice", probes(found))
        simulated += spice_delays(found, waves, windows, settings.corner.vdd)

        report = run_sta(cell, found, kit, liberty, run / "opensta")
        timed += sta_delays(cell, found, report)
    return compare(cell, simulated, timed), seconds


def liberty_path(corner_name):
    return LIBERTY / f"axstil_{corner_name}.lib"
