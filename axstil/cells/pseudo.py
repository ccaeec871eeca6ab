# ----------------------------------------------------------------------
# pseudo.py    Pseudo-NMOS gates: NAND2, NOR2 and inverter
# ----------------------------------------------------------------------

from axstil import template as tp
from axstil.cells import common
from axstil.cells.common import LOAD, NMOS, Channel
from axstil.cells.route import DROP
from axstil.cells.scmos import PIN, bar, beside, single
from axstil.pcells import shapes


# ----------------------------------------------------------------------
# Parts of every gate
# ----------------------------------------------------------------------

def rows(cell, channel, load):
    """Heights of the input heads and, above them, of the load's VSS head."""
    rule = cell.tech.rule
    head = rule("Cnt_a") / 2 + rule("Cnt_d")
    channel.fits(cell.name, 2 * head + rule("Gat_b"), f"the input heads and the VSS head of {load}")
    return channel.low, channel.high


def riser(cell, x):
    """Centre of the VSS riser, M1.b clear of the last pin bar at x."""
    rule = cell.tech.rule
    return shapes.snap(x + PIN / 2 + rule("M1_b") + rule("Cnt_a") / 2)


def tie(cell, nmos, column, load, x, y):
    """Puts the load's gate on VSS through a head at (x, y).

    The Metal1 runs along the foot of the NMOS VSS column to a riser right
    of every pin, so that it never crosses a pin bar.
    """
    pad = cell.tech.rule("Cnt_a") / 2
    left, _, _, top = nmos.pad(column)
    cell.metal(left, 0.0, x + pad, top)
    cell.metal(x - pad, 0.0, x + pad, y)
    cell.head(load, 0, x, y)


def output(cell, channel, nmos, n_column, load, p_column):
    """The Y bar over its NMOS column, jogged along the load's pads when its column lies elsewhere."""
    x = nmos.column(n_column)
    top = load.pad(p_column)[3]
    jogs = []
    centre = load.column(p_column)
    if abs(centre - x) > 1e-6:
        top = shapes.snap(channel.p_metal + PIN)
        jogs.append((min(centre, x) - PIN / 2, channel.p_metal, max(centre, x) + PIN / 2, top))
    cell.pin("Y", bar(x, nmos.pad(n_column)[1], top), *jogs)


def inputs(cell, nmos, channel, height, placed):
    for pin, index, x in placed:
        cell.head(nmos, index, x, height)
        cell.pin(pin, bar(x, channel.bar_low, channel.bar_high))


def width(cell, nmos, load, tie_x):
    head = cell.tech.rule("Cnt_a") / 2 + cell.tech.rule("Cnt_d")
    return common.sites(max(nmos.right, load.right, tie_x + head))


# ----------------------------------------------------------------------
# NAND2
# ----------------------------------------------------------------------

def draw_nand2(cell):
    # Y | A | n0 | B | VSS  under  Y | VSS | VDD
    rule = cell.tech.rule
    head = rule("Cnt_a") / 2 + rule("Cnt_d")
    for name in ("MN0", "MN1"):
        common.check(cell.name, cell.schematic.device(name), NMOS, cell.tech)

    # The A pin lies a drop right of the Y bar and its head sits on it, so
    # the n0 column widens until B's finger clears that head by Gat.b.
    first = cell.schematic.device("MN0")
    trial = shapes.Mos("n", first.w, first.l, 2, "101").plan(cell.tech)
    y_x = shapes.snap(tp.ACTIV_EDGE + trial.columns[0][0])
    a_x = shapes.snap(y_x + DROP)
    a_reach = max(tp.ACTIV_EDGE + trial.gates[0][1], a_x + head)
    least = trial.gates[1][0] - trial.gates[0][1]
    gap = shapes.snap(max(least, a_reach + rule("Gat_b") - (tp.ACTIV_EDGE + trial.gates[0][1])))
    nmos = cell.mos(["MN0", "MN1"], NMOS, x=tp.ACTIV_EDGE, contacts="101", gap=gap)
    load = cell.mos(["MP0"], LOAD, x=tp.ACTIV_EDGE, contacts="11")
    channel = Channel(cell.tech, nmos, load)
    low, high = rows(cell, channel, "MP0")
    b_x = shapes.snap(max(a_x + DROP, a_reach + rule("Gat_b") + head))
    tie_x = riser(cell, b_x)

    # supplies and the load's gate
    cell.supply(load, 1)
    tie(cell, nmos, 2, load, tie_x, high)

    # output and inputs
    output(cell, channel, nmos, 0, load, 0)
    inputs(cell, nmos, channel, low, [("A", 0, a_x), ("B", 1, b_x)])
    return width(cell, nmos, load, tie_x)


# ----------------------------------------------------------------------
# NOR2
# ----------------------------------------------------------------------

def draw_nor2(cell):
    # VSS | A | Y | B | VSS  under  VDD | VSS | Y
    nmos = cell.mos(["MN0", "MN1"], NMOS, x=tp.ACTIV_EDGE, contacts="111")
    load = cell.mos(["MP0"], LOAD, x=tp.ACTIV_EDGE, contacts="11")
    channel = Channel(cell.tech, nmos, load)
    low, high = rows(cell, channel, "MP0")
    y_x = nmos.column(1)
    a_x = beside(cell, nmos, 0, y_x, "left")
    b_x = beside(cell, nmos, 1, y_x, "right")
    tie_x = riser(cell, b_x)

    # supplies and the load's gate
    cell.supply(nmos, 0)
    cell.supply(load, 0)
    tie(cell, nmos, 2, load, tie_x, high)

    # output, jogged along the load's pads to its Y column, and inputs
    output(cell, channel, nmos, 1, load, 1)
    inputs(cell, nmos, channel, low, [("A", 0, a_x), ("B", 1, b_x)])
    return width(cell, nmos, load, tie_x)


# ----------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------

def draw_inv(cell):
    # Y | A | VSS  under  Y | VSS | VDD
    nmos = cell.mos(["MN0"], NMOS, x=tp.ACTIV_EDGE, contacts="11")
    load = cell.mos(["MP0"], LOAD, x=tp.ACTIV_EDGE, contacts="11")
    channel = Channel(cell.tech, nmos, load)
    low, high = rows(cell, channel, "MP0")
    y_x = nmos.column(0)
    a_x = shapes.snap(y_x + DROP)
    tie_x = riser(cell, a_x)

    # supplies and the load's gate
    cell.supply(load, 1)
    tie(cell, nmos, 1, load, tie_x, high)

    # output and input
    output(cell, channel, nmos, 0, load, 0)
    inputs(cell, nmos, channel, low, [("A", 0, a_x)])
    return width(cell, nmos, load, tie_x)


# library cells, and gates by the subcircuit names that adders call
GENERATORS = {"axs_nand2_pseudo_1": single(draw_nand2)}
GATES = {"axs_nand2_pseudo_1": draw_nand2, "axs_nor2_pseudo": draw_nor2, "axs_inv_pseudo": draw_inv}
