# ----------------------------------------------------------------------
# datasheet.py    reStructuredText datasheet of one cell
# ----------------------------------------------------------------------

import re
from pathlib import Path

from axstil import cdl, count, library, logic
from axstil import parking as parking_run
from axstil import standby as standby_run
from axstil.characterise import imbalance
from axstil.characterise import settings as cfg

OUT = Path("build/doc/datasheets")
STANDBY = standby_run.RESULTS
PARKING = parking_run.RESULTS

DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

PAPER = '"Comparison of Static Logic Styles for Low-Voltage Digital Design"'

SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def lef_size(path, name):
    """Width and height in um from the SIZE line of a cell's LEF."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    content = path.read_text()
    macro = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$",
                      content, re.MULTILINE | re.DOTALL)
    if not macro:
        raise DatasheetError(f"{path}: no MACRO {name}")
    sizes = SIZE.findall(macro.group(1))
    if len(sizes) != 1:
        raise DatasheetError(f"{path}: MACRO {name} has {len(sizes)} SIZE lines, expected one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise DatasheetError(f"{path}: cannot read SIZE {' BY '.join(sizes[0])}") from None
    return width, height


def corner(found):
    return found.name[len("axstil_"):] if found.name.startswith("axstil_") else found.name


def cells(libraries, name):
    """The cell from every corner's Liberty."""
    found = []
    for each in libraries:
        if name not in each.cells:
            raise DatasheetError(f"{each.path}: no cell {name}")
        found.append(each.cells[name])
    return found


def arcs(info, cell, where):
    """Every timing arc of the cell's outputs as (input, output), in port order."""
    found = []
    for output in info.outputs:
        if output not in cell.pins:
            raise DatasheetError(f"{where}: cell {info.name} has no pin {output}")
        related = [timing.related_pin for timing in cell.pins[output].timings]
        unknown = [pin for pin in related if pin not in info.inputs]
        if unknown:
            raise DatasheetError(f"{where}: cell {info.name} has an arc from {unknown[0]}, "
                                 f"which is no input")
        for pin in info.inputs:
            if related.count(pin) > 1:
                raise DatasheetError(f"{where}: cell {info.name} has {related.count(pin)} arcs "
                                     f"from {pin} to {output}, expected one")
            if pin in related:
                found.append((pin, output))
    if not found:
        raise DatasheetError(f"{where}: cell {info.name} has no timing arc")
    return found


def figure(found, cell, arc, table, point):
    pin, output = arc
    timings = cell.pins[output].arcs(pin) if output in cell.pins else []
    if len(timings) != 1:
        raise DatasheetError(f"{found.path}: cell {cell.name} has {len(timings)} arcs from {pin} to {output}, "
                             f"expected one")
    if table not in timings[0].tables:
        raise DatasheetError(f"{found.path}: cell {cell.name} arc {pin} to {output} has no {table}")
    return timings[0].tables[table].at(*point)


def matches(when, values, where):
    """Whether a Liberty condition (! * & + | ^) holds for the input values."""
    expression = when.replace("*", "&").replace("+", "|")
    try:
        return logic.evaluate(expression, values)
    except ValueError as error:
        raise DatasheetError(f"{where}: cannot read when \"{when}\": {error}") from None


def standby(info, found, cell):
    """Leakage of every legal input state as (inputs, when, pW)."""
    rows = []
    for _, values in logic.states(info.inputs):
        entries = [(when, value) for when, value in cell.leakage
                   if when and matches(when, values, f"{found.path}: cell {info.name}")]
        state = " ".join(f"{pin}={values[pin]}" for pin in logic.independent(info.inputs))
        if len(entries) != 1:
            raise DatasheetError(f"{found.path}: cell {info.name} has {len(entries)} leakage_power groups "
                                 f"for state {state}, expected one")
        rows.append((state, entries[0][0], entries[0][1]))
    return rows


def operating(info, results):
    """Per legal input state the leakage and static current at every corner of the .op results."""
    corners = [each["name"] for each in results.corners]
    try:
        found = [results.states(corner, info.name) for corner in corners]
        loads = results.unit(info.name)["loads"]
    except standby_run.StandbyError as error:
        raise DatasheetError(f"{STANDBY}: {error}") from None
    labels = [label for label, _ in logic.states(info.inputs)]
    for corner, states in zip(corners, found):
        if [state.label for state in states] != labels:
            raise DatasheetError(f"{STANDBY}: the states of {info.name} at {corner} are not its legal states")
    rows = []
    for index, (_, values) in enumerate(logic.states(info.inputs)):
        row = [" ".join(f"{pin}={values[pin]}" for pin in logic.independent(info.inputs))]
        row += [f"{states[index].leakage * 1e12:.2f}" for states in found]
        if loads:
            row += [f"{states[index].static * 1e6:.3f}" for states in found]
        rows.append(row)
    headers = ["inputs"] + [f"{corner} (pA)" for corner in corners]
    if loads:
        headers += [f"static {corner} (uA)" for corner in corners]
    return headers, rows, bool(loads)


# ----------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------

def table(headers, rows):
    """A simple table with every column as wide as its widest entry."""
    widths = [max(len(str(row[column])) for row in [headers] + rows) for column in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(entry).ljust(width) for entry, width in zip(row, widths)).rstrip()

    return [rule, line(headers), rule] + [line(row) for row in rows] + [rule, ""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "-" * len(heading), ""]


def literal(text):
    return f"``{text}``"


def state_name(inputs, label):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(inputs, label))


def parking_lines(number, info, parked, labels):
    """The parking table of one cell at every corner."""
    picks = []
    for label in labels:
        if label not in parked["cells"] or info.name not in parked["cells"][label]:
            raise DatasheetError(f"no parking figures of {info.name} at {label}")
        picks.append((label, parked["cells"][label][info.name]))
    lines = section(number, "Parking state")
    lines += ["The parking state is the legal input state of least standby power, every source counted. "
              "It is given at each corner in the table below, with the worst state, the mean over every "
              "legal state and the power that parking saves against each. A block saves energy by moving "
              "its inputs to the parking state only when it then waits longer than the break-even time, "
              "the mean energy of moving there from each other state and back over the power saved "
              "against the mean.", ""]
    rows = []
    for label, pick in picks:
        inputs = pick["inputs"]
        rows.append([label, state_name(inputs, pick["park"]), f"{pick['park_power'] * 1e12:.2f}",
                     state_name(inputs, pick["worst"]), f"{pick['worst_power'] * 1e12:.2f}",
                     f"{pick['mean_power'] * 1e12:.2f}",
                     f"{100 * pick['saving_worst'] / pick['worst_power']:.1f}",
                     f"{100 * pick['saving_mean'] / pick['mean_power']:.1f}",
                     f"{pick['round_trip'] * 1e15:.2f}", parking_run.engineering(pick["break_even"], "s")])
    lines += table(["corner", "parking state", "power (pW)", "worst state", "power (pW)", "mean (pW)",
                    "saved, worst (%)", "saved, mean (%)", "round trip (fJ)", "break-even"], rows)
    leakage = [(label, pick) for label, pick in picks if pick["least_leakage"]]
    if leakage:
        lines += ["The power of this cell is mostly the static current of its loads. The state of least "
                  "leakage alone, its standby power less VDD times that static current, is given in the "
                  "table below.", ""]
        lines += table(["corner", "state", "leakage power (pW)"],
                       [[label, state_name(pick["inputs"], pick["least_leakage"]),
                         f"{pick['least_leakage_power'] * 1e12:.2f}"] for label, pick in leakage])
    lines += [f"The energy of a move is taken from this cell's Liberty. Every input that toggles adds the "
              f"internal energy of its arcs at the middle slew, and every node that rises, an input pin or "
              f"a load of {parked['load_F'] * 1e15:g} fF on an output, adds C times VDD squared. An input "
              f"whose internal power depends on the side state adds only the arcs of the outputs that it "
              f"switches, as the mean of the side states before and after the move.", ""]
    return lines


def text(name, libraries, schematic, lef, inputs_digest, results=None, parked=None):
    info = library.get(name)
    if results is None:
        try:
            results = standby_run.load(STANDBY, inputs_digest)
        except standby_run.StandbyError as error:
            raise DatasheetError(str(error)) from None
    elif results.inputs != inputs_digest:
        raise DatasheetError(f"standby figures of inputs {results.inputs}, not of {inputs_digest}")
    if parked is None:
        try:
            parked = parking_run.read(PARKING, inputs_digest)
        except parking_run.ParkingError as error:
            raise DatasheetError(str(error)) from None
    found = cells(libraries, name)
    labels = [corner(each) for each in libraries]
    for each in libraries:
        each.check_units()
    voltages = [each.number("nom_voltage") for each in libraries]
    temperatures = [each.number("nom_temperature") for each in libraries]
    try:
        circuit = cdl.cell(schematic, name)
        nmos, pmos = count.count(schematic, name)
    except cdl.CdlError as error:
        raise DatasheetError(str(error)) from None
    width, height = lef_size(lef, name)
    paper = count.paper(info)

    rule = ".. " + "-" * 70
    lines = [f".. Generated by axstil datasheet (inputs {inputs_digest}); do not edit.",
             rule, f".. {name}.rst    Datasheet of one {info.style} cell", rule, "",
             "=" * len(name), name, "=" * len(name), ""]

    # function
    lines += section(1, "Function")
    lines += [f"The cell is built in the {info.style} style. The function of each output is "
              f"given in the table below.", ""]
    lines += table(["output", "function"],
                   [[output, literal(function)] for output, function in info.functions.items()])
    if info.legal:
        lines += [f"Only input states in which {literal(info.legal)} is true are legal. "
                  "Every input must be driven together with its complement. The timing arcs start at the true "
                  "input and hold when its complement crosses 50% of VDD at the same moment. A complement that "
                  "lags, for example one made by an inverter, delays each output that it switches by that lag, "
                  "which a timing tool does not add.", ""]

    # ports
    lines += section(2, "Ports")
    lines += ["The ports are listed in the table below, with the capacitance of each input "
              "in fF at each corner.", ""]
    rows = []
    for port in circuit.ports:
        code = circuit.directions.get(port, "").upper()
        if code not in DIRECTIONS:
            raise DatasheetError(f"{schematic}: port {port} has no direction in *.PININFO")
        row = [port, DIRECTIONS[code]]
        for each, cell in zip(libraries, found):
            if port in info.inputs:
                if port not in cell.pins or cell.pins[port].capacitance is None:
                    raise DatasheetError(f"{each.path}: cell {name} pin {port} has no capacitance")
                row.append(f"{cell.pins[port].capacitance * 1000:.3f}")
            else:
                row.append("")
        rows.append(row)
    lines += table(["port", "direction"] + labels, rows)

    # physical
    lines += section(3, "Physical")
    lines += ["The transistor count and the size of the cell are given in the table below. "
              "The size is that of the cell's LEF abstract.", ""]
    rows = [["NMOS", f"{nmos}"], ["PMOS", f"{pmos}"], ["transistors", f"{nmos + pmos}"]]
    if paper is not None:
        rows.append(["transistors in Table 1 of the paper", f"{paper}"])
    rows += [["width (um)", f"{width:.3f}"], ["height (um)", f"{height:.3f}"],
             ["area (um2)", f"{width * height:.4f}"]]
    lines += table(["figure", "value"], rows)
    if paper is not None:
        lines += [f"The count of the paper is that of its {info.style} full adder in Table 1 of {PAPER}.", ""]

    # timing
    lines += section(4, "Timing")
    lines += ["The figures are given at the corners listed in the table below.", ""]
    lines += table(["corner", "library", "voltage (V)", "temperature (C)"],
                   [[label, each.name, f"{voltage:.2f}", f"{temperature:.0f}"]
                    for label, each, voltage, temperature in zip(labels, libraries, voltages, temperatures)])
    first, second = cfg.POINTS
    lines += [f"The delay and output slew of every arc are given in ps in the table below, at point 1 "
              f"(input slew {first[0]:g} ns, load {first[1]:g} pF) and point 2 "
              f"(input slew {second[0]:g} ns, load {second[1]:g} pF).", ""]
    rows = []
    for arc in arcs(info, found[0], libraries[0].path):
        for edge, delay, slew in (("rise", "cell_rise", "rise_transition"),
                                  ("fall", "cell_fall", "fall_transition")):
            for label, each, cell in zip(labels, libraries, found):
                row = [f"{arc[0]} to {arc[1]}", edge, label]
                for point in cfg.POINTS:
                    row += [f"{figure(each, cell, arc, delay, point) * 1000:.1f}",
                            f"{figure(each, cell, arc, slew, point) * 1000:.1f}"]
                rows.append(row)
    lines += table(["arc", "output", "corner", "delay 1 (ps)", "slew 1 (ps)", "delay 2 (ps)", "slew 2 (ps)"], rows)

    # standby current
    lines += section(5, "Standby current")
    lines += ["The standby current of every legal input state is given in pA in the table below. "
              "It is the leakage power of the state divided by the corner's nominal voltage.", ""]
    states = [standby(info, each, cell) for each, cell in zip(libraries, found)]
    rows = []
    for index, (state, when, _) in enumerate(states[0]):
        row = [state, literal(when)]
        for voltage, corner_states in zip(voltages, states):
            row.append(f"{corner_states[index][2] / voltage:.2f}")
        rows.append(row)
    lines += table(["inputs", "when"] + labels, rows)
    headers, rows, loaded = operating(info, results)
    lines += ["The current from VDD of every legal input state in an ``.op`` of the extracted cell, from "
              "`axstil standby`, is given in pA in the table below."
              + (" The static current of the loads whose gate output is low is given in uA in its own "
                 "columns and is left out of the current in pA." if loaded else ""), ""]
    lines += table(headers, rows)

    # parking state
    lines += parking_lines(6, info, parked, labels)

    # complementary outputs
    pairs = imbalance.pairs(info)
    if pairs:
        data = imbalance.read(imbalance.path(name, labels[0]))
        low, high = data["allowed"]
        names = ", ".join(f"{first} and {second}" for first, second in pairs)
        lines += section(7, "Complementary outputs")
        lines += [f"The tables were measured with equal loads on {names}. The delays at "
                  f"{data['corner']} change with the load of the second output of each pair as the "
                  f"table below gives, at input slew {data['slew_ns']:g} ns and load {data['load_pf']:g} pF "
                  f"on the first. The change is the largest over every arc and edge, each taken in its "
                  f"slowest side state, as the tables are.", ""]
        lines += table(["load ratio", "delay change (%)"],
                       [[f"{ratio:g}", f"{change:.2f}"] for ratio, change in data["changes_pct"].items()])
        if low == high:
            held = "only while both outputs of a pair carry equal loads"
        else:
            held = f"while the second output of a pair carries between {low:g} and {high:g} times the load of the first"
        lines += [f"The tables hold within {data['limit_pct']:g}% {held}. `axstil balance` checks this "
                  f"range on the routed block.", ""]

    lines += [f"Figures from `make lib` and `axstil datasheet`, input digest {inputs_digest}.", ""]
    return "\n".join(lines)


def write(name, libraries, schematic, lef, inputs_digest, folder=OUT):
    content = text(name, libraries, schematic, lef, inputs_digest)
    path = Path(folder) / f"{name}.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content)
    return path
