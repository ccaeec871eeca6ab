# ----------------------------------------------------------------------
# dcvspg.py    DCVSPG gates: AND/NAND
# ----------------------------------------------------------------------

from axstil import template as tp
from axstil.cells import common
from axstil.cells.common import LOAD, NMOS, Channel
from axstil.cells.route import DROP
from axstil.cells.scmos import PIN
from axstil.pcells import shapes


def draw_and2(cell):
    rule = cell.tech.rule
    head = rule("Cnt_a") / 2 + rule("Cnt_d")
    pad = rule("Cnt_a") / 2
    space, poly_space, poly = rule("M1_b"), rule("Gat_b"), rule("Gat_a")
    row = head + poly_space + poly / 2      # one poly row above a head or a bar

    # pass devices: A | B | X | B_N | B, then B_N | B_N | Y | B | A_N
    left = cell.mos(["MN0", "MN1"], NMOS, x=tp.ACTIV_EDGE, contacts="111")
    x_x = left.column(1)

    # loads: X | gY | VDD | gX | Y, their X drain over the X column
    loads = cell.mos(["MP0", "MP1"], LOAD, x=shapes.snap(x_x - (left.column(0) - left.x)), contacts="111")
    gx_left, gx_right = loads.gate(1)
    gx_x = shapes.snap(min(loads.centre(1), gx_left + head))

    # The Y column sits right of the gX head and its finger by a head and
    # Gat.b, so that the Metal1 from the gX head to X never meets Y's and
    # the gY contact on it clears the gX poly.
    trial = shapes.Mos("n", 0.30, 0.13, 2, "111").plan(cell.tech)
    y_offset = trial.columns[1][0]
    y_x = shapes.snap(max(left.right + rule("Act_b") + y_offset, gx_x + 2 * head + poly_space,
                          gx_right + poly_space + head,
                          left.column(2) + DROP + (trial.columns[1][0] - trial.columns[0][0])))
    right = cell.mos(["MN3", "MN2"], NMOS, x=shapes.snap(y_x - y_offset), contacts="111")
    channel = Channel(cell.tech, left, loads)

    # heights: B_N poly and head, B poly and head, gY poly, gX head
    b_n_y = channel.low
    b_y = shapes.snap(b_n_y + row)
    gy_y = shapes.snap(b_y + row)
    gx_y = shapes.snap(gy_y + row)
    channel.fits(cell.name, gx_y - b_n_y, "the B and B_N joins and the cross-coupling")

    # supplies
    cell.supply(loads, 1)

    # B_N: both its gates in GatPoly, and its source by a head on that poly.
    # The head lies too close to the right finger to leave the notch between
    # them open, so the poly is filled out to the finger (Gat.b).
    b_n_x = right.column(0)
    for device, index in ((left, 1), (right, 0)):
        first, last = device.gate(index)
        cell.poly(first, device.top, last, b_n_y + poly / 2)
    cell.poly(left.gate(1)[0], b_n_y - poly / 2, right.gate(0)[1], b_n_y + poly / 2)
    cell.poly(b_n_x, b_n_y - head, right.gate(0)[1], b_n_y + head)
    cell.contact(b_n_x, b_n_y)

    # B: both its gates in GatPoly over the B_N join, its source by a head
    b_x = left.column(2)
    for device, index in ((left, 0), (right, 1)):
        first, last = device.gate(index)
        cell.poly(first, device.top, last, b_y + poly / 2)
    cell.poly(left.gate(0)[0], b_y - poly / 2, right.gate(1)[1], b_y + poly / 2)
    cell.contact(b_x, b_y)

    # cross-coupling: gX by a head on X's Metal1, gY by GatPoly to a contact on Y's
    cell.head(loads, 1, gx_x, gx_y)
    gy_left, gy_right = loads.gate(0)
    cell.poly(gy_left, gy_y - poly / 2, gy_right, loads.bottom)
    cell.poly(gy_left, gy_y - poly / 2, y_x + poly / 2, gy_y + poly / 2)
    cell.contact(y_x, gy_y)

    # outputs
    p_x, p_y = loads.pad(0), loads.pad(2)
    cell.pin("X", (x_x - PIN / 2, left.pad(1)[1], x_x + PIN / 2, p_x[3]),
             (x_x - PIN / 2, gx_y - PIN / 2, gx_x + pad, gx_y + PIN / 2))
    jog = (min(y_x, loads.column(2)) - PIN / 2, p_y[1], max(y_x, loads.column(2)) + PIN / 2, p_y[1] + PIN)
    cell.pin("Y", (y_x - PIN / 2, right.pad(1)[1], y_x + PIN / 2, jog[3]), jog)

    # inputs, each on its diffusion column
    top = shapes.snap(gx_y + PIN / 2)
    a_pad, a_n_pad = left.pad(0), right.pad(2)
    cell.pin("A", (left.column(0) - PIN / 2, a_pad[1], left.column(0) + PIN / 2, top))
    cell.pin("A_N", (right.column(2) - PIN / 2, a_n_pad[1], right.column(2) + PIN / 2, top))
    cell.pin("B", (b_x - PIN / 2, left.pad(2)[1], b_x + PIN / 2, b_y + PIN / 2))
    cell.pin("B_N", (b_n_x - PIN / 2, right.pad(0)[1], b_n_x + PIN / 2, b_n_y + PIN / 2))
    return common.sites(max(right.right, loads.right, jog[2]))


# the library cell is this gate behind input inverters (adders.py)
GATES = {"axs_and2_dcvspg": draw_and2}
