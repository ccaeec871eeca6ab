# ----------------------------------------------------------------------
# __main__.py    Liberty at every sign-off corner for the library
# ----------------------------------------------------------------------

import time
from pathlib import Path

from axstil import datasheet, library, spice
from axstil import liberty as liberty_reader
from axstil.characterise import bench, imbalance, liberty, plan


def area(name):
    width, height = datasheet.lef_size(Path("build/lef") / f"{name}.lef", name)
    return round(width * height, 6)


def imbalance_jobs(each, work):
    """Runs of the complement load ratios at the middle grid point, one process per pin."""
    jobs = []
    for pin, runs in imbalance.runs(each.cell).items():
        settles = [each.settle(pin, run.side, run.slew, run.load * max(imbalance.RATIOS)) for run in runs]
        folder = Path(work) / each.name / f"imbalance_{each.corner.name}" / pin
        jobs.append((("imbalance", each.name, pin), bench.measured,
                     (each.cell, each.corner, runs, folder, each.standby, settles),
                     len(runs) * each.weight))
    return jobs


def run(cells=None, out="build/lib", work="build/char", processes=None):
    cells = cells or library.names()
    started = time.time()
    runner = plan.Runner(processes)
    areas = {name: area(name) for name in cells}
    corners = spice.corners()
    plans = [plan.Plan(name, corner, Path("build/extracted") / f"{name}.spice", Path("cells") / f"{name}.cdl", work)
             for corner in corners for name in cells]

    # standby, then the probes of every side state
    found = runner.map([job for each in plans for job in each.standby_jobs()])
    for each in plans:
        each.take_standby(found)
    found = runner.map([job for each in plans for job in each.probe_jobs()])
    for each in plans:
        each.take_probes(found)

    # sweeps of the kept side states, and complement loads at the typical corner only
    typical = corners[0]
    balanced = [each for each in plans if each.corner == typical and imbalance.pairs(each.info)]
    found = runner.map([job for each in plans for job in each.sweep_jobs()]
                       + [job for each in balanced for job in imbalance_jobs(each, work)])
    for each in plans:
        each.take_sweeps(found)

    written = []
    for corner in corners:
        path = Path(out) / liberty_reader.path(corner.name).name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write([each.result() for each in plans if each.corner == corner], areas))
        print(f"lib  {path}")
        written.append(path)
    for each in balanced:
        done = {}
        for key, (runs, _) in found.items():
            if key[:2] == ("imbalance", each.name):
                done.update(runs)
        print(f"json {imbalance.write(imbalance.summary(each.name, typical, done), imbalance.path(each.name, typical.name))}")

    counts = runner.counts
    print(f"runs {counts['runs']} measured and {counts['probes']} probes in {counts['processes']} ngspice processes, "
          f"{len(cells)} cells at {len(corners)} corners, {time.time() - started:.0f} s on {runner.processes} processes")
    return written
