# ----------------------------------------------------------------------
# ppcl.py    PPCL gates: AND/NAND
# ----------------------------------------------------------------------

from axstil import template as tp
from axstil.cells import common
from axstil.cells.common import LOAD, NMOS
from axstil.cells.dcvsl import N0_GAP
from axstil.cells.scmos import PIN, single
from axstil.pcells import shapes

# Every input of a PPCL gate drives a pull-down and a push-up device. The
# two NMOS networks lie in two strips, the pull-down on the NMOS band and
# the push-up in the PMOS half of the row under the VDD rail, on the same
# four fingers, so that each input is one GatPoly line with one head. The
# NWell and the pSD band are cut away around the upper strip; the loads sit
# beside it in the NWell.
WELL_SPACE = 0.31   # NW.d: NWell to N+Activ, and NW.c: NWell around P+Activ
TIE_WELL   = 0.24   # NW.e: NWell around the n+ tie under the VDD rail
WELL_WIDTH = 0.62   # NW.a, for the NWell left of the cut
HEAD_PAD   = 0.36   # input head Metal1 of M1.d area with a Via1 on it (V1.a + 2 V1.c1)
CUT_BELOW  = 0.05   # the cut starts under the NWell and pSD edges, leaving no sliver


def draw_and2(cell):
    rule = cell.tech.rule
    half = rule("Cnt_a") / 2 + rule("Cnt_d")          # half a head in GatPoly
    pad = rule("Cnt_a") / 2                           # half a contact column's Metal1
    space, wire = rule("M1_b"), rule("M1_a")

    # The NWell left of the cut keeps NW.a with what lies past the cell edge.
    left = shapes.snap(max(tp.ACTIV_EDGE, WELL_WIDTH - tp.NWELL_BEYOND + WELL_SPACE))

    # pull-down: VSS | A_N | X | B_N | VSS | B | n2 | A | Y
    pull = cell.mos(["MN0", "MN1", "MN3", "MN2"], NMOS, x=left, contacts="11101", gap=N0_GAP)
    low = pull.metal_top

    # Heights over the pull-down, each M1.b above the last: X from the
    # pull-down (xb), the input heads, Y from the push-up (yt) with the gY
    # head on it, X from the push-up (xt), then the push-up's contacts.
    xb_y = shapes.snap(low + space + wire / 2)
    head_y = shapes.snap(xb_y + wire / 2 + space + HEAD_PAD / 2)
    yt_y = shapes.snap(head_y + HEAD_PAD / 2 + space + wire / 2)
    xt_y = shapes.snap(yt_y + rule("Cnt_a") / 2 + rule("M1_c1") + space + wire / 2)

    # push-up: VDD | A_N | Y | B_N | VDD | B | n1 | A | X, on the same fingers
    first = cell.schematic.device("MN6")
    trial = shapes.Mos("n", first.w, first.l, 4, "11101", N0_GAP)
    rows = trial.contact_rows(cell.tech)
    push_y = shapes.snap(xt_y + wire / 2 + space - rows[0] + rule("M1_c1"))
    push = cell.mos(["MN6", "MN7", "MN5", "MN4"], NMOS, x=left, contacts="11101", gap=N0_GAP, y=push_y)
    well_top = shapes.snap(push.top + WELL_SPACE)
    tie = tp.ROW_HEIGHT - tp.TAP_HEIGHT / 2 - TIE_WELL
    if well_top > tie + 1e-9:
        raise shapes.LayoutError(
            f"{cell.name}: the push-up NMOS reach y = {push.top:.3f} um and need the NWell cut to "
            f"{well_top:.3f} um (NW.d), above {tie:.3f} um where the NWell must enclose the VDD tie "
            f"(NW.e); the pull-down and push-up widths together are too wide for one row")
    for index in range(4):
        if pull.gate(index) != push.gate(index):
            raise shapes.LayoutError(f"{cell.name}: fingers {index} of the two NMOS strips do not line up")

    # The cut: no NWell and no pSD band within WELL_SPACE of the upper strip.
    cut_left, cut_right = shapes.snap(left - WELL_SPACE), shapes.snap(push.right + WELL_SPACE)
    cell.cut("NWell", cut_left, tp.NWELL_BOTTOM - CUT_BELOW, cut_right, well_top)
    cell.cut("pSD", cut_left, tp.PSD_BAND[0] - CUT_BELOW, cut_right, tp.PSD_BAND[1] + CUT_BELOW)

    # loads in the NWell right of the cut: VDD | gY | X, then VDD | gX | Y
    mp0 = cell.mos(["MP0"], LOAD, x=shapes.snap(cut_right + WELL_SPACE), contacts="11")
    mp1 = cell.mos(["MP1"], LOAD, x=shapes.snap(mp0.right + rule("Act_b")), contacts="11")
    x_x, y_x = mp0.column(1), mp1.column(1)
    load_pad = min(mp0.pad(1)[1], mp1.pad(1)[1])
    if xt_y + wire / 2 + space > load_pad + 1e-9 or xt_y + half + rule("Cnt_e") > mp1.bottom + 1e-9:
        raise shapes.LayoutError(
            f"{cell.name}: the loads reach down to y = {mp1.bottom:.3f} um and leave no room for the gX "
            f"head and the X wiring at {xt_y:.3f} um under them (M1.b, Cnt.e)")

    # supplies
    cell.supply(pull, 0)
    cell.supply(pull, 2)
    for device in (push,):
        for index in (0, 2):
            x1, y1, x2, _ = device.pad(index)
            cell.metal(x1, y1, x2, tp.ROW_HEIGHT)
    cell.supply(mp0, 0)
    cell.supply(mp1, 0)

    # Each input: one head between the X wire of the pull-down and the Y
    # wire of the push-up, and its finger carried on up to the push-up.
    inputs = {}
    for pin, index in (("A_N", 0), ("B_N", 1), ("B", 2), ("A", 3)):
        x = pull.centre(index)
        cell.head(pull, index, x, head_y)
        first_x, last_x = pull.gate(index)
        cell.poly(first_x, head_y, last_x, push.bottom)
        inputs[pin] = (x - PIN / 2, head_y - HEAD_PAD / 2, x + PIN / 2, head_y + HEAD_PAD / 2)

    # gY runs down from its load to a head on Y from the push-up and one on
    # Y from the pull-down; gX reaches a head on X from the push-up. Each
    # head keeps M1.b from the output column beside it.
    gy_left, gy_right = mp0.gate(0)
    gy_x = shapes.snap(min(mp0.centre(0), x_x - PIN / 2 - space - pad))
    yb_y = shapes.snap(low - rule("Cnt_a") / 2 - rule("M1_c1"))
    cell.poly(gy_left, yb_y - half, gy_right, mp0.bottom)
    cell.poly(gy_x - half, yb_y - half, gy_right, yb_y + half)
    cell.poly(gy_x - half, yt_y - half, gy_right, yt_y + half)
    cell.contact(gy_x, yb_y)
    cell.contact(gy_x, yt_y)
    gx_x = shapes.snap(min(mp1.centre(0), y_x - PIN / 2 - space - pad))
    cell.head(mp1, 0, gx_x, xt_y)

    # X: up from the pull-down, down from the push-up, and down from its load
    c1, c4 = pull.column(1), push.column(4)
    x_b = (c1 - pad, xb_y - wire / 2, x_x + PIN / 2, xb_y + wire / 2)
    x_t = (c4 - pad, xt_y - wire / 2, gx_x + pad, xt_y + wire / 2)
    cell.metal(c1 - pad, low - wire, c1 + pad, xb_y)
    cell.metal(c4 - pad, xt_y, c4 + pad, push.pad(4)[1] + wire)
    cell.pin("X", (x_x - PIN / 2, x_b[1], x_x + PIN / 2, mp0.pad(1)[1] + wire), x_b, x_t)

    # Y: along the pull-down's row to its load, and from the push-up to gY
    y_b = (pull.column(4) - pad, yb_y - rule("Cnt_a") / 2 - rule("M1_c1"), y_x + PIN / 2, low)
    cell.pin("Y", (y_x - PIN / 2, y_b[1], y_x + PIN / 2, mp1.pad(1)[1] + wire), y_b)
    y1 = push.column(1)
    cell.metal(y1 - pad, yt_y - wire / 2, y1 + pad, push.pad(1)[1] + wire)
    cell.metal(y1 - pad, yt_y - wire / 2, gy_x + pad, yt_y + wire / 2)

    for pin, box in inputs.items():
        cell.pin(pin, box)
    return common.sites(mp1.right)


GENERATORS = {"axs_and2_ppcl_1": single(draw_and2)}
GATES = {"axs_and2_ppcl_1": draw_and2}
