# ----------------------------------------------------------------------
# dcvsl.py    DCVSL gates: AND/NAND
# ----------------------------------------------------------------------

from axstil.cells import common
from axstil.cells.common import LOAD, NMOS, Channel
from axstil.cells.route import DROP
from axstil.cells.scmos import PIN, single
from axstil.pcells import shapes

LOADS_X = 0.33      # puts the Y drain of the loads on a site column
N0_GAP  = 0.35      # uncontacted n0 column of the series pair, Gat.b plus margin


def draw_and2(cell):
    rule = cell.tech.rule
    head = rule("Cnt_a") / 2 + rule("Cnt_d")
    pad = rule("Cnt_a") / 2
    space, poly_space, poly = rule("M1_b"), rule("Gat_b"), rule("Gat_a")

    # loads: Y | gX | VDD | gY | X
    loads = cell.mos(["MP1", "MP0"], LOAD, x=LOADS_X, contacts="111")
    y_bar = loads.column(0)
    gy_left, gy_right = loads.gate(1)
    gy_x = shapes.snap(min(loads.centre(1), gy_left + head))

    # Trees: Y | A | n0 | B | VSS | B_N | X | A_N | VSS. Their X column
    # carries the Metal1 that joins X to its load and to the gX contact, so
    # it sits clear of the gY head and its finger. The input pins lie a
    # Metal2 drop apart, so that the Metal2 to each pin in a full adder
    # clears its neighbours.
    trial = shapes.Mos("n", 0.30, 0.13, 4, "10111", N0_GAP).plan(cell.tech)
    x_column = trial.columns[3][0]
    bars, heads = {}, {}
    for name, offset in (("A_N", DROP), ("B_N", -DROP), ("B", -2 * DROP), ("A", -3 * DROP)):
        bars[name] = (offset - PIN / 2, offset + PIN / 2)
    fingers = [tuple(edge - x_column for edge in gate) for gate in trial.gates]
    order = ("A", "B", "B_N", "A_N")

    # each head as near its pin bar as Gat.b to the fingers beside it and
    # M1.b to the X Metal1 and the next pin allow
    bound = -(pad + space + pad)
    for index in (2, 1, 0):
        name = order[index]
        low_x = fingers[index - 1][1] + poly_space + head if index else fingers[index][1] - head
        high_x = min(bound, fingers[index][1] + head)
        target = (bars[name][0] + bars[name][1]) / 2
        heads[name] = shapes.snap(min(max(target, low_x), high_x))
        bound = min(heads[name] - 2 * head - poly_space, bars[name][0] - space - pad)
    low_x = max(pad + space + pad, fingers[2][1] + poly_space + head)
    target = (bars["A_N"][0] + bars["A_N"][1]) / 2
    heads["A_N"] = shapes.snap(min(max(target, low_x), fingers[3][1] + head))
    x_x = shapes.snap(max(gy_x + 2 * head + poly_space, gy_right + poly_space + head,
                          y_bar + PIN / 2 + space - bars["A"][0], y_bar + DROP - (bars["A"][0] + PIN / 2)))
    nmos = cell.mos(["MN0", "MN1", "MN3", "MN2"], NMOS, x=shapes.snap(x_x - x_column),
                    contacts="10111", gap=N0_GAP)
    channel = Channel(cell.tech, nmos, loads)

    # heights: input heads, the gX poly under the gY finger, then the gY head
    low = channel.low
    gx_y = shapes.snap(low + head + poly_space + poly / 2)
    gy_y = shapes.snap(gx_y + poly / 2 + poly_space + head)
    channel.fits(cell.name, gy_y - low, "the input heads and the cross-coupling")

    # supplies
    cell.supply(nmos, 2)
    cell.supply(nmos, 4)
    cell.supply(loads, 1)

    # cross-coupling: gY by a head on Y's Metal1, gX by GatPoly to a contact on X's
    cell.head(loads, 1, gy_x, gy_y)
    gx_left, gx_right = loads.gate(0)
    cell.poly(gx_left, gx_y - poly / 2, gx_right, loads.bottom)
    cell.poly(gx_left, gx_y - poly / 2, x_x + poly / 2, gx_y + poly / 2)
    cell.poly(x_x - poly / 2, gx_y - poly / 2, x_x + poly / 2, gy_y)
    cell.contact(x_x, gy_y)

    # outputs
    y_pad, p_y = nmos.pad(0), loads.pad(0)
    cell.pin("Y", (y_bar - PIN / 2, y_pad[1], y_bar + PIN / 2, p_y[3]),
             (min(y_bar - PIN / 2, y_pad[0]), y_pad[1], max(y_bar + PIN / 2, y_pad[2]), y_pad[3]),
             (y_bar - PIN / 2, gy_y - PIN / 2, gy_x + pad, gy_y + PIN / 2))
    x_pad, p_x = nmos.pad(3), loads.pad(2)
    run = (min(x_x, loads.column(2)) - pad, p_x[1],
           max(x_x + rule("V1_a") / 2 + rule("V1_c1"), loads.column(2) + pad), p_x[1] + PIN)
    above = shapes.snap(low + rule("Cnt_a") / 2 + rule("M1_c1") + space)
    cell.pin("X", run, (x_pad[0], x_pad[1], x_pad[2], above), (x_x - PIN / 2, above, x_x + PIN / 2, run[3]))

    # inputs, under the Metal1 that joins Y to the gY head
    top = gy_y - PIN / 2 - space
    for pin, index in (("A", 0), ("B", 1), ("B_N", 2), ("A_N", 3)):
        left, right = nmos.gate(index)
        x = shapes.snap(x_x + heads[pin])
        if x + head < left + 1e-9 or x - head > right - 1e-9:
            raise shapes.LayoutError(f"{cell.name}: the {pin} head misses its finger")
        cell.head(nmos, index, x, low)
        cell.pin(pin, (x_x + bars[pin][0], channel.bar_low, x_x + bars[pin][1], top))
    return common.sites(max(nmos.right, loads.right, run[2], x_x + bars["A_N"][1]))


GENERATORS = {"axs_and2_dcvsl_1": single(draw_and2)}
GATES = {"axs_and2_dcvsl_1": draw_and2}
