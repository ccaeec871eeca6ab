# ----------------------------------------------------------------------
# adders.py    Cells built from rows of each style's gates
# ----------------------------------------------------------------------

import klayout.db as db

from axstil import template as tp
from axstil import cells as library
from axstil.cells import route
from axstil.cells.common import Builder
from axstil.pcells import shapes

# Gates of each row, left to right, by instance name of the schematic.
# The nets come from the schematic's instance lines.
SCMOS = (["XPN", "XQN", "XQ", "XP", "XRN", "XCO"],
         ["XTN", "XUN", "XVN", "XV", "XS"])
DCVSL = (["XP", "XQ", "XR", "XCO"],
         ["XT", "XU", "XV", "XS"])
DCVSPG = (["XP", "XQ", "XIA", "XR", "XIA_N", "XIB_N", "XCO"],
          ["XT", "XIB", "XICI", "XICI_N", "XU", "XS", "XV"])
DCVSPG_GATE = (["XIA", "XIB", "XG", "XIB_N", "XIA_N"],)
PPCL = DCVSL
PSEUDO = SCMOS

# A net that spans both rows crosses the middle rail in GatPoly, through a
# gap in the n+ tap, between two contacted heads as close to the rail as
# their Metal1 allows. Metal2 and Metal3 never cross a rail band.
HEAD_Y      = 3.20      # head centre from the outer VSS rail: its pad 0.18 under the VDD rail
PAD         = (0.26, 0.36)  # M1.d at a Via1 landing
TAP_GAP     = 0.24      # n+ tap cut back this far either side of a crossing
PITCH       = 0.48      # crossings apart: two heads and Gat.b
SCAN        = 0.01
SPACERS     = 8         # sites added, one at a time, when a placement will not route


def build(name, schematic, rows):
    failures = []
    for extra in range(SPACERS + 1):
        try:
            return attempt(name, schematic, rows, extra)
        except route.RouteError as error:
            failures.append(str(error))
    raise shapes.LayoutError(f"{name}: no placement routes with up to {SPACERS} spare sites; "
                             f"last: {failures[-1]}")


def attempt(name, schematic, rows, extra):
    cell = Builder(name, schematic, height=len(rows))

    # gates, with spare sites spread over the gaps of both rows
    ends = []
    for row, instances in enumerate(rows):
        x, gaps = 0.0, spread(extra, len(instances) - 1)
        for index, instance in enumerate(instances):
            part = cell.part(instance, x, row)
            x += library.gate(part.schematic.name)(part) * tp.SITE_WIDTH
            if index < len(instances) - 1:
                x += gaps[index] * tp.SITE_WIDTH
        ends.append(x)
    count = round(max(ends) / tp.SITE_WIDTH)
    width = shapes.snap(count * tp.SITE_WIDTH)

    # terminals of every net, in the frame of their own row
    terminals = [{}, {}]
    for net, groups in cell.terminals.items():
        for group in groups:
            row = 1 if group[0].center().y > tp.ROW_HEIGHT else 0
            boxes = [local(box, row) for box in group]
            terminals[row].setdefault(net, []).append(route.Terminal(net, boxes))

    # crossings for the nets in both rows
    chosen = {}
    crossing = [net for net in terminals[0] if net in terminals[1]]
    if crossing:
        spans = {net: [span(terminals[row][net]) for row in (0, 1)] for net in crossing}
        landings = [(net, landing[0], landing[1]) for row in (0, 1) for net, found in terminals[row].items()
                    for terminal in found for landing in terminal.landings]
        chosen = route.assign(spans, route.places(free(cell, width)), landings, PITCH)
    for net, x in chosen.items():
        for row in (0, 1):
            pad = (x - PAD[0] / 2, HEAD_Y - PAD[1] / 2, x + PAD[0] / 2, HEAD_Y + PAD[1] / 2)
            terminals[row][net].append(route.Terminal(net, [pad]))

    # Metal2 and Metal3 of each row
    routers = []
    for row in range(len(rows)):
        router = route.Row(width)
        router.route_all({net: found for net, found in terminals[row].items() if len(found) > 1})
        routers.append(router)

    # drawing
    for net, x in sorted(chosen.items(), key=lambda item: item[1]):
        draw_crossing(cell, x)
    ports = [port for port in cell.schematic.ports if port not in ("VDD", "VSS")]
    for row, router in enumerate(routers):
        draw_row(cell, router, row, ports)
    cell.close(count, gaps=[(x - TAP_GAP, x + TAP_GAP) for x in chosen.values()])
    # A port that the cell routes is offered to the block's router on its
    # Metal2 only. Its Metal1 and Metal3 stay obstructions, because a router
    # wire beside an in-cell Metal3 row, 0.41 um from the next, left a notch
    # (M3.b), and every extra pin shape costs pin-access time.
    routed = {net for router in routers for net, _ in router.metal2}
    for port in ports:
        if port in routed:
            cell.pins.setdefault(port, []).extend(box for router in routers
                                                  for net, box in router.metal2 if net == port)
        else:
            cell.expose(port)
    cell.crossings = chosen
    cell.tracks = [sorted(router.tracks) for router in routers]
    return cell


def spread(extra, gaps):
    """Spare sites over the gaps between gates, outer gaps first."""
    counts = [0] * max(gaps, 1)
    order = sorted(range(len(counts)), key=lambda index: abs(index - (len(counts) - 1) / 2), reverse=True)
    for k in range(extra):
        counts[order[k % len(counts)]] += 1
    return counts


def local(box, row):
    """A box of the cell in the frame of its row, measured from the row's outer VSS rail."""
    if row == 0:
        return (box.left, box.bottom, box.right, box.top)
    height = 2 * tp.ROW_HEIGHT
    return (box.left, height - box.top, box.right, height - box.bottom)


def placed(box, row):
    return local(db.DBox(*box), row) if row == 1 else box


def span(terminals):
    return (min(terminal.span[0] for terminal in terminals), max(terminal.span[1] for terminal in terminals))


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def free(cell, width):
    """x intervals where a crossing clears every gate in both rows."""
    rule = cell.tech.rule
    regions = {}
    for name in ("Activ", "GatPoly", "Metal1"):
        index = cell.layout.layer(*cell.tech.layers[name])
        regions[name] = db.Region(cell.top.begin_shapes_rec(index))
    dbu = cell.layout.dbu
    poly_half = rule("Cnt_a") / 2 + rule("Cnt_d")
    keep = [("GatPoly", rule("Gat_b")), ("Activ", max(rule("Gat_d"), rule("Cnt_e") - rule("Cnt_d"))),
            ("Metal1", rule("M1_b"))]
    low, high = TAP_GAP, width - TAP_GAP
    intervals, start = [], None
    steps = int(round((high - low) / SCAN))
    for k in range(steps + 1):
        x = shapes.snap(low + k * SCAN)
        clear = True
        for name, space in keep:
            for row in (0, 1):
                if name == "Metal1":
                    box = (x - PAD[0] / 2, HEAD_Y - PAD[1] / 2, x + PAD[0] / 2, HEAD_Y + PAD[1] / 2)
                else:
                    box = (x - poly_half, HEAD_Y - poly_half, x + poly_half, tp.ROW_HEIGHT)
                x1, y1, x2, y2 = placed(box, row)
                probe = db.Region(db.Box(round((x1 - space) / dbu), round((y1 - space) / dbu),
                                         round((x2 + space) / dbu), round((y2 + space) / dbu)))
                if not (regions[name] & probe).is_empty():
                    clear = False
                    break
            if not clear:
                break
        if clear and start is None:
            start = x
        if not clear and start is not None:
            intervals.append((start, shapes.snap(x - SCAN)))
            start = None
    if start is not None:
        intervals.append((start, high))
    return intervals


def draw_crossing(cell, x):
    poly = cell.tech.rule("Gat_a") / 2
    for row in (0, 1):
        y = HEAD_Y if row == 0 else 2 * tp.ROW_HEIGHT - HEAD_Y
        cell.contact(x, y)
        cell.metal(x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
    cell.poly(x - poly, HEAD_Y, x + poly, 2 * tp.ROW_HEIGHT - HEAD_Y)


# ----------------------------------------------------------------------
# Metal2 and Metal3
# ----------------------------------------------------------------------

def draw_row(cell, router, row, ports):
    canvas = cell.canvas
    dbu = cell.layout.dbu
    close = round(route.SPACE / 2 / dbu)
    for layer, wires in (("Metal2", router.metal2), ("Metal3", router.metal3)):
        for net in sorted({net for net, _ in wires}):
            # drops of one net closer than Mn.b are joined, so that no notch is left between them
            region = db.Region()
            for other, box in wires:
                if other == net:
                    x1, y1, x2, y2 = placed(box, row)
                    region.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
            region = region.merged().sized(close).merged().sized(-close)
            canvas.region(layer, region)
            if net in ports and layer == "Metal2":
                canvas.region(f"{layer}.pin", region)
                for polygon in region.each():
                    centre = polygon.bbox().center()
                    if not polygon.inside(centre):
                        centre = polygon.each_point_hull().__next__()
                    canvas.text(f"{layer}.text", net, centre.x * dbu, centre.y * dbu)
    half = route.CUT / 2
    for net, layer, x, y in router.vias:
        x1, y1, x2, y2 = placed((x - half, y - half, x + half, y + half), row)
        canvas.box(layer, x1, y1, x2, y2)


def full_adder_scmos(name, schematic):
    return build(name, schematic, SCMOS)


def full_adder_dcvsl(name, schematic):
    return build(name, schematic, DCVSL)


def full_adder_dcvspg(name, schematic):
    return build(name, schematic, DCVSPG)


def full_adder_ppcl(name, schematic):
    return build(name, schematic, PPCL)


def full_adder_pseudo(name, schematic):
    return build(name, schematic, PSEUDO)


def gate_dcvspg(name, schematic):
    return build(name, schematic, DCVSPG_GATE)


GENERATORS = {"axs_fa_scmos_1": full_adder_scmos, "axs_fa_dcvsl_1": full_adder_dcvsl,
              "axs_fa_dcvspg_1": full_adder_dcvspg, "axs_fa_ppcl_1": full_adder_ppcl,
              "axs_fa_pseudo_1": full_adder_pseudo, "axs_and2_dcvspg_1": gate_dcvspg}
