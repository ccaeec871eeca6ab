# ----------------------------------------------------------------------
# route.py    Metal2 and Metal3 router inside a cell's rows
# ----------------------------------------------------------------------

from dataclasses import dataclass, field

from axstil import template as tp
from axstil.pcells import shapes

CUT       = 0.19      # Via1 and Via2
CUT_SPACE = 0.22      # Via1 and Via2 (V1.b, Vn.b)
WIDTH     = 0.20      # Metal2 and Metal3 (Mn.a)
SPACE     = 0.21      # Metal2 and Metal3 (Mn.b)
ENDCAP    = 0.05      # metal past a via at a wire end (V1.c1, Vn.c1)
SIDE      = 0.01      # Metal1 beside a Via1 across its landing (V1.c)
LENGTH    = 0.73      # Metal2 and Metal3 of 0.20 um pass Mn.d (0.144 um2) after snapping
EDGE      = 0.105     # metal from the cell edge, half of Mn.b for the neighbour

# Every row keeps Metal2 and Metal3 off its rails, where the power grid of a
# block drops via stacks (Metal2 pad 0.29 um, Metal3 pad 0.20 um tall).
M2_BAND = 0.145 + SPACE
M3_BAND = 0.100 + SPACE

# Metal3 tracks of one row, as distances from its outer VSS rail, in the order
# in which they are taken. They sit at Mn.a + Mn.b pitch against the rail
# bands, because each one closes platform tracks. The Metal2 under a Via2
# is a pad with its endcaps to the sides, so the outer tracks sit only
# half a wire from the band.
TRACKS = (0.455, 3.325, 0.865, 2.915, 1.275, 2.505, 1.685, 2.095)

DROP    = 0.455    # drops this far apart clear Mn.b between a Via2 pad and a bar


class RouteError(Exception):
    pass


# ----------------------------------------------------------------------
# Terminals and wires, in the coordinates of one row
# ----------------------------------------------------------------------

@dataclass
class Terminal:
    """Metal1 of one net in one row, with the places where a Via1 can land."""
    net: str
    boxes: list
    landings: list = field(default_factory=list)

    def __post_init__(self):
        low, high = M2_BAND + CUT / 2 + ENDCAP, tp.ROW_HEIGHT - M2_BAND - CUT / 2 - ENDCAP
        for x1, y1, x2, y2 in self.boxes:
            for across, along in ((SIDE, ENDCAP), (ENDCAP, SIDE)):
                left, right = x1 + CUT / 2 + across, x2 - CUT / 2 - across
                bottom, top = max(y1 + CUT / 2 + along, low), min(y2 - CUT / 2 - along, high)
                if left <= right + 1e-9 and bottom <= top + 1e-9:
                    self.landings.append((shapes.snap(left), shapes.snap(right),
                                          shapes.snap(bottom), shapes.snap(top)))
        if not self.landings:
            raise RouteError(f"net {self.net}: a pin at {self.boxes[0]} has no room for a Via1")

    def choices(self, track):
        """Via1 places for a wire to a track, nearest first."""
        found = []
        for left, right, bottom, top in self.landings:
            y = shapes.snap(min(max(track, bottom), top))
            steps = max(2, int((right - left) / 0.05))
            for k in range(steps + 1):
                x = shapes.snap(left + (right - left) * k / steps)
                found.append((abs(y - track), abs(x - (left + right) / 2), x, y))
        return [(x, y) for _, _, x, y in sorted(set(found))]

    @property
    def span(self):
        return min(box[0] for box in self.boxes), max(box[2] for box in self.boxes)


def drop(x, via, track):
    """Metal2 from a Via1 at (x, via) to a Via2 at (x, track): a bar, at least LENGTH long, and a pad."""
    if via <= track:
        low, high = via - CUT / 2 - ENDCAP, track + WIDTH / 2
    else:
        low, high = track - WIDTH / 2, via + CUT / 2 + ENDCAP
    if high - low < LENGTH:
        middle = min(max((low + high) / 2, M2_BAND + LENGTH / 2), tp.ROW_HEIGHT - M2_BAND - LENGTH / 2)
        low, high = min(low, middle - LENGTH / 2), max(high, middle + LENGTH / 2)
    bar = (shapes.snap(x - WIDTH / 2), shapes.snap(low), shapes.snap(x + WIDTH / 2), shapes.snap(high))
    pad = (shapes.snap(x - CUT / 2 - ENDCAP), shapes.snap(track - WIDTH / 2),
           shapes.snap(x + CUT / 2 + ENDCAP), shapes.snap(track + WIDTH / 2))
    return [bar, pad]


def horizontal(x1, x2, y, width):
    left, right = x1 - CUT / 2 - ENDCAP, x2 + CUT / 2 + ENDCAP
    if right - left < LENGTH:
        middle = min(max((left + right) / 2, EDGE + LENGTH / 2), width - EDGE - LENGTH / 2)
        left, right = middle - LENGTH / 2, middle + LENGTH / 2
    return (shapes.snap(left), shapes.snap(y - WIDTH / 2), shapes.snap(right), shapes.snap(y + WIDTH / 2))


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def apart(first, second, space=SPACE):
    """True when two boxes keep the spacing in x or in y."""
    return (first[0] >= second[2] + space - 1e-9 or second[0] >= first[2] + space - 1e-9 or
            first[1] >= second[3] + space - 1e-9 or second[1] >= first[3] + space - 1e-9)


# ----------------------------------------------------------------------
# One row
# ----------------------------------------------------------------------

class Row:
    """Routes the nets of one row, each on one Metal3 track with Metal2 drops to its pins.

    Every pin first gets one Via1 column, and the columns of different nets
    lie a drop apart, so that no two drops can meet. Tracks are then filled
    one at a time from the rail bands inwards, each with the nets that fit
    on it taken by their left end, as a channel router's left-edge pass does.
    """

    def __init__(self, width):
        self.width = width
        self.metal2 = []            # (net, box)
        self.metal3 = []            # (net, box)
        self.vias = []              # (net, layer, x, y)
        self.tracks = set()

    def columns(self, nets):
        """One Via1 column and its landings per pin, the pins with least choice placed first."""
        picked = {}
        pins = [(net, index, terminal) for net in nets for index, terminal in enumerate(nets[net])]
        pins.sort(key=lambda pin: (sum(landing[1] - landing[0] for landing in pin[2].landings), pin[0], pin[1]))
        for net, index, terminal in pins:
            taken = [x for (other, _), (x, _) in picked.items() if other != net]
            own = [x for (other, _), (x, _) in picked.items() if other == net]
            shared = {x for x in own if any(left - 1e-9 <= x <= right + 1e-9 for left, right, _, _ in terminal.landings)}
            options = sorted({x for x, _ in terminal.choices(0.0)} | shared)

            # Two columns of one net either share their vias or keep the
            # via space, because vias that partly overlap merge into a cut
            # of the wrong size (Vn.a).
            apart = [x for x in options if all(abs(x - other) >= DROP - 1e-9 for other in taken)]
            good = [x for x in apart
                    if all(abs(x - other) < 1e-9 or abs(x - other) >= CUT + CUT_SPACE - 1e-9 for other in own)]
            if not apart:
                raise RouteError(f"net {net}: every Via1 place of a pin at x {terminal.span[0]:.3f} um "
                                 f"lies within {DROP} um of another net's")
            if not good:
                raise RouteError(f"net {net}: every Via1 place of a pin at x {terminal.span[0]:.3f} um "
                                 f"lies within {CUT + CUT_SPACE:.2f} um of its own net's, with no place to share")
            middle = sum(terminal.span) / 2
            x = min(good, key=lambda value: (abs(value - middle), value))
            reach = [(bottom, top) for left, right, bottom, top in terminal.landings if left - 1e-9 <= x <= right + 1e-9]
            picked[(net, index)] = (x, reach)
        return picked

    def fits(self, box, wires):
        if box[0] < EDGE - 1e-9 or box[2] > self.width - EDGE + 1e-9:
            return False
        return all(apart(box, placed) for _, placed in wires)

    def attempt(self, net, pins, track, end):
        """Drops and a run on one track for a net, or None."""
        metal2, vias, xs = [], [], []
        for x, reach in pins:
            y = min((min(max(track, bottom), top) for bottom, top in reach), key=lambda value: abs(value - track))
            y = shapes.snap(y)
            metal2 += drop(x, y, track)
            vias += [(net, "Via1", x, y), (net, "Via2", x, track)]
            xs.append(x)
        run = horizontal(min(xs), max(xs), track, self.width)
        if run[0] < end + SPACE - 1e-9 or not self.fits(run, self.metal3):
            return None
        if not all(box[0] >= EDGE - 1e-9 and box[2] <= self.width - EDGE + 1e-9 for box in metal2):
            return None
        return metal2, run, vias

    def route_all(self, nets):
        """Routes {net: terminals}; raises RouteError naming the nets left over."""
        picked = self.columns(nets)
        pins = {net: [picked[(net, index)] for index in range(len(nets[net]))] for net in nets}
        self.metal2, self.metal3, self.vias, self.tracks = [], [], [], set()
        pending = sorted(nets, key=lambda net: (min(x for x, _ in pins[net]), net))
        for track in TRACKS:
            end = -1.0
            for net in list(pending):
                found = self.attempt(net, pins[net], track, end)
                if not found:
                    continue
                metal2, run, vias = found
                self.metal2 += [(net, box) for box in metal2]
                self.metal3.append((net, run))
                self.vias += vias
                self.tracks.add(track)
                pending.remove(net)
                end = run[2]
            if not pending:
                return
        raise RouteError(f"net {pending[0]}: no Metal3 track is free along its {len(nets[pending[0]])} pins, "
                         f"and {len(pending) - 1} more nets are left over")


def left(terminals):
    return min(terminal.span[0] for terminal in terminals)


# ----------------------------------------------------------------------
# Crossings of the middle rail
# ----------------------------------------------------------------------

def assign(nets, places, landings=(), pitch=0.48):
    """Gives each net that spans both rows one crossing, least added wire first.

    nets maps a net to its x span in each row; places are the x where a
    crossing fits; landings are (net, left, right) of the Via1 places of
    every pin. Crossings keep pitch apart, and a crossing must leave every
    pin of another net a Via1 place a drop away.
    """

    def cost(net, x):
        return sum(max(0.0, left - x, x - right) for left, right in nets[net])

    def clear(net, x):
        for other, left, right in landings:
            if other == net:
                continue
            # a bar pin keeps its middle; a pin with room along it can move off
            if right - left < 2 * EDGE:
                if abs(x - (left + right) / 2) < DROP - 1e-9:
                    return False
            elif right - DROP + 1e-9 < x < left + DROP - 1e-9:
                return False
        return True

    def best(net, taken):
        free = [x for x in places if clear(net, x) and all(abs(x - other) >= pitch - 1e-9 for other in taken)]
        if not free:
            raise RouteError(f"{len(nets)} nets cross the middle rail and there is no room for "
                             f"a crossing of net {net}")
        return min(free, key=lambda x: (cost(net, x), x))

    # the nets with the fewest clear places choose first
    names = sorted(nets, key=lambda net: (sum(1 for x in places if clear(net, x)), net))
    chosen = {}
    for net in names:
        chosen[net] = best(net, chosen.values())

    # each crossing moved to its best place given the others, a fixed number of rounds
    for _ in range(4):
        for net in names:
            others = [x for other, x in chosen.items() if other != net]
            chosen[net] = best(net, others)
    return chosen


def places(intervals, step=0.01):
    """Every x on the free intervals, on a fine grid."""
    found = []
    for left, right in sorted(intervals):
        count = int((right - left) / step + 1e-6)
        found += [shapes.snap(left + k * step) for k in range(count + 1)]
    return found
