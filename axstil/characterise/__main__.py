# ----------------------------------------------------------------------
# __main__.py    Liberty at every sign-off corner for the library
# ----------------------------------------------------------------------

import re
import time
from pathlib import Path

from axstil import library, spice
from axstil.characterise import liberty, plan


def area(lef_path):
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef_path).read_text(), re.M)
    if not match:
        raise ValueError(f"{lef_path}: no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def run(cells=None, out="build/lib", work="build/char", processes=None):
    cells = cells or library.names()
    runner = plan.Runner(processes)
    areas = {name: area(Path("build/lef") / f"{name}.lef") for name in cells}
    written = []
    for corner in spice.corners():
        started = time.time()
        results = [plan.characterise(name, corner, Path("build/extracted") / f"{name}.spice",
                                     Path("cells") / f"{name}.cdl", work, runner) for name in cells]
        path = Path(out) / f"axstil_{corner.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.write(corner.name, results, areas))
        print(f"lib  {path}  ({runner.done} runs so far, {time.time() - started:.0f} s)")
        written.append(path)
    return written
