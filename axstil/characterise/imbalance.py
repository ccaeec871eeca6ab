# ----------------------------------------------------------------------
# imbalance.py    Delay against unequal loads on complementary outputs
# ----------------------------------------------------------------------

import json
from pathlib import Path

from axstil import library, logic
from axstil.characterise import bench
from axstil.characterise import settings as cfg

RATIOS = [0.8, 0.9, 1.0, 1.1, 1.25]
LIMIT_PCT = 5.0


class ImbalanceError(Exception):
    pass


def pairs(info):
    """Outputs whose functions are complements over every input state, as (output, complement)."""
    found = []
    states = list(logic.states(info.inputs))
    for index, first in enumerate(info.outputs):
        for second in info.outputs[index + 1:]:
            if all(logic.evaluate(info.functions[first], values) != logic.evaluate(info.functions[second], values)
                   for _, values in states):
                found.append((first, second))
    return found


def changes(delays):
    """Per ratio, the largest change of any edge's delay from its delay at equal loads, in percent.

    delays maps (ratio, output, edge) to seconds and must hold ratio 1 for
    every output and edge that it holds at all.
    """
    base = {key[1:]: value for key, value in delays.items() if key[0] == 1.0}
    found = {}
    for (ratio, output, edge), delay in delays.items():
        if (output, edge) not in base:
            raise ImbalanceError(f"{output} {edge} has no delay at equal loads")
        change = 100.0 * abs(delay / base[(output, edge)] - 1.0)
        found[ratio] = max(found.get(ratio, 0.0), change)
    return dict(sorted(found.items()))


def allowed(found, limit=LIMIT_PCT):
    """The lowest and highest ratio around 1 within which every change stays inside limit."""
    if found.get(1.0) is None:
        raise ImbalanceError("no run at equal loads")
    ratios = sorted(found)
    middle = ratios.index(1.0)
    low = high = 1.0
    for ratio in reversed(ratios[:middle]):
        if found[ratio] > limit:
            break
        low = ratio
    for ratio in ratios[middle + 1:]:
        if found[ratio] > limit:
            break
        high = ratio
    return low, high


def middle(info):
    slews, loads = cfg.grid(info.height)
    return slews[len(slews) // 2], loads[len(loads) // 2]


def runs(cell):
    """Per free pin, its runs at the middle grid point in every side state that moves an output,
    with the complements loaded at each ratio. The summary keeps the slowest state, as Liberty does."""
    wanted = tuple(pairs(cell.info))
    slew, load = middle(cell.info)
    found = {}
    for pin in cell.free:
        found[pin] = [bench.Run(pin, side, slew, load, ratio, wanted)
                      for side in cell.sides(pin) if cell.responses(pin, side) for ratio in RATIOS]
    return found


def summary(name, corner, done):
    """Changes and allowed range of one cell from {run: halves} of its runs."""
    info = library.get(name)
    wanted = pairs(info)
    slew, load = middle(info)
    delays = {}
    for run, halves in done.items():
        for half in halves:
            for output, _ in wanted:
                if output in half.edges:
                    edge, delay = half.edges[output][:2]
                    key = (run.ratio, output, f"{run.pin} {edge}")
                    delays[key] = max(delays.get(key, 0.0), delay)
    found = changes(delays)
    low, high = allowed(found)
    return {"cell": name, "corner": corner.name, "slew_ns": slew, "load_pf": load,
            "limit_pct": LIMIT_PCT, "changes_pct": {f"{ratio:g}": round(value, 3) for ratio, value in found.items()},
            "allowed": [low, high]}


def write(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=2) + "\n")
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ImbalanceError(f"{path}: not found (run make lib)")
    try:
        data = json.loads(path.read_text())
        low, high = data["allowed"]
        data["changes_pct"] = {float(ratio): float(value) for ratio, value in data["changes_pct"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ImbalanceError(f"{path}: cannot read ({error})") from None
    if not low <= 1.0 <= high:
        raise ImbalanceError(f"{path}: allowed range {low} to {high} does not hold equal loads")
    return data


def path(name, corner):
    return Path("build/char") / name / f"imbalance_{corner}.json"

