# ----------------------------------------------------------------------
# spice.py    ngspice decks, runs and printed figures
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from axstil import tech

LIMITS = Path("signoff/axstil.limits.toml")
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_NAME = re.compile(r"[A-Za-z0-9_]+")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: corner {entry} lacks a name, process, vdd or temp") from None
    if not found:
        raise SpiceError(f"{path}: no [[corner]]")

    # names go into file names and Make word lists
    names = [corner.name for corner in found]
    for name in names:
        if not isinstance(name, str) or not CORNER_NAME.fullmatch(name):
            raise SpiceError(f"{path}: corner name {name!r} is not a single word of letters, digits and _")
        if names.count(name) > 1:
            raise SpiceError(f"{path}: corner {name} is given twice")
    return found


# Level benches of ratioed cells also run at the skewed corners, because a
# ratioed gate switches only while its pull-down beats its load, and sf at
# 1.08 V and 125 C was worse than every Liberty corner for the DCVSL gate.
SKEWED = [Corner("sf_1p08V_125C", "sf", 1.08, 125.0),
          Corner("fs_1p32V_m40C", "fs", 1.32, -40.0)]


def corner_names(path=LIMITS):
    """The sign-off corners by name, the typical corner first."""
    return [corner.name for corner in corners(path)]


def header(corner, netlists):
    root = tech.kit_root()
    lines = [f'.lib "{root / MODELS}" mos_{corner.process}',
             f".temp {corner.temp:g}",
             ".options num_threads=1"]
    for netlist in netlists:
        netlist = Path(netlist)
        if not netlist.is_file():
            raise SpiceError(f"{netlist}: netlist not found (run make extract)")
        lines.append(f'.include "{netlist.resolve()}"')
    return lines


def deck(title, corner, netlists, body):
    """A runnable deck: title, models, netlists, then the body with {vdd} filled."""
    text = body.replace("{vdd}", f"{corner.vdd:g}")
    return "\n".join([f"* {title}"] + header(corner, netlists) + [text, ""])


def run(text, folder):
    """Runs one deck in its own folder, with one thread, and returns what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(tech.kit_root() / SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "deck.out").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{folder}/deck.sp: ngspice exited with {result.returncode}")
    for line in output.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "fatal" in line.lower():
            raise SpiceError(f"{folder}/deck.sp: {line.strip()}")
    return output


def figures(text, prefix):
    """Every 'name = number' line whose name starts with prefix, as name: [values]."""
    found = {}
    pattern = re.compile(rf"^\s*({re.escape(prefix)}\w*)\s*=\s*({NUMBER})\s*$")
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip().startswith(prefix):
            continue
        match = pattern.match(line)
        if not match:
            raise SpiceError(f"line {number}: cannot read '{line.strip()}'")
        found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found
