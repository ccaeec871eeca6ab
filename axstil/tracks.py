# ----------------------------------------------------------------------
# tracks.py    Block routing tracks that each cell closes
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from axstil import template as tp

TRACKS_FILE = Path("flow/block/make_tracks.tcl")

# Metal2 runs vertically and Metal3 horizontally. A router
# wire of Mn.a keeps Mn.b from the cell's metal.
LAYERS = {"Metal2": "x", "Metal3": "y"}
WIRE   = 0.20
SPACE  = 0.21
STEP   = 0.005


class TrackError(Exception):
    pass


@dataclass
class Closed:
    cell: str
    layer: str
    runs: int
    least: int
    most: int
    tracks: int


def pitches(path=TRACKS_FILE):
    """Track pitch of each layer across its direction, from the block's make_tracks.tcl."""
    path = Path(path)
    if not path.is_file():
        raise TrackError(f"{path}: file not found")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*make_tracks\s+(\S+)\s+(.*)", line)
        if not match or match.group(1) not in LAYERS:
            continue
        words = match.group(2).split()
        options = dict(zip(words[::2], words[1::2]))
        key = f"-{LAYERS[match.group(1)]}_pitch"
        if key not in options:
            raise TrackError(f"{path}: no {key} for {match.group(1)}")
        found[match.group(1)] = float(options[key])
    missing = [layer for layer in LAYERS if layer not in found]
    if missing:
        raise TrackError(f"{path}: no tracks for {' '.join(missing)}")
    return found


def shapes(lef_path):
    """Rectangles on Metal2 and Metal3 of a LEF macro, pins and obstructions alike."""
    path = Path(lef_path)
    if not path.is_file():
        raise TrackError(f"{path}: file not found")
    found = {layer: [] for layer in LAYERS}
    size, layer = None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and layer in found:
            try:
                x1, y1, x2, y2 = (float(word) for word in words[1:5])
            except ValueError:
                raise TrackError(f"{path}:{number}: cannot read '{line.strip()}'") from None
            found[layer].append((x1, y1, x2, y2))
        elif words[0] in ("POLYGON", "PATH") and layer in found:
            raise TrackError(f"{path}:{number}: {words[0]} on {layer} is not read")
    if size is None:
        raise TrackError(f"{path}: no SIZE")
    return size, found


def runs(spans):
    """Merged intervals of a list of (low, high)."""
    merged = []
    for low, high in sorted(spans):
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def closed(spans, pitch, extent, offset):
    """Tracks at offset + k pitch inside [0, extent] that a router wire cannot take."""
    count, k = 0, 0
    while offset + k * pitch <= extent + 1e-9:
        track = offset + k * pitch
        if any(low - SPACE - WIRE / 2 < track < high + SPACE + WIRE / 2 for low, high in spans):
            count += 1
        k += 1
    return count


def cell(lef_path, tracks_file=TRACKS_FILE):
    """Metal2 columns and Metal3 rows of a cell and the block tracks they close.

    The cell's origin can sit anywhere on the site grid, so the count is
    given over every offset of the track grid, fewest and most.
    """
    size, found = shapes(lef_path)
    name = Path(lef_path).stem
    result = []
    for layer, axis in LAYERS.items():
        pitch = pitches(tracks_file)[layer]
        spans = [(box[0], box[2]) if axis == "x" else (box[1], box[3]) for box in found[layer]]
        merged = runs(spans)
        extent = size[0] if axis == "x" else size[1]
        offsets = [k * STEP for k in range(int(round(pitch / STEP)))]
        counts = [closed(merged, pitch, extent, offset) for offset in offsets]
        total = max(closed([(-1.0, extent + 1.0)], pitch, extent, offset) for offset in offsets)
        result.append(Closed(name, layer, len(merged), min(counts), max(counts), total))
    return result


def table(lef_paths, tracks_file=TRACKS_FILE):
    rows = [f"{'cell':<22}{'layer':<8}{'runs':>6}{'tracks touched':>16}{'of':>5}"]
    for path in lef_paths:
        for found in cell(path, tracks_file):
            span = f"{found.least}" if found.least == found.most else f"{found.least} to {found.most}"
            rows.append(f"{found.cell:<22}{found.layer:<8}{found.runs:>6}{span:>16}{found.tracks:>5}")
    return "\n".join(rows)
