# ----------------------------------------------------------------------
# plan.py    Arcs, side states and grid sweeps of one cell
# ----------------------------------------------------------------------

import multiprocessing
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axstil import library
from axstil.characterise import bench, measure
from axstil.characterise import settings as cfg


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    # per output edge, the side states whose tables are kept (max per point)
    sides: dict = field(default_factory=dict)


@dataclass
class Result:
    cell: str
    corner: object
    slews: list
    loads: list
    arcs: list
    runs: dict
    standby: dict
    power: dict
    capacitance: dict


def candidates(cell):
    """Per (pin, output, output edge when the output moves): every side state that gives it."""
    found = {}
    for pin in cell.free:
        for side in cell.sides(pin):
            for output, rising in cell.responses(pin, side).items():
                falling = "fall" if rising == "rise" else "rise"
                found.setdefault((pin, output), {}).setdefault(rising, []).append(side)
                found.setdefault((pin, output), {}).setdefault(falling, []).append(side)
    return found


def sense_of(cell, pin, output):
    edges = {rising for side in cell.sides(pin)
             for name, rising in cell.responses(pin, side).items() if name == output}
    if edges == {"rise"}:
        return "positive_unate"
    if edges == {"fall"}:
        return "negative_unate"
    return "non_unate"


def worker(job):
    cell, corner, run, folder, standby = job
    return run, bench.simulate(cell, corner, run, folder, standby)


class Runner:
    """A process pool as wide as the machine, with progress on a terminal."""

    def __init__(self, processes=None):
        self.processes = processes or os.cpu_count() or 1
        self.done = 0
        self.planned = 0

    def map(self, jobs):
        self.planned += len(jobs)
        results = {}
        if self.processes == 1:
            iterator = map(worker, jobs)
            for run, halves in iterator:
                results[run] = halves
                self.tick()
            return results
        with multiprocessing.Pool(self.processes) as pool:
            for run, halves in pool.imap(worker, jobs):
                results[run] = halves
                self.tick()
        return results

    def tick(self):
        self.done += 1
        if sys.stderr.isatty():
            print(f"\r  runs {self.done} of {self.planned}", end="", file=sys.stderr, flush=True)


def characterise(name, corner, netlist, schematic, out, runner):
    info = library.get(name)
    cell = bench.Cell(info, schematic, netlist)
    slews, loads = cfg.grid(info.height)
    folder = Path(out) / name / corner.name
    standby, power = bench.standby(cell, corner, folder / "standby")

    def jobs(runs):
        return [(cell, corner, run, folder / run.label, standby) for run in runs]

    # slowest side state, at the middle grid point first
    middle_slew, middle_load = slews[len(slews) // 2], loads[len(loads) // 2]
    choices = candidates(cell)
    probes = sorted({bench.Run(pin, side, middle_slew, load)
                     for (pin, output), edges in choices.items() if any(len(sides) > 1 for sides in edges.values())
                     for sides in edges.values() for side in sides
                     for load in (loads[0], middle_load, loads[-1])},
                    key=lambda run: run.label)
    probed = runner.map(jobs(probes))

    arcs = []
    for (pin, output), edges in sorted(choices.items()):
        arc = Arc(pin, output, sense_of(cell, pin, output))
        for direction, sides in sorted(edges.items()):
            if len(sides) == 1:
                arc.sides[direction] = sides
                continue
            kept = set()
            for load in (loads[0], middle_load, loads[-1]):
                delays = {}
                for side in sides:
                    for half in probed[bench.Run(pin, side, middle_slew, load)]:
                        edge = half.edges.get(output)
                        if edge and edge[0] == direction:
                            delays[side] = edge[1]
                kept.add(measure.slowest(delays))
            arc.sides[direction] = sorted(kept)
        arcs.append(arc)

    # full grid for the kept side states
    needed = sorted({(arc.pin, side) for arc in arcs for sides in arc.sides.values() for side in sides})
    sweeps = [bench.Run(pin, side, slew, load) for pin, side in needed for slew in slews for load in loads]
    runs = runner.map(jobs(sweeps))

    # pin capacitance, charge over swing at the middle point of the first kept side state
    capacitance = {}
    for pin, side in needed:
        if pin in capacitance:
            continue
        first, second = runs[bench.Run(pin, side, middle_slew, middle_load)]
        capacitance[pin] = (first.charge[pin] / corner.vdd, -second.charge[pin] / corner.vdd)
        complement = f"{pin}_N"
        if complement in first.charge:
            capacitance[complement] = (second.charge[complement] / corner.vdd,
                                       -first.charge[complement] / corner.vdd)
    return Result(name, corner, slews, loads, arcs, runs, standby, power, capacitance)
