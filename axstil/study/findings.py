# ----------------------------------------------------------------------
# findings.py    The paper's findings judged on the study's figures
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, replace
from pathlib import Path

from axstil import cdl, spice
from axstil.study import sweep

PAPER_STYLES = ["SCMOS", "DCVSL", "DCVSPG", "PPCL", "pseudo-NMOS"]
REFERENCE = "reference"
CLOSE = ["SCMOS", "DCVSPG", "PPCL"]             # "little distinction in terms of circuit speed"
LOWEST = {"SCMOS", "DCVSPG", "DCVSL"}           # "the lowest power dissipation"
DIFFERENTIAL = ["DCVSPG", "DCVSL", "PPCL"]

# ----------------------------------------------------------------------
# Definitions
# ----------------------------------------------------------------------

KNEE_STEP   = 1.5               # ripple delay ratio over one step down
KNEE_NEAR   = 0.10              # V, knee to threshold sum
LITTLE      = 1.5               # slowest over fastest of CLOSE
UNEQUAL     = 1.5               # slower over faster carry edge
DOUBLE      = (1.5, 2.5)        # PPCL over SCMOS power
FLAT        = 1.25              # PDD2P over its value at the top
ALMOST      = 0.9               # share of supplies
SLOWER      = 3.0               # SCMOS delay over its value at the top
ORDER       = 10 ** -0.5        # power ratio nearer a tenth than one on a log scale

# the paper's process and figures, Sections 3.1, 4.2 and 5
PAPER_SUM   = 0.52 + 0.65       # V
PAPER_TOP   = 3.3               # V
PAPER_FLAT  = 1.5               # V, end of the flat PDD2P
PAPER_POINT = 1.5               # V, the attractive point of Section 5
PAPER_PMOS  = {"SCMOS": (20, 36.0), "DCVSL": (16, 14.4), "DCVSPG": (16, 19.2), "PPCL": (16, 38.4),
               "pseudo-NMOS": (9, 5.4)}         # count, total W in um, Table 1

# threshold deck
CURRENT     = 100e-9            # A, times W/L
DRAIN       = 0.05              # V, |VDS|
SIZES       = {"sg13_lv_nmos": (0.30, 0.13), "sg13_lv_pmos": (0.90, 0.13)}     # W, L in um
AGREE       = 0.15              # constant-current threshold against the model's own
THRESHOLDS  = ("threshold_nmos_current", "threshold_pmos_current", "threshold_nmos_model", "threshold_pmos_model")

KIT_CDL     = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

HOLDS = "holds"
FAILS = "does not hold"
PART = "holds in part"
OPEN = "cannot be judged"
SENTENCE = {HOLDS: "This holds.", FAILS: "This does not hold.", PART: "This holds in part.",
            OPEN: "This cannot be judged from the study's figures."}


class FindingsError(ValueError):
    pass


@dataclass
class Finding:
    section: str
    claim: str
    verdict: str
    text: str

    @property
    def paragraph(self):
        return f"{self.claim} (Section {self.section} of the paper). {SENTENCE[self.verdict]} {self.text}"


# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    nmos: float                 # V, constant current
    pmos: float                 # V, magnitude
    nmos_model: float           # V, the model's own at the same bias
    pmos_model: float

    @property
    def sum(self):
        return self.nmos + self.pmos


def read_thresholds(text, vdd=sweep.TOP):
    """Thresholds from the deck's printout; each figure must be printed once and lie inside the supply."""
    found = spice.figures(text, "threshold_")
    values = []
    for name in THRESHOLDS:
        printed = found.get(name, [])
        if len(printed) != 1:
            raise FindingsError(f"threshold deck: {name} printed {len(printed)} times, not once")
        values.append(printed[0])
    nmos, pmos, nmos_model, pmos_model = values
    if not (0 < nmos < vdd and -vdd < pmos < 0):
        raise FindingsError(f"threshold deck: VGS of {nmos:g} V and {pmos:g} V lie outside the sweep to {vdd:g} V")
    if not (0 < nmos_model < vdd and 0 < pmos_model < vdd):
        raise FindingsError(f"threshold deck: model thresholds of {nmos_model:g} V and {pmos_model:g} V "
                            f"lie outside 0 to {vdd:g} V")
    return Thresholds(nmos, -pmos, nmos_model, pmos_model)


def threshold_body():
    """DC sweeps of one device of each type, VGS at CURRENT x W/L, then the model's vth at that bias.

    The deck is written here rather than under benches so that it falls under
    the study's input digest, which takes in axstil/study/*.py.
    """
    (nmos_width, nmos_length), (pmos_width, pmos_length) = SIZES["sg13_lv_nmos"], SIZES["sg13_lv_pmos"]
    return f"""XN dn gn 0 0 sg13_lv_nmos w={nmos_width:.2f}u l={nmos_length:.2f}u
VDN dn 0 {DRAIN:g}
VGN gn 0 0
XP dp gp 0 0 sg13_lv_pmos w={pmos_width:.2f}u l={pmos_length:.2f}u
VDP dp 0 {-DRAIN:g}
VGP gp 0 0

.control
dc VGN 0 {{vdd}} 1m
let excess_n = -i(VDN) * {nmos_length:g} / {nmos_width:g} - {CURRENT:g}
meas dc vgs_n when excess_n=0
set vgs_n = "$&vgs_n"

dc VGP 0 -{{vdd}} -1m
let excess_p = i(VDP) * {pmos_length:g} / {pmos_width:g} - {CURRENT:g}
meas dc vgs_p when excess_p=0
set vgs_p = "$&vgs_p"

alter VGN dc = $vgs_n
alter VGP dc = $vgs_p
op
let model_n = @n.xn.nsg13_lv_nmos[vth]
let model_p = @n.xp.nsg13_lv_pmos[vth]
echo "threshold_nmos_current = $vgs_n"
echo "threshold_pmos_current = $vgs_p"
echo "threshold_nmos_model = $&model_n"
echo "threshold_pmos_model = $&model_p"
.endc
.end
"""


def run_thresholds(folder):
    """Thresholds of sg13_lv_nmos and sg13_lv_pmos at the study's process and temperature."""
    corner = spice.Corner(f"threshold_{sweep.PROCESS}_{sweep.TEMP:g}C", sweep.PROCESS, sweep.TOP, sweep.TEMP)
    text = spice.deck(f"thresholds of the lv devices at {corner.name}", corner, [], threshold_body())
    return read_thresholds(spice.run(text, folder), sweep.TOP)


def threshold_errors(found):
    return {"sg13_lv_nmos": found.nmos / found.nmos_model - 1, "sg13_lv_pmos": found.pmos / found.pmos_model - 1}


def check_thresholds(found, limit=AGREE):
    """The larger difference of the two methods, which must lie within limit."""
    errors = threshold_errors(found)
    for device, error in errors.items():
        if not abs(error) <= limit:
            raise FindingsError(f"{device}: constant-current threshold differs from the model's by "
                                f"{error:+.1%}, limit {limit:.0%}")
    return max(errors.values(), key=abs)


# ----------------------------------------------------------------------
# Device counts and widths
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Devices:
    nmos: int
    pmos: int
    nmos_width: float           # um
    pmos_width: float
    nmos_sizes: tuple           # distinct (W, L) in um
    pmos_sizes: tuple
    load_sizes: tuple = ()      # cross-coupled PMOS loads


def tally(devices):
    """Devices from (type, W, L, multiplier) tuples."""
    counts, widths, sizes = {"n": 0, "p": 0}, {"n": 0.0, "p": 0.0}, {"n": set(), "p": set()}
    for kind, width, length, number in devices:
        counts[kind] += number
        widths[kind] += number * width
        sizes[kind].add((width, length))
    if counts["n"] + counts["p"] == 0:
        raise FindingsError("no devices")
    return Devices(counts["n"], counts["p"], round(widths["n"], 6), round(widths["p"], 6),
                   tuple(sorted(sizes["n"])), tuple(sorted(sizes["p"])))


def visited(circuits, name, source, path):
    """The subcircuit name, refused when missing or when it instantiates itself."""
    if name in path:
        raise FindingsError(f"{source}: subcircuit {name} instantiates itself")
    if name not in circuits:
        raise FindingsError(f"{source}: no subcircuit {name}")
    return circuits[name]


def flattened(circuits, name, source, path=()):
    circuit = visited(circuits, name, source, path)
    found = [(device.type, device.w, device.l, 1) for device in circuit.devices.values()]
    for _, master, _ in circuit.instances:
        found += flattened(circuits, master, source, path + (name,))
    return found


def cross_coupled(circuits, name, source, path=()):
    """(W, L) of every PMOS pair in which each gate is the other's drain, at any depth."""
    circuit = visited(circuits, name, source, path)
    pmos = [device for device in circuit.devices.values() if device.type == "p"]
    found = {(first.w, first.l) for first in pmos for second in pmos
             if first is not second and first.gate == second.drain and second.gate == first.drain}
    for _, master, _ in circuit.instances:
        found |= set(cross_coupled(circuits, master, source, path + (name,)))
    return tuple(sorted(found))


def library_devices(path, cell):
    """Counts and widths of a library cell from its schematic, instances flattened."""
    circuits = cdl.read(path)
    return replace(tally(flattened(circuits, cell, path)), load_sizes=cross_coupled(circuits, cell, path))


def kit_subcircuits(path, names):
    """Transistors of the named kit cells as (type, W, L, m); the kit's CDL also holds diodes."""
    path = Path(path)
    if not path.is_file():
        raise FindingsError(f"{path}: file not found")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, current = {}, None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].upper()
        if head == ".SUBCKT" and len(fields) > 1:
            current = fields[1] if fields[1] in names else None
            if current:
                found[current] = []
        elif head == ".ENDS":
            current = None
        elif current and head.startswith("M"):
            found[current].append(kit_device(fields, f"{path}:{number}"))
        elif current and not head.startswith("D"):
            raise FindingsError(f"{path}:{number}: {current} holds '{fields[0]}', which is no transistor")
    for name in names:
        if not found.get(name):
            raise FindingsError(f"{path}: no transistors of {name}")
    return found


def kit_device(fields, where):
    if len(fields) < 6 or fields[5] not in cdl.MODELS:
        raise FindingsError(f"{where}: cannot read device line '{' '.join(fields)}'")
    values = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
    try:
        width, length = (cdl.parse_length(values[key], where) for key in ("w", "l"))
        number = int(values.get("m", "1"))
    except (KeyError, ValueError, cdl.CdlError) as error:
        raise FindingsError(f"{where}: cannot read W, L or m ({error})") from None
    return cdl.MODELS[fields[5]], width, length, number


def kit_devices(path, cells):
    """Counts and widths of the kit cells, each taken as many times as cells gives."""
    found = kit_subcircuits(path, list(cells))
    return tally([device for name, number in cells.items() for device in found[name] * number])


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def checked(points):
    """The figures by style and supply; every style's supplies run unbroken from the top."""
    steps = sweep.supplies()
    table = {}
    for name in PAPER_STYLES:
        if not points.get(name):
            raise FindingsError(f"no figures of {name}")
    for name, found in points.items():
        by_supply = {}
        for point in found:
            try:
                values = (point.vdd, point.rising, point.falling, point.delay, point.power, point.pdp, point.pdd2p)
            except (AttributeError, TypeError):
                values = ()
            if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                                     for value in values):
                raise FindingsError(f"{name}: garbled figures at {getattr(point, 'vdd', None)!r} V")
            supply = round(point.vdd, 2)
            if supply in by_supply:
                raise FindingsError(f"{name}: two sets of figures at {supply:.2f} V")
            by_supply[supply] = point
        if not by_supply:
            raise FindingsError(f"no figures of {name}")
        ordered = sorted(by_supply, reverse=True)
        if ordered != steps[:len(ordered)]:
            raise FindingsError(f"{name}: supplies {' '.join(f'{vdd:.2f}' for vdd in ordered)} do not run "
                                f"unbroken from {sweep.TOP:.2f} V in steps of {sweep.STEP:.2f} V")
        table[name] = {vdd: by_supply[vdd] for vdd in ordered}
    return table


def supplies(table, names=PAPER_STYLES, least=2):
    """Supplies, from the top down, at which at least least of the named styles work."""
    found = sorted({vdd for name in names for vdd in table[name]}, reverse=True)
    return [vdd for vdd in found if sum(vdd in table[name] for name in names) >= least]


def ranked(table, vdd, key, names=PAPER_STYLES):
    """(value, style) of the named styles working at vdd, from the least up."""
    return sorted((getattr(table[name][vdd], key), name) for name in names if vdd in table[name])


def span(found):
    """A run of supplies from the top down, as text."""
    return f"{found[0]:.2f} V" if len(found) == 1 else f"{found[0]:.2f} to {found[-1]:.2f} V"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def verdict(count, total):
    return OPEN if total == 0 else HOLDS if count == total else FAILS if count == 0 else PART


def number(value, digits=4):
    """digits significant figures, whole numbers written out in full."""
    return f"{value:.0f}" if abs(value) >= 10 ** digits else f"{value:.{digits}g}"


def grouped(values, word=""):
    """Supplies by style as text, styles of one supply together, from the highest supply down."""
    found = sorted(set(values.values()), reverse=True)
    return listing(f"{word}{vdd:.2f} V for {listing(name for name in values if values[name] == vdd)}"
                   for vdd in found)


def size_text(sizes):
    return " and ".join(f"{width:.2f}/{length:.2f}" for width, length in sizes)


# ----------------------------------------------------------------------
# Power, Section 4.2
# ----------------------------------------------------------------------

def most_power(table):
    worked = [vdd for vdd in supplies(table) if vdd in table["pseudo-NMOS"]]
    leaders = {vdd: ranked(table, vdd, "power")[-1][1] for vdd in worked}
    top = ranked(table, sweep.TOP, "power")
    text = (f"At {sweep.TOP:.2f} V the most is drawn by {top[-1][1]}, {top[-1][0] * 1e6:.4g} uW, "
            f"{top[-1][0] / top[-2][0]:.3g} times {top[-2][1]}, the next ({top[-2][0] * 1e6:.4g} uW).")
    others = [vdd for vdd in worked if leaders[vdd] != "pseudo-NMOS"]
    if others:
        text += (" Another style draws more than pseudo-NMOS at " + listing(
            f"{vdd:.2f} V ({leaders[vdd]}, {table[leaders[vdd]][vdd].power * 1e6:.4g} uW against "
            f"{table['pseudo-NMOS'][vdd].power * 1e6:.4g} uW)" for vdd in others) + ".")
        risen = sorted({leaders[vdd] for vdd in others
                        if table[leaders[vdd]][vdd].power > table[leaders[vdd]][sweep.TOP].power})
        if risen:
            text += (f" There the power of {listing(risen)} exceeds its own at {sweep.TOP:.2f} V, as its energy "
                     "per cycle grows while the supply falls.")
    else:
        text += f" Pseudo-NMOS draws the most at every supply at which it works, {span(worked)}."
    return Finding("4.2", "Pseudo-NMOS draws the most power", verdict(len(worked) - len(others), len(worked)),
                   text)


def least_power(table):
    every = supplies(table, least=len(PAPER_STYLES))
    lowest = {vdd: {name for _, name in ranked(table, vdd, "power")[:3]} for vdd in every}
    matched = [vdd for vdd in every if lowest[vdd] == LOWEST]
    shared = supplies(table)
    least = {vdd: ranked(table, vdd, "power")[0][1] for vdd in shared}
    names = sorted(set(least.values()))
    if names == ["SCMOS"]:
        text = f"SCMOS draws the least of the five at every supply, {span(shared)}."
    else:
        text = "The least is drawn by " + ", ".join(
            f"{name} at {len([vdd for vdd in shared if least[vdd] == name])} supplies" for name in names) + "."
    top = ranked(table, sweep.TOP, "power")
    text += (f" The three lowest at {sweep.TOP:.2f} V are " + listing(
        f"{name} ({value * 1e6:.4g} uW)" for value, name in top[:3]) + ". The paper's three, SCMOS, "
             f"DCVSPG and DCVSL, are the three lowest at {len(matched)} of the {len(every)} supplies at which all "
             f"five work, {span(every)}.")
    if len(matched) < len(every):
        text += " " + energy_reason(table, top)
    return Finding("4.2", "DCVSPG, DCVSL and SCMOS draw the least power", verdict(len(matched), len(every)), text)


def energy_reason(table, top):
    """Why a style the paper counts among the lowest is not: its energy per cycle."""
    outside = [name for name in sorted(LOWEST) if name not in {name for _, name in top[:3]}]
    parts = []
    for name in outside:
        found = table[name]
        energies = {vdd: point.energy for vdd, point in found.items()}
        least = min(energies, key=lambda vdd: (energies[vdd], -vdd))
        last = min(found)
        beaten = [other for value, other in top[:3] if value < found[sweep.TOP].power]
        part = (f"At {sweep.TOP:.2f} V {name} takes {number(energies[sweep.TOP] * 1e15)} fJ per cycle against "
                + listing(f"{number(table[other][sweep.TOP].energy * 1e15)} fJ of {other}" for other in beaten)
                + ".")
        if least != last:
            part += (f" Below {least:.2f} V its energy per cycle grows as the supply falls, to "
                     f"{number(energies[last] * 1e15)} fJ at {last:.2f} V, which points at current through its "
                     "loads while its pull-down trees fight them.")
        parts.append(part)
    return " ".join(parts)


def ppcl_double(table):
    shared = [vdd for vdd in table["PPCL"] if vdd in table["SCMOS"]]
    ratios = {vdd: table["PPCL"][vdd].power / table["SCMOS"][vdd].power for vdd in shared}
    inside = [vdd for vdd in shared if DOUBLE[0] <= ratios[vdd] <= DOUBLE[1]]
    low, high = min(ratios.values()), max(ratios.values())
    text = (f"PPCL draws {low:.2f} to {high:.2f} times the power of SCMOS over {span(shared)}, "
            f"{ratios[sweep.TOP]:.2f} at {sweep.TOP:.2f} V, and the ratio lies within {DOUBLE[0]:g} to "
            f"{DOUBLE[1]:g} at {len(inside)} of the {len(shared)} supplies.")
    if len(inside) < len(shared):
        text += (" The study does not split the energy of a cycle among the nets of the adder, so the difference "
                 "cannot be traced from its figures.")
    return Finding("4.2", "PPCL draws about twice the power of SCMOS", verdict(len(inside), len(shared)), text)


# ----------------------------------------------------------------------
# Speed, Section 4.1
# ----------------------------------------------------------------------

def speed_spread(table):
    shared = supplies(table, CLOSE, least=len(CLOSE))
    spreads = {}
    for vdd in shared:
        order = ranked(table, vdd, "delay", CLOSE)
        spreads[vdd] = (order[-1][0] / order[0][0], order[-1][1], order[0][1])
    return shared, spreads


def little_distinction(table, devices=None):
    shared, spreads = speed_spread(table)
    close = [vdd for vdd in shared if spreads[vdd][0] <= LITTLE]
    ratios = [spreads[vdd][0] for vdd in shared]
    ratio, slowest, fastest = spreads[sweep.TOP]
    text = (f"Over {span(shared)} the slowest of the three takes {min(ratios):.2f} to {max(ratios):.2f} times "
            f"the fastest. At {sweep.TOP:.2f} V {slowest} takes {table[slowest][sweep.TOP].delay * 1e12:.1f} ps "
            f"and {fastest} {table[fastest][sweep.TOP].delay * 1e12:.1f} ps, {ratio:.2f} times as long.")
    if len(close) < len(shared) and devices:
        text += " " + pull_up_reason(devices)
    return Finding("4.1", "SCMOS, DCVSPG and PPCL differ little in speed", verdict(len(close), len(shared)), text)


def pull_up_reason(devices):
    """The loads of the differential adders against the SCMOS PMOS, here and in Table 1 of the paper."""
    loads = sorted({size for name in ("DCVSPG", "PPCL") for size in devices[name].load_sizes})
    scmos = devices["SCMOS"].pmos_sizes
    if len(scmos) != 1 or not loads:
        return ""
    strength = max(width / length for width, length in loads) / (scmos[0][0] / scmos[0][1])
    paper = [PAPER_PMOS[name][1] / PAPER_PMOS[name][0] for name in ("DCVSPG", "PPCL")]
    scmos_paper = PAPER_PMOS["SCMOS"][1] / PAPER_PMOS["SCMOS"][0]
    return (f"The figures do not separate the causes, but the device table of Section 5 points at the pull-up. "
            f"Every output of a DCVSPG or PPCL gate is held high by a cross-coupled load of W/L = "
            f"{size_text(loads)} um, which has {strength:.2f} times the W/L of an SCMOS PMOS "
            f"({size_text(scmos)} um). The PMOS of these adders in Table 1 of the paper are {min(paper):.1f} to "
            f"{max(paper):.1f} um wide on average, against {scmos_paper:.1f} um for an SCMOS PMOS.")


def pseudo_fastest(table, devices=None):
    shared = supplies(table)
    fastest = [vdd for vdd in shared if ranked(table, vdd, "delay")[0][1] == "pseudo-NMOS"]
    upper = []
    for vdd in shared:
        if vdd not in fastest:
            break
        upper.append(vdd)
    pseudo, scmos = table["pseudo-NMOS"][sweep.TOP], table["SCMOS"][sweep.TOP]
    winner = ranked(table, sweep.TOP, "delay")[0]
    if upper:
        text = f"Pseudo-NMOS is the fastest of the five at every supply from {span(upper)}."
    else:
        text = (f"Pseudo-NMOS is the fastest of the five at no supply of the sweep. At "
                f"{sweep.TOP:.2f} V its ripple delay is {pseudo.delay * 1e12:.1f} ps, {pseudo.delay / winner[0]:.2f} "
                f"times that of {winner[1]}.")
        if min(pseudo.rising, pseudo.falling) > scmos.delay:
            text += (f" Even its faster carry edge, {min(pseudo.rising, pseudo.falling) * 1e12:.1f} ps, is slower "
                     f"than the slower SCMOS edge, {scmos.delay * 1e12:.1f} ps.")
        if devices and devices["pseudo-NMOS"].pmos_sizes:
            text += (" Each carry edge passes one rising gate output per stage, and a pseudo-NMOS output rises "
                     f"only through its load of W/L = {size_text(devices['pseudo-NMOS'].pmos_sizes)} um, which "
                     "is sized for a valid low level at every corner.")
    return Finding("4.1", "Pseudo-NMOS is the fastest style above some supply", HOLDS if upper else FAILS, text)


def edge_ratios(found):
    return {vdd: max(point.rising, point.falling) / min(point.rising, point.falling) for vdd, point in found.items()}


def pseudo_edges(table):
    ratios = edge_ratios(table["pseudo-NMOS"])
    unequal = [vdd for vdd in ratios if ratios[vdd] > UNEQUAL]
    slower = {"rising" if point.rising > point.falling else "falling" for point in table["pseudo-NMOS"].values()}
    scmos = edge_ratios(table["SCMOS"])
    text = (f"The slower carry edge of the pseudo-NMOS chain takes {min(ratios.values()):.2f} to "
            f"{max(ratios.values()):.2f} times the faster over {span(list(ratios))}, "
            f"{ratios[sweep.TOP]:.2f} at {sweep.TOP:.2f} V, and the slower edge is the {listing(sorted(slower))} "
            f"carry. The ratio exceeds {UNEQUAL:g} at {len(unequal)} of the {len(ratios)} supplies. The SCMOS "
            f"chain's ratio is {min(scmos.values()):.2f} to {max(scmos.values()):.2f}, so unequal carry edges are "
            "not peculiar to pseudo-NMOS. Each carry edge passes one rising and one falling gate output per "
            "stage, so which gate edge is the slow one, the high-to-low edge in the paper, cannot be told from "
            "the chain's figures.")
    return Finding("4.1", "Pseudo-NMOS rises and falls at unequal speeds", verdict(len(unequal), len(ratios)),
                   text)


def knee(found, step=KNEE_STEP):
    """The highest supply from which one step down raises the ripple delay by more than step, or None."""
    ordered = sorted(found.items(), reverse=True)
    for (upper, first), (_, second) in zip(ordered, ordered[1:]):
        if second.delay / first.delay > step:
            return upper
    return None


def knee_near_sum(table, thresholds):
    if thresholds is None:
        return Finding("4.1", "The delay rises sharply near the sum of the threshold magnitudes", OPEN,
                       "The threshold run failed, so the sum is not known.")
    total = thresholds.sum
    knees = {name: knee(table[name]) for name in PAPER_STYLES + [REFERENCE] if name in table}
    judged = [name for name in PAPER_STYLES if knees[name] is not None]
    near = [name for name in judged if abs(knees[name] - total) <= KNEE_NEAR + 1e-9]
    named = {("the kit reference" if name == REFERENCE else name): vdd for name, vdd in knees.items()
             if vdd is not None}
    text = f"The threshold sum is {thresholds.nmos:.3f} + {thresholds.pmos:.3f} = {total:.3f} V."
    if named:
        text += f" The knee lies {grouped(named, 'at ')}."
    for name in knees:
        if knees[name] is None:
            steps = sorted(table[name].items(), reverse=True)
            ratios = [second.delay / first.delay for (_, first), (_, second) in zip(steps, steps[1:])]
            label = "kit reference" if name == REFERENCE else name
            text += f" The {label} chain reaches no knee above its last working supply, {min(table[name]):.2f} V"
            text += f", its largest step being {max(ratios):.2f}." if ratios else "."
    if len(near) < len(judged):
        nearest = min(table["SCMOS"], key=lambda vdd: (abs(vdd - total), vdd))
        above = sorted(table["SCMOS"].items(), reverse=True)
        rise = [second.delay / first.delay for (vdd, first), (_, second) in zip(above, above[1:]) if vdd == nearest]
        far = len(judged) - len(near)
        text += (f" {'Every one' if far == len(judged) else f'{far}'} of the {len(judged)} knees of the library "
                 f"styles lies more than {KNEE_NEAR:.2f} V from the sum.")
        if rise:
            text += (f" From {nearest:.2f} V, the step nearest the sum, the SCMOS delay rises by only "
                     f"{rise[0] - 1:.0%} in one step down.")
        single = max(thresholds.nmos, thresholds.pmos)
        if all(single <= knees[name] <= total for name in judged):
            text += (" The sum marks where a gate's pull-up and pull-down can no longer conduct at once, which "
                     "ends their short-circuit current but not the drive of the switching device, whose "
                     "overdrive is VDD less its own threshold, and the knees lie between the single thresholds "
                     "and their sum.")
    return Finding("4.1", "The delay rises sharply near the sum of the threshold magnitudes",
                   verdict(len(near), len(judged)), text)


# ----------------------------------------------------------------------
# PDP and PDD2P, Section 4.2
# ----------------------------------------------------------------------

def falls(found, key):
    """True when the figure falls at every step down."""
    values = [getattr(point, key) for _, point in sorted(found.items(), reverse=True)]
    return all(lower < upper for upper, lower in zip(values, values[1:]))


def pdp_falls(table, thresholds=None):
    falling = [name for name in PAPER_STYLES if falls(table[name], "pdp")]
    least = {name: min(table[name], key=lambda vdd: (table[name][vdd].pdp, -vdd)) for name in PAPER_STYLES}
    text = "PDP is least " + grouped(least, "at ") + "."
    if falling:
        text += f" It falls at every step down for {listing(falling)} only."
    scmos = sorted(table["SCMOS"].items(), reverse=True)
    if len(scmos) > 1 and scmos[1][1].pdp > scmos[0][1].pdp:
        (_, upper), (_, lower) = scmos[0], scmos[1]
        text += (f" From {sweep.TOP:.2f} to {sweep.TOP - sweep.STEP:.2f} V the SCMOS power falls to "
                 f"{lower.power / upper.power:.3f} of its value while the delay rises {lower.delay / upper.delay:.3f} "
                 "times, so their product rises.")
        if thresholds is not None:
            text += (f" The sweep starts at {sweep.TOP / thresholds.sum:.2f} times the threshold sum of SG13G2, "
                     f"where the paper's starts at {PAPER_TOP / PAPER_SUM:.2f} times its own, so the delay "
                     "already climbs at the top of the sweep.")
    return Finding("4.2", "PDP falls as the supply is lowered", verdict(len(falling), len(PAPER_STYLES)), text)


def flat_end(found):
    """The lowest supply of the unbroken run from the top at which PDD2P stays within FLAT of its top value."""
    ordered = sorted(found.items(), reverse=True)
    base = ordered[0][1].pdd2p
    end = ordered[0][0]
    for vdd, point in ordered[1:]:
        if point.pdd2p > FLAT * base:
            break
        end = vdd
    return end


def rises(found, key):
    """True when the figure rises at every step down."""
    values = [getattr(point, key) for _, point in sorted(found.items(), reverse=True)]
    return all(lower > upper for upper, lower in zip(values, values[1:]))


def pdd2p_flat(table, thresholds=None):
    ends = {name: flat_end(table[name]) for name in PAPER_STYLES}
    flat = [name for name in PAPER_STYLES if ends[name] < sweep.TOP]
    passing = [name for name in flat
               if rises({vdd: point for vdd, point in table[name].items() if vdd <= ends[name]}, "pdd2p")]
    least = {name: min(table[name], key=lambda vdd: (table[name][vdd].pdd2p, -vdd)) for name in PAPER_STYLES}
    text = (f"PDD2P is least {grouped(least, 'at ')}. It stays within {FLAT:g} times its {sweep.TOP:.2f} V "
            f"value down to {grouped(ends)}.")
    if passing:
        text += f" Below that it rises at every step down for {listing(passing)}."
    if len(flat) < len(PAPER_STYLES):
        text += (f" It rises by more than {FLAT:g} times at the first step for "
                 f"{listing(name for name in PAPER_STYLES if name not in flat)}.")
    if thresholds is not None:
        text += (f" The paper's flat range ends at {PAPER_FLAT:.1f} V, {PAPER_FLAT / PAPER_SUM:.2f} times its "
                 f"threshold sum, and the same multiple of the SG13G2 sum is "
                 f"{PAPER_FLAT / PAPER_SUM * thresholds.sum:.2f} V.")
    return Finding("4.2", "PDD2P is nearly constant down to some supply and rises below it",
                   verdict(len(passing), len(PAPER_STYLES)), text)


def scmos_best(table, devices=None):
    shared = supplies(table)
    shares = {}
    for key in ("pdp", "pdd2p"):
        shares[key] = len([vdd for vdd in shared if ranked(table, vdd, key)[0][1] == "SCMOS"]) / len(shared)
    passed = [key for key in shares if shares[key] >= ALMOST]
    text = (f"SCMOS has the least PDP of the five at {shares['pdp']:.0%} and the least PDD2P at "
            f"{shares['pdd2p']:.0%} of the {len(shared)} supplies at which at least two of them work, "
            f"{span(shared)}.")
    if REFERENCE in table:
        reference, scmos = table[REFERENCE][sweep.TOP], table["SCMOS"][sweep.TOP]
        text += (f" The kit reference is {'lower still' if reference.pdp < scmos.pdp else 'higher'}, "
                 f"{reference.pdp * 1e15:.4g} fJ against "
                 f"{scmos.pdp * 1e15:.4g} fJ at {sweep.TOP:.2f} V")
        if devices:
            text += (f", with {devices[REFERENCE].nmos_width / devices['SCMOS'].nmos_width:.2f} times the NMOS "
                     f"width of the SCMOS adder")
        text += "."
    return Finding("4.2", "SCMOS has the best PDP and PDD2P almost everywhere", verdict(len(passed), 2), text)


# ----------------------------------------------------------------------
# Conclusions, Section 5
# ----------------------------------------------------------------------

def scmos_speed_power(table):
    shared = supplies(table)
    both = [vdd for vdd in shared if ranked(table, vdd, "delay")[0][1] == "SCMOS"
            and ranked(table, vdd, "power")[0][1] == "SCMOS"]
    text = (f"SCMOS has both the least ripple delay and the least power of the five at {len(both)} of the "
            f"{len(shared)} supplies, {span(shared)}.")
    return Finding("5", "SCMOS has the best speed and power at low supply", verdict(len(both), len(shared)), text)


def gates_outperform(table):
    beaten = []
    for name in DIFFERENTIAL:
        for vdd, point in table[name].items():
            if vdd in table["SCMOS"]:
                beaten += [(name, vdd, key) for key in ("delay", "power", "pdp", "pdd2p")
                           if getattr(point, key) < getattr(table["SCMOS"][vdd], key)]
    text = "The study compares whole adders, not single gates."
    if beaten:
        text += (f" At the adder level a DCVSPG, DCVSL or PPCL figure is below SCMOS's in {len(beaten)} cases, "
                 f"the first {beaten[0][0]}'s {beaten[0][2]} at {beaten[0][1]:.2f} V.")
    else:
        text += (" At the adder level none of DCVSPG, DCVSL and PPCL beats SCMOS in ripple delay, power, PDP or "
                 "PDD2P at any supply.")
    return Finding("5", "Single DCVSPG, DCVSL or PPCL gates can outperform their SCMOS gates", OPEN, text)


def attractive_point(table, thresholds=None):
    found = table["SCMOS"]
    top = found[sweep.TOP]
    slow = [vdd for vdd in sorted(found, reverse=True) if found[vdd].delay >= SLOWER * top.delay]
    if not slow:
        return Finding("5", "Where the delay triples, the power falls by an order of magnitude", OPEN,
                       f"The SCMOS delay never reaches {SLOWER:g} times its {sweep.TOP:.2f} V value.")
    point = found[slow[0]]
    ratio = point.power / top.power
    text = (f"The SCMOS delay first reaches {SLOWER:g} times its {sweep.TOP:.2f} V value at {slow[0]:.2f} V "
            f"({point.delay / top.delay:.2f} times), where its power is {ratio:.2f} of the {sweep.TOP:.2f} V value.")
    square = (slow[0] / sweep.TOP) ** 2
    if ratio > ORDER and abs(ratio / square - 1) < 0.1:
        text += (f" At the fixed frequency of the study the power falls about as VDD squared, "
                 f"({slow[0]:.2f}/{sweep.TOP:.2f})^2 = {square:.2f}, and the delay triples already at "
                 f"{slow[0] / sweep.TOP:.2f} of the top supply, against {PAPER_POINT / PAPER_TOP:.2f} in the paper")
        text += (f", because the SG13G2 supply starts closer to its threshold sum ({thresholds.sum:.3f} V)."
                 if thresholds is not None else ".")
    return Finding("5", "Where the delay triples, the power falls by an order of magnitude",
                   HOLDS if ratio <= ORDER else FAILS, text)


# ----------------------------------------------------------------------
# All findings
# ----------------------------------------------------------------------

def judge(points, devices=None, thresholds=None):
    """Every finding of Sections 4 and 5 of the paper, from the study's figures by style."""
    table = checked(points)
    return [most_power(table), least_power(table), ppcl_double(table), little_distinction(table, devices),
            pseudo_fastest(table, devices), pseudo_edges(table), knee_near_sum(table, thresholds),
            pdp_falls(table, thresholds), pdd2p_flat(table, thresholds), scmos_best(table, devices),
            scmos_speed_power(table), gates_outperform(table), attractive_point(table, thresholds)]
