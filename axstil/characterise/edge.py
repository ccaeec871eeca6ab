# ----------------------------------------------------------------------
# edge.py    Input edge of every run, from a kit inverter chain
# ----------------------------------------------------------------------

import argparse
import functools
from dataclasses import dataclass
from pathlib import Path

from axstil import spice
from axstil.characterise import measure

COMMAND = "python3 -m axstil.characterise.edge"
SHAPE = Path(__file__).with_name("edge.csv")
KIT_INVERTER = Path("build/extracted/sg13g2_inv_1.spice")

# share levels at which the edge is sampled; the ends are taken where the
# output passes TAIL of the swing and are written as 0 and 1
LEVELS = [0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5,
          0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99]
TAIL = 0.005

# chain of five kit inverters behind a 50 ps ramp; the edge is taken at
# the output of the second, which the third loads
STAGES = 5
TAP = 2
RAMP_NS = 0.05
HALF_NS = 2.0
STEP_NS = 1e-4


class EdgeError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """A rising edge: times in 20-80% slews from the 50% point, against the share of the swing."""
    times: tuple
    shares: tuple

    @property
    def span(self):
        """Length of the whole edge in slews."""
        return self.times[-1] - self.times[0]

    @property
    def lead(self):
        """Time from the start of the edge to its 50% point in slews."""
        return -self.times[0]

    def points(self, start, slew, rising=True):
        """(time, share) of an edge starting at start with the given 20-80% slew; a falling edge is the mirror."""
        return [(start + slew * (time - self.times[0]), share if rising else 1.0 - share)
                for time, share in zip(self.times, self.shares)]


# ----------------------------------------------------------------------
# Data file
# ----------------------------------------------------------------------

def normalised(times, shares):
    """The edge with the 50% point at 0 and 20 to 80% one unit long, checked for shape."""
    if len(times) != len(shares) or len(times) < 4:
        raise EdgeError("an edge needs at least four (time, share) points")
    if shares[0] != 0 or shares[-1] != 1:
        raise EdgeError("an edge runs from share 0 to share 1")
    if any(b <= a for a, b in zip(times, times[1:])) or any(b <= a for a, b in zip(shares, shares[1:])):
        raise EdgeError("times and shares of an edge must both rise strictly")
    lower, middle, upper = (measure.crossing(times, shares, level, "rise", times[0], times[-1])
                            for level in (0.2, 0.5, 0.8))
    return Edge(tuple((time - middle) / (upper - lower) for time in times), tuple(shares))


def read(path=SHAPE):
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: not found (run {COMMAND})")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or COMMAND not in lines[0]:
        raise EdgeError(f"{path}: the first line must name the command that wrote it, {COMMAND}")
    rows = [line for line in lines if line.strip() and not line.startswith("#")]
    if not rows or rows[0].replace(" ", "") != "time,share":
        raise EdgeError(f"{path}: no 'time,share' header")
    times, shares = [], []
    for number, line in enumerate(rows[1:], 2):
        fields = line.split(",")
        try:
            time, share = (float(field) for field in fields)
        except ValueError:
            raise EdgeError(f"{path}: cannot read row {number}, '{line}'") from None
        times.append(time)
        shares.append(share)
    try:
        return normalised(times, shares)
    except (EdgeError, measure.MeasureError) as error:
        raise EdgeError(f"{path}: {error}") from None


@functools.cache
def shape():
    return read()


def rows(edge):
    """The edge as printed, rounded once so that the file and the sign-off configuration agree."""
    return [(round(time, 4), share) for time, share in zip(edge.times, edge.shares)]


def write(edge, path=SHAPE):
    lines = [f"# written by {COMMAND} from {KIT_INVERTER}",
             "# time in 20-80% slews from the 50% point, share of the swing",
             "time,share"]
    lines += [f"{time:.4f},{share:g}" for time, share in rows(edge)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def toml_line(edge):
    """The [models] waveform entry of the sign-off configuration."""
    return "waveform = [" + ", ".join(f"[{time:.4f}, {share:g}]" for time, share in rows(edge)) + "]"


# ----------------------------------------------------------------------
# Inverter chain
# ----------------------------------------------------------------------

def chain_deck(corner):
    vdd = corner.vdd
    start, second = 0.1, 0.1 + HALF_NS
    lines = ["VVDD vdd 0 {vdd}",
             f"VIN n0 0 pwl(0 0 {start}n 0 {start + RAMP_NS:g}n {vdd} {second}n {vdd} {second + RAMP_NS:g}n 0)"]
    lines += [f"X{stage} n{stage} n{stage - 1} vdd 0 sg13g2_inv_1" for stage in range(1, STAGES + 1)]
    lines += [".options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7", ".control",
              f"tran {STEP_NS}n {2 * HALF_NS + 0.2:g}n 0 {STEP_NS}n",
              f"wrdata wave.txt v(n{TAP})", ".endc", ".end"]
    return "\n".join(lines), second * 1e-9


def sampled(times, values, vdd, rising, start, end):
    """Times of the last crossing of each level, as a rising edge in slews from its 50% point."""
    levels = [TAIL] + LEVELS + [1 - TAIL]
    shares = [value / vdd if rising else 1 - value / vdd for value in values]
    found = [measure.crossing(times, shares, level, "rise", start, end) for level in levels]
    lower, middle, upper = (found[levels.index(level)] for level in (0.2, 0.5, 0.8))
    return [(time - middle) / (upper - lower) for time in found]


def simulate(corner, folder, netlist=KIT_INVERTER):
    """The mean of the rising edge and the mirrored falling edge at the tap of the chain."""
    body, second = chain_deck(corner)
    text = spice.deck(f"sg13g2_inv_1 chain, edge at n{TAP}, {corner.name}", corner, [netlist], body)
    spice.run(text, folder)
    wave = measure.read_wrdata((Path(folder) / "wave.txt").read_text(), [f"v(n{TAP})"])
    times, values = wave["time"], wave[f"v(n{TAP})"]
    # an even number of inversions up to the tap, so it follows the ramp
    rising = sampled(times, values, corner.vdd, True, 0.0, second)
    falling = sampled(times, values, corner.vdd, False, second, times[-1])
    mean = [(a + b) / 2 for a, b in zip(rising, falling)]
    return normalised(mean, [0.0] + LEVELS + [1.0]), rising, falling


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="input edge of the characteriser")
    parser.add_argument("--work", default="build/char/edge", help="run folder")
    arguments = parser.parse_args(arguments)
    corner = spice.corners()[0]
    edge, rising, falling = simulate(corner, Path(arguments.work))
    write(edge)
    print(f"edge {SHAPE}  ({corner.name}, {edge.span:.3f} slews long)")
    print(f"     rising and falling edge differ by up to {max(abs(a - b) for a, b in zip(rising, falling)):.3f} slews")
    print("[models]")
    print(toml_line(edge))


if __name__ == "__main__":
    main()
