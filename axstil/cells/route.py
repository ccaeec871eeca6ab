# ----------------------------------------------------------------------
# route.py    Metal2 and Metal3 router inside a double-height cell
# ----------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

from axstil import template as tp
from axstil.pcells import shapes

CUT     = 0.19      # Via1 and Via2
WIDTH   = 0.20      # Metal2 and Metal3 (Mn.a)
SPACE   = 0.21      # Metal2 and Metal3 (Mn.b)
ENDCAP  = 0.05      # metal past a via at a wire end (V1.c1, Vn.c1)
SIDE    = 0.01      # Metal1 beside a Via1 across its landing (V1.c)
LENGTH  = 0.73      # Metal2 and Metal3 of 0.20 um pass Mn.d (0.144 um2) after snapping
EDGE    = 0.105     # metal from the cell edge, half of Mn.b for the neighbour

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

SEARCH  = 4000     # track placements tried before a row is given up
CHOICES = 400      # Via1 places tried for one net on one track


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
            steps = max(1, int((right - left) / 0.1))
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
    """Routes the nets of one row, each on one Metal3 track with Metal2 drops to its pins."""

    def __init__(self, width):
        self.width = width
        self.metal2 = []            # (net, box)
        self.metal3 = []            # (net, box)
        self.vias = []              # (net, layer, x, y)
        self.tracks = set()
        self.landings = []          # (net, landing) of every pin, to keep drops off them

    def crowds(self, net, bar):
        """How many Via1 landings of other nets a Metal2 bar fences off."""
        count = 0
        for other, (left, right, bottom, top) in self.landings:
            if other == net:
                continue
            reach = (left - WIDTH / 2, bottom - CUT / 2 - ENDCAP, right + WIDTH / 2, top + CUT / 2 + ENDCAP)
            if not apart(bar, reach):
                count += 1
        return count

    def fits(self, net, box, wires):
        if box[0] < EDGE - 1e-9 or box[2] > self.width - EDGE + 1e-9:
            return False
        for other, placed in wires:
            if apart(box, placed):
                continue
            # the same net may overlap itself on one column, never sit beside it
            if other == net and overlap(box, placed):
                continue
            return False
        return True

    def attempt(self, net, terminals, track):
        """Drops and a run on one track for a net, or None; Via1 places are searched per pin."""
        choices = []
        for terminal in terminals:
            options = [(x, y, drop(x, y, track)) for x, y in terminal.choices(track)]
            options.sort(key=lambda option: self.crowds(net, option[2][0]))
            choices.append(options)
        budget = [CHOICES]

        def pick(index, metal2, vias, xs):
            if index == len(choices):
                run = horizontal(min(xs), max(xs), track, self.width)
                if self.fits(net, run, self.metal3):
                    return metal2, run, vias
                return None
            wires = self.metal2 + [(net, placed) for placed in metal2]
            for x, y, boxes in choices[index]:
                budget[0] -= 1
                if budget[0] < 0:
                    return None
                if all(self.fits(net, box, wires) for box in boxes):
                    found = pick(index + 1, metal2 + boxes,
                                 vias + [(net, "Via1", x, y), (net, "Via2", x, track)], xs + [x])
                    if found:
                        return found
            return None

        return pick(0, [], [], [])

    def options(self):
        """Tracks to try for the next net: those in use first, then fresh ones that keep the pitch."""
        used = [track for track in TRACKS if track in self.tracks]
        fresh = [track for track in TRACKS if track not in self.tracks
                 and all(abs(track - other) >= WIDTH + SPACE - 1e-9 for other in self.tracks)]
        return used + fresh

    def commit(self, net, track, found):
        metal2, run, vias = found
        self.metal2 += [(net, box) for box in metal2]
        self.metal3.append((net, run))
        self.vias += vias
        self.tracks.add(track)

    def undo(self, net, track, found):
        metal2, run, vias = found
        del self.metal2[len(self.metal2) - len(metal2):]
        self.metal3.pop()
        del self.vias[len(self.vias) - len(vias):]
        if not any(abs((box[1] + box[3]) / 2 - track) < 1e-9 for _, box in self.metal3):
            self.tracks.discard(track)

    def route_all(self, nets):
        """Routes {net: terminals} by a depth-first search over tracks, nets taken by their left end.

        The search stops after SEARCH placements, so a placement that will
        not route fails in a bounded time.
        """
        order = sorted(nets, key=lambda net: (left(nets[net]), net))
        self.landings = [(net, landing) for net in nets for terminal in nets[net] for landing in terminal.landings]
        self.metal2, self.metal3, self.vias, self.tracks = [], [], [], set()
        budget = [SEARCH]
        deepest = [0]

        def place(index):
            if index == len(order):
                return True
            deepest[0] = max(deepest[0], index)
            net = order[index]
            for track in self.options():
                found = self.attempt(net, nets[net], track)
                if not found:
                    continue
                budget[0] -= 1
                if budget[0] < 0:
                    return False
                self.commit(net, track, found)
                if place(index + 1):
                    return True
                self.undo(net, track, found)
            return False

        if not place(0):
            stuck = order[deepest[0]]
            reason = "search limit reached" if budget[0] < 0 else "every track tried"
            raise RouteError(f"net {stuck}: no Metal3 track reaches its {len(nets[stuck])} pins ({reason})")
        return order


def left(terminals):
    return min(terminal.span[0] for terminal in terminals)


# ----------------------------------------------------------------------
# Crossings of the middle rail
# ----------------------------------------------------------------------

def assign(nets, slots):
    """Gives each net that spans both rows one crossing, least added wire first.

    nets maps a net to its x span in each row; slots are crossing x places.
    """
    if len(slots) < len(nets):
        raise RouteError(f"{len(nets)} nets cross the middle rail and there are {len(slots)} crossings")

    def cost(net, x):
        return sum(max(0.0, left - x, x - right) for left, right in nets[net])

    names = sorted(nets, key=lambda net: -sum(right - left for left, right in nets[net]))
    chosen, free = {}, list(slots)
    for net in names:
        best = min(free, key=lambda x: (cost(net, x), x))
        chosen[net] = best
        free.remove(best)

    # pairwise exchanges until no swap shortens the wiring
    improved = True
    while improved:
        improved = False
        for first, second in itertools.combinations(names, 2):
            a, b = chosen[first], chosen[second]
            if cost(first, b) + cost(second, a) < cost(first, a) + cost(second, b) - 1e-9:
                chosen[first], chosen[second] = b, a
                improved = True
        for net in names:
            for x in list(free):
                if cost(net, x) < cost(net, chosen[net]) - 1e-9:
                    free.append(chosen[net])
                    free.remove(x)
                    chosen[net] = x
                    improved = True
    return chosen


def spaced(intervals, pitch):
    """Crossing places on the free x intervals, at least pitch apart."""
    places = []
    for left, right in sorted(intervals):
        x = left
        if places and x < places[-1] + pitch:
            x = places[-1] + pitch
        while x <= right + 1e-9:
            places.append(shapes.snap(x))
            x += pitch
    return places
