# ----------------------------------------------------------------------
# measure.py    Crossings, delays, slews and energies from waveforms
# ----------------------------------------------------------------------

import bisect
import itertools
import math


class MeasureError(Exception):
    pass


def read_wrdata(text, names):
    """Columns of an ngspice wrdata file as {name: [values]} plus 'time'.

    wrdata writes a time column before every vector, so a row holds
    2 * len(names) numbers.
    """
    columns = {name: [] for name in ["time"] + list(names)}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasureError(f"wrdata line {number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"wrdata line {number}: cannot read '{line.strip()}'") from None
        if any(math.isnan(value) for value in values):
            raise MeasureError(f"wrdata line {number}: not a number")
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(columns["time"]) < 2:
        raise MeasureError("wrdata holds fewer than two time points")
    return columns


def crossing(times, values, level, direction, start, end):
    """Time of the last crossing of level in direction ('rise' or 'fall') within [start, end]."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction}")
    found = None
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < start or t0 > end:
            continue
        v0, v1 = values[index - 1], values[index]
        if direction == "rise" and v0 < level <= v1 or direction == "fall" and v0 > level >= v1:
            moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= moment <= end:
                found = moment
    if found is None:
        raise MeasureError(f"no {direction} through {level:.4g} V between {start:.4g} and {end:.4g} s")
    return found


def value_at(times, values, moment):
    if moment < times[0] or moment > times[-1]:
        raise MeasureError(f"{moment:.4g} s is outside the simulated time")
    index = min(max(bisect.bisect_left(times, moment), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    share = 0.0 if t1 == t0 else (moment - t0) / (t1 - t0)
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(times, values, start, end):
    """Trapezoidal integral of values over [start, end], within the simulated time."""
    if end <= start:
        raise MeasureError("empty integration window")
    start, end = max(start, times[0]), min(end, times[-1])
    if end <= start:
        raise MeasureError("integration window outside the simulated time")
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, end)
    points = [(start, value_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((end, value_at(times, values, end)))
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def edge(times, values, vdd, direction, start, end, low=0.2, high=0.8):
    """Output 50% time and 20-80% transition of one edge within a window."""
    middle = crossing(times, values, 0.5 * vdd, direction, start, end)
    lower = crossing(times, values, low * vdd, direction, start, end)
    upper = crossing(times, values, high * vdd, direction, start, end)
    transition = upper - lower if direction == "rise" else lower - upper
    if transition <= 0:
        raise MeasureError(f"{direction} edge has a non-positive transition")
    return middle, transition


def settled(times, values, vdd, expected, moment, tolerance=0.1, level=None):
    """True when the output sits within tolerance times vdd of its rail, or of level if given, at moment."""
    target = level if level is not None else vdd if expected else 0.0
    return abs(value_at(times, values, moment) - target) <= tolerance * vdd


def settling(times, values, vdd, expected, start, end, tolerance, level=None):
    """Time after start at which the output last enters its band around the rail, or around level if given.

    The entry is interpolated between the last sample outside the band and
    the next one, so a coarse probe does not stretch the runs sized from it.
    """
    target = level if level is not None else vdd if expected else 0.0
    band = tolerance * vdd
    last = start
    for index, (moment, value) in enumerate(zip(times, values)):
        if not start <= moment <= end or abs(value - target) <= band:
            continue
        last = moment
        if index + 1 < len(times) and times[index + 1] <= end:
            outside, inside = abs(value - target), abs(values[index + 1] - target)
            if inside <= band:
                last = moment + (outside - band) / (outside - inside) * (times[index + 1] - moment)
    return last - start


def near_slowest(candidates, tied):
    """Keys whose delay lies within the share tied of the largest, from {key: delay}, in sorted order."""
    if not candidates:
        raise MeasureError("no candidate to choose from")
    # a slow input can make a delay negative, so the band is taken on its size
    top = max(candidates.values())
    return sorted(key for key, delay in candidates.items() if delay >= top - tied * abs(top))


def fewest(groups):
    """The smallest set of keys that holds one key of every group; the first in sorted order among equals."""
    if not groups or any(not group for group in groups):
        raise MeasureError("every group needs a key to choose")
    keys = sorted(set().union(*groups))
    for size in range(1, len(keys) + 1):
        for chosen in itertools.combinations(keys, size):
            if all(set(chosen) & set(group) for group in groups):
                return list(chosen)


def loads(count, outputs):
    """Current into the rising loads and out of the falling loads at every sample.

    outputs holds (current into the load capacitor, "rise" or "fall") of
    each output that switches.
    """
    charging, discharging = [0.0] * count, [0.0] * count
    for current, direction in outputs:
        if direction not in ("rise", "fall"):
            raise MeasureError(f"direction must be rise or fall, not {direction}")
        if len(current) != count:
            raise MeasureError(f"a load current holds {len(current)} samples, expected {count}")
        flow, sign = (charging, 1.0) if direction == "rise" else (discharging, -1.0)
        for index, value in enumerate(current):
            flow[index] += sign * value
    return charging, discharging


def through(supply, ground, charging, discharging, inputs):
    """Current from VDD through the cell to VSS at every sample.

    supply is the current VDD delivers and ground the current VSS takes,
    charging and discharging the currents of the switching loads, and inputs
    holds (share of the charge that leaves by VDD, current into the cell) of
    each input that drives gates only.
    """
    count = len(supply)
    if len(ground) != count or len(charging) != count or len(discharging) != count:
        raise MeasureError("supply, ground and load currents need a value at every sample")
    charging, discharging = list(charging), list(discharging)
    for share, current in inputs:
        if not 0.0 <= share <= 1.0 or len(current) != count:
            raise MeasureError("an input needs a share between 0 and 1 and a current at every sample")
        for index, value in enumerate(current):
            charging[index] -= share * value
            discharging[index] += (1.0 - share) * value

    # A load charged by an input leaves VDD nothing to pass through, but
    # charge that VDD takes back does count against it.
    return [min(max(delivered - charged, min(0.0, delivered)), max(0.0, taken - discharged))
            for delivered, charged, taken, discharged in zip(supply, charging, ground, discharging)]
