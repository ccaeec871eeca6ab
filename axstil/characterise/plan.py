# ----------------------------------------------------------------------
# plan.py    Arcs, side states and grid sweeps of one cell
# ----------------------------------------------------------------------

import collections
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
    # state-dependent internal power: per group, the side states that its
    # when names and the kept ones among them; empty for one group without when
    power: list = field(default_factory=list)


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


def switch_sets(cell, pin, output):
    """Side states in which output moves with pin, grouped by the outputs that move with it, in side order."""
    found = {}
    for side in cell.sides(pin):
        moved = cell.responses(pin, side)
        if output in moved:
            found.setdefault(tuple(sorted(moved)), []).append(side)
    return list(found.values())


def covering(cell, pin, output, kept):
    """Kept side states of a buffered pin, with the first state of every set of outputs that none of them moves.

    Only an arc whose kept states already move two sets of outputs needs
    them, so that each group of its internal power is measured.
    """
    sets = switch_sets(cell, pin, output)
    if sum(1 for sides in sets if set(sides) & set(kept)) < 2:
        return kept
    return sorted(set(kept) | {sides[0] for sides in sets if not set(sides) & set(kept)})


def power_groups(cell, pin, output, kept):
    """Internal power groups of one arc of a buffered pin, as (side states of its when, kept ones among them).

    A pin hands its edge's energy to the outputs that move with it, in equal
    shares, and the inverter of a buffered pin draws its part on every edge.
    Where the kept side states of an arc move different sets of outputs, the
    share then differs with the set, so each set gets a group of its own.
    Otherwise one group without when serves, and the list is empty.
    """
    groups = [(sides, [side for side in sides if side in kept]) for sides in switch_sets(cell, pin, output)]
    if sum(1 for _, held in groups if held) < 2:
        return []
    for sides, held in groups:
        if not held:
            raise measure.MeasureError(f"{cell.name} {pin} to {output}: no kept side state moves the outputs "
                                       f"of {sides[0]}")
    return groups


def sense_of(cell, pin, output):
    edges = {rising for side in cell.sides(pin)
             for name, rising in cell.responses(pin, side).items() if name == output}
    if edges == {"rise"}:
        return "positive_unate"
    if edges == {"fall"}:
        return "negative_unate"
    return "non_unate"


def probe_points(slews, loads):
    """Fastest and slowest slew at the smallest and largest load: the slowest side state can change with both."""
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def interpolate(needs, slew, load):
    """Settling time at one point from those at the four probe points, linear in slew and in load."""
    (fast, light), (_, heavy), (slow, _), _ = sorted(needs)
    across = (load - light) / (heavy - light) if heavy > light else 0.0
    along = (slew - fast) / (slow - fast) if slow > fast else 0.0
    low = needs[(fast, light)] + across * (needs[(fast, heavy)] - needs[(fast, light)])
    high = needs[(slow, light)] + across * (needs[(slow, heavy)] - needs[(slow, light)])
    return max(0.0, low + along * (high - low))


def capacitance(rising, falling, name, vdd):
    """(rise, fall) capacitance of an input from the charge of its own rising and falling edge, in F."""
    return rising.charge[name] / vdd, -falling.charge[name] / vdd


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

def worker(job):
    """Runs one job in a pool process; returns its key, its output and the ngspice runs it took."""
    key, function, arguments, _ = job
    before = collections.Counter(bench.COUNTS)
    output = function(*arguments)
    return key, output, collections.Counter(bench.COUNTS) - before


class Runner:
    """A process pool as wide as the processors it may use, with progress on a terminal.

    Jobs go out largest first so that the last ones are short; results are
    returned by key, so their order does not depend on the pool.
    """

    def __init__(self, processes=None):
        # as wide as nproc, which follows taskset
        self.processes = processes or len(os.sched_getaffinity(0)) or 1
        self.counts = collections.Counter()
        self.done = 0
        self.planned = 0

    def map(self, jobs):
        jobs = sorted(jobs, key=lambda job: (-job[3], str(job[0])))
        self.planned += len(jobs)
        found = {}
        if self.processes == 1:
            outcomes = map(worker, jobs)
        else:
            pool = multiprocessing.Pool(min(self.processes, max(1, len(jobs))))
            outcomes = pool.imap_unordered(worker, jobs)
        for key, output, counts in outcomes:
            found[key] = output
            self.counts.update(counts)
            self.tick()
        if self.processes != 1:
            pool.close()
            pool.join()
        return found

    def tick(self):
        self.done += 1
        if sys.stderr.isatty():
            print(f"\r  jobs {self.done} of {self.planned}, {self.counts['runs']} runs", end="",
                  file=sys.stderr, flush=True)


# ----------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------

class Plan:
    """The runs of one cell at one corner, and the tables they give.

    Every sensitising side state is probed first at the four probe points.
    The arcs keep the slowest side states at each of them, and only the
    kept states are swept over the grid, with settling times interpolated
    from their own probes.
    """

    def __init__(self, name, corner, netlist, schematic, out):
        self.name = name
        self.corner = corner
        self.info = library.get(name)
        self.cell = bench.Cell(self.info, schematic, netlist)
        self.slews, self.loads = cfg.grid(self.info.height)
        self.folder = Path(out) / name / corner.name
        self.combinations = sorted({(pin, side) for pin in self.cell.free for side in self.cell.sides(pin)
                                    if self.cell.responses(pin, side)})
        self.weight = self.cell.devices
        self.standby = None
        self.probes = {}
        self.runs = {}
        self.needs = {}
        self.arcs = []

    def standby_jobs(self):
        return [((self.name, self.corner.name), bench.standby, (self.cell, self.corner, self.folder / "standby"),
                 self.weight)]

    def take_standby(self, found):
        self.standby = found[(self.name, self.corner.name)]

    def probe_jobs(self):
        """One job per pin, holding every side state of it at every probe point."""
        points = probe_points(self.slews, self.loads)
        jobs = []
        for pin in self.cell.free:
            runs = [bench.Run(pin, side, slew, load) for name, side in self.combinations if name == pin
                    for slew, load in points]
            if runs:
                jobs.append(((self.name, self.corner.name, pin), bench.probe,
                             (self.cell, self.corner, runs, self.folder / f"{pin}_probe", self.standby),
                             len(runs) * self.weight / 3))
        return jobs

    def take_probes(self, found):
        for pin, side in self.combinations:
            done, needs = found[(self.name, self.corner.name, pin)]
            self.probes.update({run: halves for run, halves in done.items() if run.side == side})
            self.needs[(pin, side)] = {(run.slew, run.load): needs[run] for run in done if run.side == side}
        self.arcs = self.choose()

    def choose(self):
        """Arcs with the side states kept per output edge.

        At every probe point each output edge of a pin needs one side state
        of those tied for the slowest. The fewest side states that meet all
        of a pin's needs are kept, and an arc keeps those of them that are
        tied for its slowest at some probe point. A buffered pin whose kept
        states move two sets of outputs keeps a state of every other set
        too, and its arcs get their internal power groups.
        """
        ties = {}
        for (pin, output), edges in sorted(candidates(self.cell).items()):
            for direction, sides in sorted(edges.items()):
                for slew, load in probe_points(self.slews, self.loads):
                    delays = {}
                    for side in sides:
                        for half in self.probes[bench.Run(pin, side, slew, load)]:
                            found = half.edges.get(output)
                            if found and found[0] == direction:
                                delays[side] = found[1]
                    ties.setdefault((pin, output, direction), []).append(measure.near_slowest(delays, cfg.TIED))
        chosen = {pin: measure.fewest([tie for (name, _, _), groups in ties.items() if name == pin for tie in groups])
                  for pin in self.cell.free}
        # pins that may take state-dependent internal power: buffered, with their complement
        buffered = set(self.cell.buffered)
        stated = [pin for pin in self.cell.free
                  if pin in buffered and (f"{pin}_N" not in self.info.inputs or f"{pin}_N" in buffered)]
        for pin, output in sorted(candidates(self.cell)):
            if pin in stated:
                chosen[pin] = covering(self.cell, pin, output, chosen[pin])
        arcs = []
        for (pin, output), edges in sorted(candidates(self.cell).items()):
            arc = Arc(pin, output, sense_of(self.cell, pin, output))
            for direction in sorted(edges):
                groups = ties[(pin, output, direction)]
                arc.sides[direction] = [side for side in chosen[pin] if any(side in group for group in groups)]
            if pin in stated:
                arc.power = power_groups(self.cell, pin, output, chosen[pin])
            arcs.append(arc)
        return arcs

    def kept(self):
        return sorted({(arc.pin, side) for arc in self.arcs for sides in arc.sides.values() for side in sides})

    def settle(self, pin, side, slew, load):
        return bench.window(interpolate(self.needs[(pin, side)], slew, load))

    def sweep_jobs(self):
        jobs = []
        size = max(1, cfg.RUNS_PER_JOB // self.weight)
        for pin in self.cell.free:
            runs = [bench.Run(pin, side, slew, load) for name, side in self.kept() if name == pin
                    for slew in self.slews for load in self.loads]
            for first in range(0, len(runs), size):
                chunk = runs[first:first + size]
                settles = [self.settle(pin, run.side, run.slew, run.load) for run in chunk]
                jobs.append(((self.name, self.corner.name, pin, first), bench.measured,
                             (self.cell, self.corner, chunk, self.folder / f"{pin}_sweep_{first}",
                              self.standby, settles), len(chunk) * self.weight))
        return jobs

    def take_sweeps(self, found):
        for key, (done, _) in found.items():
            if key[:2] == (self.name, self.corner.name):
                self.runs.update(done)

    def result(self):
        """The tables, with pin capacitance from the first kept side state of each pin.

        Capacitance is taken at the middle slew and the smallest load, where
        the outputs move within the input edge, so that the pin carries its
        whole Miller charge and a pass-gate input the least of the load it
        passes on.
        """
        slew, load = self.slews[len(self.slews) // 2], self.loads[0]
        found = {}
        for pin, side in self.kept():
            if pin in found:
                continue
            # the pin rises in the first half, its complement in the second
            first, second = self.runs[bench.Run(pin, side, slew, load)]
            found[pin] = capacitance(first, second, pin, self.corner.vdd)
            if f"{pin}_N" in first.charge:
                found[f"{pin}_N"] = capacitance(second, first, f"{pin}_N", self.corner.vdd)
        return Result(self.name, self.corner, self.slews, self.loads, self.arcs, self.runs, self.standby.currents,
                      self.standby.power, found)


def characterise(name, corner, netlist, schematic, out, runner):
    """Every run of one cell at one corner, in three rounds of the pool."""
    plan = Plan(name, corner, netlist, schematic, out)
    plan.take_standby(runner.map(plan.standby_jobs()))
    plan.take_probes(runner.map(plan.probe_jobs()))
    plan.take_sweeps(runner.map(plan.sweep_jobs()))
    return plan.result()
