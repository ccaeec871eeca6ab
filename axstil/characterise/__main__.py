# ----------------------------------------------------------------------
# __main__.py    Liberty at every sign-off corner for the library
# ----------------------------------------------------------------------

import multiprocessing
import os
import time
from pathlib import Path

from axstil import datasheet, library, spice
from axstil import liberty as liberty_reader
from axstil.characterise import imbalance, liberty, plan


def area(name):
    width, height = datasheet.lef_size(Path("build/lef") / f"{name}.lef", name)
    return round(width * height, 6)


def _imbalance(job):
    name, corner, work = job
    result = imbalance.measure_cell(name, corner, Path("build/extracted") / f"{name}.spice",
                                    Path("cells") / f"{name}.cdl", Path(work) / name / f"imbalance_{corner.name}")
    return name, result


def run(cells=None, out="build/lib", work="build/char", processes=None):
    cells = cells or library.names()
    runner = plan.Runner(processes)
    areas = {name: area(name) for name in cells}
    written = []
    for corner in spice.corners():
        started = time.time()
        results = [plan.characterise(name, corner, Path("build/extracted") / f"{name}.spice",
                                     Path("cells") / f"{name}.cdl", work, runner) for name in cells]
        path = Path(out) / liberty_reader.path(corner.name).name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(results, areas))
        print(f"lib  {path}  ({runner.done} runs so far, {time.time() - started:.0f} s)")
        written.append(path)

    # complement loads, at the typical corner only
    typical = spice.corners()[0]
    jobs = [(name, typical, work) for name in cells if imbalance.pairs(library.get(name))]
    with multiprocessing.Pool(max(1, min(len(jobs), processes or os.cpu_count() or 1))) as pool:
        for name, result in pool.map(_imbalance, jobs):
            print(f"json {imbalance.write(result, imbalance.path(name, typical.name))}")
    return written
