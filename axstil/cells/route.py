# ----------------------------------------------------------------------
# route.py    Metal2 and Metal3 maze router inside a cell
# ----------------------------------------------------------------------

import heapq

import klayout.db as db


PITCH_X = 0.48          # Metal2 runs vertically on the site grid
PITCH_Y = 0.42          # Metal3 runs horizontally on the row track grid
VIA = 0.19              # Via1 and Via2
ENDCAP = 0.05           # metal beyond a via at a wire end
SIDE = 0.01             # Metal1 beside a Via1 across a pin bar
WIDTH = {0: 0.22, 1: 0.20}
STUB = 0.66             # Metal2 length at a lone via stack, for the least area
VIA_COST = 3
CROSS_COST = 4          # Metal2 over another net's pin access
ATTEMPTS = 12
LAYERS = ("Metal2", "Metal3")


class RouteError(Exception):
    pass


class Router:
    """Connects the groups of each net over a grid of Metal2 columns and Metal3 rows.

    A group is a list of Metal1 boxes that the cell already joins. A net is
    routed when all of its groups are joined. Each node holds one net, and the
    nodes next to it along its wire are kept free of other nets so that wire
    ends keep their spacing.
    """

    def __init__(self, width, height):
        self.columns = range(1, round(width / PITCH_X))
        self.rows = range(1, round(height / PITCH_Y))
        self.owner = {}
        self.paths = {}
        self.pins = {}

    def access(self, group):
        nodes = set()
        half = VIA / 2
        for box in group:
            for i in self.columns:
                for j in self.rows:
                    x, y = i * PITCH_X, j * PITCH_Y
                    for across, along in ((SIDE, ENDCAP), (ENDCAP, SIDE)):
                        need = db.DBox(x - half - across, y - half - along, x + half + across, y + half + along)
                        if box.contains(need.p1) and box.contains(need.p2):
                            nodes.add((i, j))
        return nodes

    def free(self, net, node):
        layer, i, j = node
        if i not in self.columns or j not in self.rows:
            return False
        if self.owner.get(node, net) != net:
            return False
        neighbours = ((layer, i, j - 1), (layer, i, j + 1)) if layer == 0 else ((layer, i - 1, j), (layer, i + 1, j))
        return all(self.owner.get(other, net) == net for other in neighbours)

    def crowds(self, net, node):
        """True when Metal2 here would take or fence off another net's pin access."""
        _, i, j = node
        return any(self.pins.get((i, row), {net}) - {net} for row in (j - 1, j, j + 1))

    def search(self, net, sources, targets):
        goal = {(0, i, j) for i, j in targets}
        if not goal:
            raise RouteError(f"net {net}: a pin has no Via1 access on the grid")

        def estimate(node):
            return min(abs(node[1] - g[1]) + abs(node[2] - g[2]) for g in goal)

        queue = [(estimate(node), 0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        cost = {node: 0 for node in sources}
        came = {}
        while queue:
            _, spent, node = heapq.heappop(queue)
            if spent > cost.get(node, float("inf")):
                continue
            if node in goal:
                path = [node]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path
            layer, i, j = node
            steps = [((layer, i, j - 1), 1), ((layer, i, j + 1), 1)] if layer == 0 else \
                    [((layer, i - 1, j), 1), ((layer, i + 1, j), 1)]
            steps.append(((1 - layer, i, j), VIA_COST))
            for other, weight in steps:
                if not self.free(net, other):
                    continue
                if other[0] == 0 and self.crowds(net, other):
                    weight += CROSS_COST
                total = spent + weight
                if total < cost.get(other, float("inf")):
                    cost[other] = total
                    came[other] = node
                    heapq.heappush(queue, (total + estimate(other), total, other))
        return None

    def route(self, net, groups):
        accesses = [sorted(self.access(group)) for group in groups]
        for group, nodes in zip(groups, accesses):
            if not nodes:
                raise RouteError(f"net {net}: a pin at {group[0]} has no Via1 access on the grid")
        tree = {(0, i, j) for i, j in accesses[0] if self.free(net, (0, i, j))}
        if not tree:
            raise RouteError(f"net {net}: every access of its first pin is taken")
        first = min(tree)
        tree = {first}
        vias = {first}
        remaining = list(range(1, len(groups)))
        while remaining:
            best = None
            for index in remaining:
                path = self.search(net, tree, accesses[index])
                if path and (best is None or len(path) < len(best[1])):
                    best = (index, path)
            if best is None:
                raise RouteError(f"net {net}: no path to its remaining pins")
            index, path = best
            vias.add(path[0])
            tree.update(path)
            for node in path:
                self.owner[node] = net
            remaining.remove(index)
        self.owner[first] = net
        self.paths[net] = (tree, vias)

    def route_all(self, nets):
        """Routes {net: groups}, moving a net that fails to the front and starting again."""
        order = sorted(nets, key=lambda net: (spread(nets[net]), net))
        for net, groups in nets.items():
            for group in groups:
                for node in self.access(group):
                    self.pins.setdefault(node, set()).add(net)
        failures = []
        for _ in range(ATTEMPTS):
            self.owner, self.paths = {}, {}
            try:
                for net in order:
                    self.route(net, nets[net])
                return order
            except RouteError as error:
                failures.append(str(error))
                failed = str(error).split(":")[0].removeprefix("net ")
                order.remove(failed)
                order.insert(0, failed)
        raise RouteError(f"no order of {len(order)} nets routes; last: {failures[-1]}")

    # ------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------

    def draw(self, canvas, net, pin=False):
        tree, vias = self.paths[net]
        half = VIA / 2
        for layer, name in enumerate(LAYERS):
            nodes = {(i, j) for lay, i, j in tree if lay == layer}
            for start, end in runs(nodes, vertical=layer == 0):
                (i1, j1), (i2, j2) = start, end
                x1, y1, x2, y2 = i1 * PITCH_X, j1 * PITCH_Y, i2 * PITCH_X, j2 * PITCH_Y
                extra = half + ENDCAP
                width = WIDTH[layer] / 2
                if layer == 0:
                    if start == end:
                        extra = STUB / 2
                    box = (x1 - width, y1 - extra, x1 + width, y2 + extra)
                else:
                    if start == end:
                        raise RouteError(f"net {net}: a lone Metal3 node at {start}")
                    box = (x1 - extra, y1 - width, x2 + extra, y1 + width)
                canvas.box(name, *box)
                if pin:
                    canvas.box(f"{name}.pin", *box)
        for layer, i, j in vias:
            x, y = i * PITCH_X, j * PITCH_Y
            canvas.box("Via1", x - half, y - half, x + half, y + half)
        for layer, i, j in tree:
            if layer == 1 and (0, i, j) in tree:
                x, y = i * PITCH_X, j * PITCH_Y
                canvas.box("Via2", x - half, y - half, x + half, y + half)

    def label(self, canvas, net):
        """A label of the net on every straight run of its wiring."""
        tree, _ = self.paths[net]
        for layer, name in enumerate(LAYERS):
            nodes = {(i, j) for lay, i, j in tree if lay == layer}
            for (i, j), _ in runs(nodes, vertical=layer == 0):
                canvas.text(f"{name}.text", net, i * PITCH_X, j * PITCH_Y)


def runs(nodes, vertical):
    """Maximal straight runs of grid nodes, as (start, end) pairs."""
    found = []
    for node in sorted(nodes):
        i, j = node
        previous = (i, j - 1) if vertical else (i - 1, j)
        if previous in nodes:
            continue
        end = node
        while True:
            following = (end[0], end[1] + 1) if vertical else (end[0] + 1, end[1])
            if following not in nodes:
                break
            end = following
        found.append((node, end))
    return found


def spread(groups):
    boxes = [box for group in groups for box in group]
    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    bottom = min(box.bottom for box in boxes)
    top = max(box.top for box in boxes)
    return (right - left) + (top - bottom)
