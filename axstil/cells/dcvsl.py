# ----------------------------------------------------------------------
# dcvsl.py    DCVSL cells: AND/NAND
# ----------------------------------------------------------------------

from axstil.cells.common import Builder


def and2(name, schematic):
    cell = Builder(name, schematic, height=1, sites=7)
    draw_and2(cell)
    return cell


def draw_and2(cell):
    # NMOS trees share one strip: Y A n0 B VSS B_N X A_N VSS
    nmos = cell.mos(["MN0", "MN1", "MN3", "MN2"], 0.555, contacts="10111", gap=0.35)

    # loads: Y gX VDD gY X
    pmos = cell.mos(["MP1", "MP0"], 0.33, contacts="111")

    # supplies
    for column in (2, 4):
        x1, y1, x2, y2 = nmos.pad(column)
        cell.metal(x1, 0.0, x2, y2)
    x1, y1, x2, y2 = pmos.pad(1)
    cell.metal(x1, y1, x2, 3.78)
    cell.rails()

    # cross-coupling: gY by Metal1 from Y, gX by GatPoly to X
    cell.head(pmos, 1, 1.50, 2.62)
    gate_left, gate_right = pmos.gate(0)
    cell.poly(gate_left, 2.05, gate_right, pmos.bottom)
    cell.poly(gate_left, 2.05, 3.03, 2.25)
    cell.contact(2.88, 2.15)

    # outputs
    y_pad, x_pad = nmos.pad(0), nmos.pad(3)
    cell.pin("Y", (0.35, y_pad[1], 0.61, 3.28), (0.35, y_pad[1], y_pad[2], y_pad[3]),
             (0.35, 2.49, 1.58, 2.75))
    x1, y1, x2, y2 = pmos.pad(2)
    cell.pin("X", (2.75, 0.96, 3.01, 3.28), (x_pad[0], x_pad[1], x_pad[2], 1.22),
             (x_pad[0], 0.96, 3.01, 1.22), (x1, y1, 3.01, y2))

    # inputs, heads staggered so that neighbouring heads clear Gat.b
    cell.head(nmos, 0, 0.96, 1.10)
    cell.head(nmos, 1, 1.44, 1.10)
    cell.head(nmos, 2, 1.95, 1.60)
    cell.head(nmos, 3, 2.46, 1.60)
    cell.pin("A", (0.83, 0.96, 1.09, 2.30))
    cell.pin("B", (1.31, 0.96, 1.57, 2.30))
    cell.pin("B_N", (1.79, 1.40, 2.05, 2.30))
    cell.pin("A_N", (2.29, 1.40, 2.56, 2.30))


GENERATORS = {"axs_and2_dcvsl_1": and2}
