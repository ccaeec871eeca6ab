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
    cell, corner, runs, folder, standby, settling = job
    if settling is None:
        return bench.calibrate(cell, corner, runs, folder, standby)
    return bench.sweep(cell, corner, runs, folder, standby, settling), {}


class Runner:
    """A process pool as wide as the machine, with progress on a terminal."""

    def __init__(self, processes=None):
        self.processes = processes or os.cpu_count() or 1
        self.done = 0
        self.planned = 0

    def map(self, jobs):
        self.planned += sum(len(job[2]) for job in jobs)
        results, settling = {}, {}
        if self.processes == 1:
            outcomes = map(worker, jobs)
        else:
            pool = multiprocessing.Pool(self.processes)
            outcomes = pool.imap(worker, jobs)
        for done, needed in outcomes:
            results.update(done)
            settling.update(needed)
            self.tick(len(done))
        if self.processes != 1:
            pool.close()
            pool.join()
        return results, settling

    def tick(self, count):
        self.done += count
        if sys.stderr.isatty():
            print(f"\r  runs {self.done} of {self.planned}", end="", file=sys.stderr, flush=True)


def characterise(name, corner, netlist, schematic, out, runner):
    info = library.get(name)
    cell = bench.Cell(info, schematic, netlist)
    slews, loads = cfg.grid(info.height)
    folder = Path(out) / name / corner.name
    standby, power = bench.standby(cell, corner, folder / "standby")

    # every side state at the fastest slew and both end loads: this finds the
    # slowest side state and sizes the runs of the sweeps
    combinations = sorted({(pin, side) for pin in cell.free for side in cell.sides(pin)
                           if cell.responses(pin, side)})
    calibration = [(cell, corner, [bench.Run(pin, side, slews[0], load) for load in (loads[0], loads[-1])],
                    folder, standby, None) for pin, side in combinations]
    probed, measured = runner.map(calibration)
    settling = {}
    for (pin, side, load), needed in measured.items():
        settling.setdefault((pin, side), {})[load] = needed

    def jobs(runs):
        """One process per pin, side state and slew, with every load of it."""
        groups = {}
        for run in runs:
            groups.setdefault((run.pin, run.side, run.slew), []).append(run)
        return [(cell, corner, sorted(group, key=lambda run: run.load), folder, standby, settling[key[:2]])
                for key, group in sorted(groups.items())]

    arcs = []
    for (pin, output), edges in sorted(candidates(cell).items()):
        arc = Arc(pin, output, sense_of(cell, pin, output))
        for direction, sides in sorted(edges.items()):
            kept = set()
            for load in (loads[0], loads[-1]):
                delays = {}
                for side in sides:
                    for half in probed[bench.Run(pin, side, slews[0], load)]:
                        edge = half.edges.get(output)
                        if edge and edge[0] == direction:
                            delays[side] = edge[1]
                kept.add(measure.slowest(delays))
            arc.sides[direction] = sorted(kept)
        arcs.append(arc)

    # full grid for the kept side states
    needed = sorted({(arc.pin, side) for arc in arcs for sides in arc.sides.values() for side in sides})
    sweeps = [bench.Run(pin, side, slew, load) for pin, side in needed for slew in slews for load in loads]
    runs, _ = runner.map(jobs(sweeps))

    # pin capacitance, charge over swing at the middle point of the first kept side state
    middle_slew, middle_load = slews[len(slews) // 2], loads[len(loads) // 2]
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
