# ----------------------------------------------------------------------
# liberty.py    Reader for the library's Liberty files
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from axstil import spice

FOLDER     = Path("build/lib")
KIT_FOLDER = Path("libs.ref/sg13g2_stdcell/lib")

# units every figure of the library is read in
UNITS = {
    "time_unit":            "1ns",
    "voltage_unit":         "1V",
    "leakage_power_unit":   "1pW",
    "capacitive_load_unit": "1,pf",
}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

TOKEN = re.compile(r"""
      (?P<space>[ \t\r\f]+)
    | (?P<newline>\n)
    | (?P<continuation>\\[ \t\r]*\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
    | (?P<mark>[{}():;,])
    | (?P<word>(?:[^\s{}():;,"\\/\[]+|\[[^\]\n]*\])+)
""", re.VERBOSE | re.DOTALL)

CONTINUATION = re.compile(r"\\[ \t\r]*\n")

# groups that must hold a values table
TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "rise_constraint", "fall_constraint"}


def path(corner):
    return FOLDER / f"axstil_{corner}.lib"


def paths():
    """The library's Liberty of every sign-off corner, the typical corner first."""
    return [path(corner) for corner in spice.corner_names()]


def kit_path(corner):
    """The kit's standard-cell Liberty of a corner, under the kit root."""
    return KIT_FOLDER / f"sg13g2_stdcell_{corner}.lib"


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# Syntax
# ----------------------------------------------------------------------

@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, source):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:position + 2]
            if rest.startswith("/*"):
                raise LibertyError(f"{source}:{line}: comment is not closed")
            if rest.startswith('"'):
                raise LibertyError(f"{source}:{line}: string is not closed on its line")
            raise LibertyError(f"{source}:{line}: unexpected '{text[position]}'")
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            found.append(Token("string", CONTINUATION.sub("", value[1:-1]), line))
        elif kind in ("mark", "word"):
            found.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    found.append(Token("end", "", line))
    return found


class Parser:

    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token.kind != "end":
            self.position += 1
        return token

    def fail(self, token, message):
        raise LibertyError(f"{self.source}:{token.line}: {message}")

    def expect(self, mark, context):
        token = self.take()
        if token.kind != "mark" or token.text != mark:
            found = "end of file" if token.kind == "end" else f"'{token.text}'"
            self.fail(token, f"expected '{mark}' {context}, found {found}")
        return token

    def value(self, context):
        token = self.take()
        if token.kind not in ("word", "string"):
            found = "end of file" if token.kind == "end" else f"'{token.text}'"
            self.fail(token, f"expected a value {context}, found {found}")
        return token.text

    def library(self):
        top = Group("", [], 1)
        self.body(top)
        if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes or top.complex:
            raise LibertyError(f"{self.source}: expected exactly one library group")
        return top.groups[0]

    def body(self, group):
        while True:
            token = self.peek()
            if token.kind == "end":
                if group.kind:
                    raise LibertyError(f"{self.source}:{group.line}: group {group.kind} ({', '.join(group.args)}) "
                                       f"has no closing brace")
                return
            if token.kind == "mark" and token.text == "}":
                if not group.kind:
                    self.fail(token, "'}' closes no group")
                self.take()
                return
            self.statement(group)

    def statement(self, group):
        name = self.take()
        if name.kind != "word":
            found = "end of file" if name.kind == "end" else f"'{name.text}'"
            self.fail(name, f"expected an attribute or group name, found {found}")
        following = self.take()
        if following.kind == "mark" and following.text == ":":
            value = self.value(f"after '{name.text} :'")
            if not (self.peek().kind == "mark" and self.peek().text == ";"):
                self.fail(name, f"expected ';' after the value of {name.text}")
            self.take()
            if name.text in group.attributes:
                self.fail(name, f"{name.text} is given twice in {group.kind} ({', '.join(group.args)})")
            group.attributes[name.text] = value
            group.lines[name.text] = name.line
            return
        if not (following.kind == "mark" and following.text == "("):
            self.fail(following, f"expected ':' or '(' after {name.text}")
        args, lines = [], []
        while not (self.peek().kind == "mark" and self.peek().text == ")"):
            if args:
                self.expect(",", f"between the values of {name.text}")
            lines.append(self.peek().line)
            args.append(self.value(f"in {name.text} (...)"))
        self.take()
        closing = self.take()
        if closing.kind == "mark" and closing.text == ";":
            group.complex.append((name.text, args, lines))
        elif closing.kind == "mark" and closing.text == "{":
            child = Group(name.text, args, name.line)
            self.body(child)
            group.groups.append(child)
        else:
            self.fail(closing, f"expected ';' or '{{' after {name.text} (...)")


# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

@dataclass
class Table:
    name: str
    template: str
    index_1: list
    index_2: list
    values: list
    where: str

    def at(self, slew, load):
        """The entry at exactly one grid point of a slew-by-load table."""
        if not self.index_1 or not self.index_2:
            raise LibertyError(f"{self.where}: {self.name} is not a two-dimensional table")
        row = _grid(self.index_1, slew, f"{self.where}: {self.name}: input slew")
        column = _grid(self.index_2, load, f"{self.where}: {self.name}: load")
        return self.values[row][column]


@dataclass
class Timing:
    related_pin: str
    sense: str
    type: str
    when: str
    tables: dict


@dataclass
class Power:
    related_pin: str
    when: str
    tables: dict


@dataclass
class Pin:
    name: str
    direction: str
    function: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    timings: list
    powers: list

    def arcs(self, related_pin):
        return [timing for timing in self.timings if timing.related_pin == related_pin]


@dataclass
class Cell:
    name: str
    area: float
    cell_leakage_power: float
    leakage: list
    pins: dict


@dataclass
class Library:
    name: str
    path: Path
    attributes: dict
    complex: dict
    cells: dict
    lines: dict

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.path}: library has no {name}")
        return _number(self.attributes[name], f"{self.path}:{self.lines[name]}: {name}")

    def check_units(self):
        for name, unit in UNITS.items():
            given = self.attributes.get(name)
            if given is None and name in self.complex:
                given = ",".join(self.complex[name])
            if given is None:
                raise LibertyError(f"{self.path}: library has no {name}")
            if given.replace(" ", "").lower() != unit.lower():
                raise LibertyError(f"{self.path}: {name} is {given}, expected {unit}")

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]


def _grid(index, value, what):
    # A point within 1e-9 of its value counts as on the grid, so that a
    # slew or load computed in floating point still finds its entry.
    for position, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=0.0):
            return position
    points = ", ".join(f"{point:g}" for point in index)
    raise LibertyError(f"{what} {value:g} is not a grid point ({points})")


def _number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise LibertyError(f"{where}: '{text.strip()}' is not a number")
    return float(text)


def _optional(group, name, source):
    if name not in group.attributes:
        return None
    return _number(group.attributes[name], f"{source}:{group.lines[name]}: {name}")


def _numbers(text, where):
    return [_number(item, where) for item in text.split(",")]


def _index(group, name, source):
    entries = [(args, lines) for kind, args, lines in group.complex if kind == name]
    if not entries:
        return None
    if len(entries) > 1:
        raise LibertyError(f"{source}:{entries[1][1][0]}: {name} is given twice")
    args, lines = entries[0]
    where = f"{source}:{lines[0] if lines else group.line}: {name}"
    if len(args) != 1:
        raise LibertyError(f"{where} must be one quoted list")
    index = _numbers(args[0], where)
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where} does not rise strictly")
    return index


def _templates(library, source):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind):
            if len(group.args) != 1:
                raise LibertyError(f"{source}:{group.line}: {kind} needs one name")
            found[group.args[0]] = (_index(group, "index_1", source) or [],
                                    _index(group, "index_2", source) or [])
    return found


def _table(group, templates, source):
    where = f"{source}:{group.line}"
    template = group.args[0] if group.args else ""
    entries = [(args, lines) for kind, args, lines in group.complex if kind == "values"]
    if len(entries) != 1:
        raise LibertyError(f"{where}: {group.kind} needs one values list")
    args, lines = entries[0]
    values = [_numbers(row, f"{source}:{line}: values") for row, line in zip(args, lines)]
    line = lines[0] if lines else group.line
    index_1 = _index(group, "index_1", source)
    index_2 = _index(group, "index_2", source)

    if index_1 is None and index_2 is None:
        if template != "scalar" and template not in templates:
            raise LibertyError(f"{where}: {group.kind} has no index and template {template} is not defined")
        index_1, index_2 = templates.get(template, ([], []))
    elif index_1 is None:
        raise LibertyError(f"{where}: {group.kind} has index_2 but no index_1")
    else:
        index_2 = index_2 or []

    if index_2:
        if len(values) != len(index_1):
            raise LibertyError(f"{source}:{line}: {group.kind} has {len(values)} rows of values "
                               f"for {len(index_1)} index_1 points")
        for number, (row, row_line) in enumerate(zip(values, lines), 1):
            if len(row) != len(index_2):
                raise LibertyError(f"{source}:{row_line}: {group.kind} row {number} has {len(row)} values "
                                   f"for {len(index_2)} index_2 points")
    elif index_1:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise LibertyError(f"{source}:{line}: {group.kind} needs one row of {len(index_1)} values")
    elif len(values) != 1 or len(values[0]) != 1:
        raise LibertyError(f"{source}:{line}: {group.kind} without an index needs one value")
    return Table(group.kind, template, index_1, index_2, values, where)


def _tables(group, templates, source):
    found = {}
    for child in group.groups:
        if child.kind in TABLES or any(kind == "values" for kind, _, _ in child.complex):
            if child.kind in found:
                raise LibertyError(f"{source}:{child.line}: {child.kind} is given twice")
            found[child.kind] = _table(child, templates, source)
    return found


def _pin(group, name, templates, source):
    attributes = group.attributes
    timings = [Timing(timing.attributes.get("related_pin", ""), timing.attributes.get("timing_sense", ""),
                      timing.attributes.get("timing_type", ""), timing.attributes.get("when", ""),
                      _tables(timing, templates, source))
               for timing in group.children("timing")]
    powers = [Power(power.attributes.get("related_pin", ""), power.attributes.get("when", ""),
                    _tables(power, templates, source))
              for power in group.children("internal_power")]
    return Pin(name, attributes.get("direction", ""), attributes.get("function", ""),
               _optional(group, "capacitance", source),
               _optional(group, "rise_capacitance", source),
               _optional(group, "fall_capacitance", source),
               timings, powers)


def _cell(group, templates, source):
    if len(group.args) != 1:
        raise LibertyError(f"{source}:{group.line}: cell needs one name")
    leakage = []
    for entry in group.children("leakage_power"):
        if "value" not in entry.attributes:
            raise LibertyError(f"{source}:{entry.line}: leakage_power has no value")
        leakage.append((entry.attributes.get("when", ""), _optional(entry, "value", source)))
    pins = {}
    for entry in group.children("pin"):
        if not entry.args:
            raise LibertyError(f"{source}:{entry.line}: pin needs a name")
        for name in entry.args:
            if name in pins:
                raise LibertyError(f"{source}:{entry.line}: pin {name} is given twice")
            pins[name] = _pin(entry, name, templates, source)
    return Cell(group.args[0], _optional(group, "area", source),
                _optional(group, "cell_leakage_power", source), leakage, pins)


def parse(text, source="<text>"):
    top = Parser(text, source).library()
    if len(top.args) != 1:
        raise LibertyError(f"{source}:{top.line}: library needs one name")
    templates = _templates(top, source)
    cells = {}
    for group in top.children("cell"):
        cell = _cell(group, templates, source)
        if cell.name in cells:
            raise LibertyError(f"{source}:{group.line}: cell {cell.name} is given twice")
        cells[cell.name] = cell
    complex_attributes = {name: args for name, args, _ in top.complex}
    return Library(top.args[0], Path(source), dict(top.attributes), complex_attributes, cells, dict(top.lines))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error})") from None
    return parse(text, str(path))
