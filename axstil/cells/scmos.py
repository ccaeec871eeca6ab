# ----------------------------------------------------------------------
# scmos.py    SCMOS cells: NAND2
# ----------------------------------------------------------------------

from axstil.cells.common import Builder


def nand2(name, schematic):
    cell = Builder(name, schematic, height=1, sites=4)
    draw_nand2(cell)
    return cell


def draw_nand2(cell):
    # devices, left gate B and right gate A
    nmos = cell.mos(["MN1", "MN0"], 0.30, contacts="101")
    pmos = cell.mos(["MP1", "MP0"], 0.30, contacts="111")
    cell.strap(nmos, pmos, 0)
    cell.strap(nmos, pmos, 1)

    # supplies
    x1, y1, x2, y2 = nmos.pad(0)
    cell.metal(x1, 0.0, x2, y2)
    for column in (0, 2):
        x1, y1, x2, y2 = pmos.pad(column)
        cell.metal(x1, y1, x2, 3.78)
    cell.rails()

    # output
    x1, y1, x2, y2 = pmos.pad(1)
    cell.metal(x1, y1, x2, y2)
    nx1, ny1, nx2, ny2 = nmos.pad(2)
    cell.pin("Y", (0.83, 0.95, 1.09, y2), (0.83, 0.95, 1.60, 1.21), (1.34, ny1, 1.60, 1.21))

    # inputs
    cell.head(nmos, 0, 0.53, 1.58)
    cell.head(nmos, 1, 1.40, 1.78)
    cell.pin("B", (0.36, 1.00, 0.65, 2.15))
    cell.pin("A", (1.27, 1.40, 1.67, 2.15))


GENERATORS = {"axs_nand2_scmos_1": nand2}


# ----------------------------------------------------------------------
# Gates used only inside the SCMOS full adder
# ----------------------------------------------------------------------

def draw_nor2(cell):
    # devices, left gate B and right gate A
    nmos = cell.mos(["MN1", "MN0"], 0.30, contacts="111")
    pmos = cell.mos(["MP1", "MP0"], 0.30, contacts="101")
    cell.strap(nmos, pmos, 0)
    cell.strap(nmos, pmos, 1)

    # supplies
    for column in (0, 2):
        x1, y1, x2, y2 = nmos.pad(column)
        cell.metal(x1, 0.0, x2, y2)
    x1, y1, x2, y2 = pmos.pad(0)
    cell.metal(x1, y1, x2, 3.78)
    cell.rails()

    # output
    nx1, ny1, nx2, ny2 = nmos.pad(1)
    px1, py1, px2, py2 = pmos.pad(2)
    cell.metal(nx1, ny1, nx2, ny2)
    cell.pin("Y", (0.83, ny1, 1.09, 2.40), (0.83, 2.14, 1.60, 2.40), (1.34, 2.14, 1.60, py2))

    # inputs
    cell.head(nmos, 0, 0.53, 1.58)
    cell.head(nmos, 1, 1.40, 1.45)
    cell.pin("B", (0.36, 0.96, 0.65, 2.30))
    cell.pin("A", (1.27, 0.96, 1.56, 1.96))


def draw_inv(cell):
    nmos = cell.mos(["MN0"], 0.30, contacts="11")
    pmos = cell.mos(["MP0"], 0.30, contacts="11")
    cell.strap(nmos, pmos, 0)

    # supplies
    x1, y1, x2, y2 = nmos.pad(0)
    cell.metal(x1, 0.0, x2, y2)
    x1, y1, x2, y2 = pmos.pad(0)
    cell.metal(x1, y1, x2, 3.78)
    cell.rails()

    # output and input
    nx1, ny1, nx2, ny2 = nmos.pad(1)
    px1, py1, px2, py2 = pmos.pad(1)
    cell.metal(px1, py1, px2, py2)
    cell.pin("Y", (0.83, ny1, 1.09, py2))
    cell.head(nmos, 0, 0.53, 1.58)
    cell.pin("A", (0.36, 0.96, 0.65, 2.30))
