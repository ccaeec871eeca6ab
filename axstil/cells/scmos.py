# ----------------------------------------------------------------------
# scmos.py    SCMOS gates: NAND2, NOR2 and inverter
# ----------------------------------------------------------------------

from axstil import template as tp
from axstil.pcells import shapes
from axstil.cells import common
from axstil.cells.common import NMOS, PMOS, Builder, Channel
from axstil.cells.route import DROP

PIN     = 0.26      # pin bar width: a Via1 with its side enclosure and some play


def single(draw):
    """A library cell of one gate, as wide as its devices need."""
    def build(name, schematic):
        cell = Builder(name, schematic, height=1)
        return cell.close(draw(cell))
    return build


def beside(cell, device, index, middle, side):
    """Centre of a head beside a finger, a Metal2 drop from the output in the middle.

    The head must still overlap its finger, or the gate is refused.
    """
    left, right = device.gate(index)
    half = cell.tech.rule("Cnt_a") / 2 + cell.tech.rule("Cnt_d")
    x = middle - DROP if side == "left" else middle + DROP
    if x + half <= left + 1e-9 or x - half >= right - 1e-9:
        raise shapes.LayoutError(f"{cell.name}: the head of finger {index} misses it")
    return x


def bar(x, low, high):
    return (x - PIN / 2, low, x + PIN / 2, high)


# ----------------------------------------------------------------------
# NAND2
# ----------------------------------------------------------------------

def draw_nand2(cell):
    # VSS | B | n0 | A | Y  over  VDD | B | Y | A | VDD
    nmos = cell.mos(["MN1", "MN0"], NMOS, x=tp.ACTIV_EDGE, contacts="101")
    pmos = cell.mos(["MP1", "MP0"], PMOS, x=tp.ACTIV_EDGE, contacts="111")
    channel = Channel(cell.tech, nmos, pmos)
    channel.fits(cell.name, 0.0, "the input heads")
    cell.strap(nmos, pmos, 0)
    cell.strap(nmos, pmos, 1)

    # supplies
    cell.supply(nmos, 0)
    cell.supply(pmos, 0)
    cell.supply(pmos, 2)

    # output: the PMOS middle column drops to a jog at the NMOS pad level
    middle, right = pmos.column(1), nmos.column(2)
    jog = (middle - PIN / 2, channel.n_metal - PIN, right + PIN / 2, channel.n_metal)
    cell.pin("Y", bar(middle, jog[1], pmos.pad(1)[3]), jog)

    # inputs
    height = channel.middle()
    for pin, index, side in (("B", 0, "left"), ("A", 1, "right")):
        x = beside(cell, nmos, index, middle, side)
        cell.head(nmos, index, x, height)
        cell.pin(pin, bar(x, channel.bar_low, channel.bar_high))
    return common.sites(max(nmos.right, pmos.right))


# ----------------------------------------------------------------------
# NOR2
# ----------------------------------------------------------------------

def draw_nor2(cell):
    # VSS | B | Y | A | VSS  under  VDD | B | p0 | A | Y
    nmos = cell.mos(["MN1", "MN0"], NMOS, x=tp.ACTIV_EDGE, contacts="111")
    pmos = cell.mos(["MP1", "MP0"], PMOS, x=tp.ACTIV_EDGE, contacts="101")
    channel = Channel(cell.tech, nmos, pmos)
    channel.fits(cell.name, 0.0, "the input heads")
    cell.strap(nmos, pmos, 0)
    cell.strap(nmos, pmos, 1)

    # supplies
    cell.supply(nmos, 0)
    cell.supply(nmos, 2)
    cell.supply(pmos, 0)

    # output: the NMOS middle column rises to a jog at the PMOS pad level
    middle, right = nmos.column(1), pmos.column(2)
    jog = (middle - PIN / 2, channel.p_metal, right + PIN / 2, channel.p_metal + PIN)
    cell.pin("Y", bar(middle, nmos.pad(1)[1], jog[3]), jog)

    # inputs
    height = channel.middle()
    for pin, index, side in (("B", 0, "left"), ("A", 1, "right")):
        x = beside(cell, nmos, index, middle, side)
        cell.head(nmos, index, x, height)
        cell.pin(pin, bar(x, channel.bar_low, channel.bar_high))
    return common.sites(max(nmos.right, pmos.right))


# ----------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------

def draw_inv(cell):
    nmos = cell.mos(["MN0"], NMOS, x=tp.ACTIV_EDGE, contacts="11")
    pmos = cell.mos(["MP0"], PMOS, x=tp.ACTIV_EDGE, contacts="11")
    channel = Channel(cell.tech, nmos, pmos)
    channel.fits(cell.name, 0.0, "the input head")
    cell.strap(nmos, pmos, 0)

    # supplies
    cell.supply(nmos, 0)
    cell.supply(pmos, 0)

    # output and input
    cell.pin("Y", bar(nmos.column(1), nmos.pad(1)[1], pmos.pad(1)[3]))
    x = beside(cell, nmos, 0, nmos.column(1), "left")
    cell.head(nmos, 0, x, channel.middle())
    cell.pin("A", bar(x, channel.bar_low, channel.bar_high))
    return common.sites(max(nmos.right, pmos.right))


# library cells, and gates by the subcircuit names that adders call
GENERATORS = {"axs_nand2_scmos_1": single(draw_nand2)}
GATES = {"axs_nand2_scmos_1": draw_nand2, "axs_nor2_scmos": draw_nor2, "axs_inv_scmos": draw_inv}
