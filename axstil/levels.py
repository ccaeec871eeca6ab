# ----------------------------------------------------------------------
# levels.py    DC output levels of ratioed cells at both corners
# ----------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from axstil import library, logic, spice

BENCHES = {"axs_and2_dcvsl_1": Path("benches/levels_dcvsl.sp")}

LIMIT_PCT = 10.0


class LevelError(Exception):
    pass


@dataclass
class Level:
    output: str
    state: str
    expected: int
    percent: float

    @property
    def error_pct(self):
        return 100.0 - self.percent if self.expected else self.percent


def read(text, cell):
    """Levels of every output in every legal state from the bench's printout."""
    info = library.get(cell)
    try:
        printed = spice.figures(text, "level_")
    except spice.SpiceError as error:
        raise LevelError(f"{cell}: {error}") from None
    levels = []
    for state, values in logic.states(info.inputs):
        for output, function in info.functions.items():
            name = f"level_{output.lower()}_{state}"
            if name not in printed:
                raise LevelError(f"{cell}: no {name} in the bench output")
            if len(printed[name]) != 1:
                raise LevelError(f"{cell}: {name} printed {len(printed[name])} times")
            expected = int(logic.evaluate(function, values))
            levels.append(Level(output, state, expected, printed[name][0]))
    return levels


def judge(levels, cell, limit=LIMIT_PCT):
    bad = [level for level in levels if level.error_pct > limit]
    if bad:
        worst = max(bad, key=lambda level: level.error_pct)
        raise LevelError(f"{cell}: {len(bad)} levels more than {limit:g}% from their rail, "
                         f"worst {worst.output} in state {worst.state} at {worst.percent:.3f}% of VDD")
    return levels


def table(cell, results):
    """Text table of levels, one column per corner."""
    names = list(results)
    rows = [f"{'output':<8}{'state':<8}{'rail':<6}" + "".join(f"{name:>18}" for name in names)]
    first = results[names[0]]
    for index, level in enumerate(first):
        cells = "".join(f"{results[name][index].percent:>17.6f}%" for name in names)
        rows.append(f"{level.output:<8}{level.state:<8}{'VDD' if level.expected else 'VSS':<6}{cells}")
    return "\n".join(rows)


def measure(cell, out="build/levels"):
    if cell not in BENCHES:
        raise LevelError(f"{cell}: no level bench")
    bench = BENCHES[cell]
    if not bench.is_file():
        raise LevelError(f"{bench}: file not found")
    netlist = Path("build/extracted") / f"{cell}.spice"
    results = {}
    for corner in spice.corners():
        text = spice.deck(f"{bench.name} at {corner.name}", corner, [netlist], bench.read_text())
        printed = spice.run(text, Path(out) / cell / corner.name)
        results[corner.name] = read(printed, cell)
    return results
