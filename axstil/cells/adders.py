# ----------------------------------------------------------------------
# adders.py    Double-height full adders built from each style's gates
# ----------------------------------------------------------------------

from axstil import template as tp
from axstil.cells import dcvsl, route, scmos
from axstil.cells.common import Builder

# instance, gate, site offset, row, pins to nets
SCMOS = [
    ("XPN", scmos.draw_nand2, 0, 0, {"A": "A", "B": "B", "Y": "P_N"}),
    ("XQN", scmos.draw_nor2, 4, 0, {"A": "A", "B": "B", "Y": "Q_N"}),
    ("XQ", scmos.draw_inv, 8, 0, {"A": "Q_N", "Y": "Q"}),
    ("XP", scmos.draw_inv, 11, 0, {"A": "P_N", "Y": "P"}),
    ("XRN", scmos.draw_nand2, 14, 0, {"A": "CI", "B": "Q", "Y": "R_N"}),
    ("XCO", scmos.draw_nand2, 18, 0, {"A": "R_N", "B": "P_N", "Y": "CO"}),
    ("XTN", scmos.draw_nand2, 0, 1, {"A": "CI", "B": "P", "Y": "T_N"}),
    ("XUN", scmos.draw_nor2, 4, 1, {"A": "CI", "B": "Q", "Y": "U_N"}),
    ("XV", scmos.draw_nor2, 8, 1, {"A": "CO", "B": "U_N", "Y": "V"}),
    ("XVN", scmos.draw_inv, 12, 1, {"A": "V", "Y": "V_N"}),
    ("XS", scmos.draw_nand2, 15, 1, {"A": "T_N", "B": "V_N", "Y": "S"}),
]


def rails(a, b):
    """Pins of one DCVSL AND/NAND gate: inputs a and b with their complements."""
    return {"A": a, "A_N": complement(a), "B": b, "B_N": complement(b)}


def complement(net):
    return net[:-2] if net.endswith("_N") else f"{net}_N"


DCVSL = [
    ("XP", dcvsl.draw_and2, 0, 0, {**rails("A", "B"), "X": "P", "Y": "P_N"}),
    ("XQ", dcvsl.draw_and2, 7, 0, {**rails("A_N", "B_N"), "X": "Q_N", "Y": "Q"}),
    ("XR", dcvsl.draw_and2, 14, 0, {**rails("CI", "Q"), "X": "R", "Y": "R_N"}),
    ("XCO", dcvsl.draw_and2, 21, 0, {**rails("R_N", "P_N"), "X": "CO_N", "Y": "CO"}),
    ("XT", dcvsl.draw_and2, 0, 1, {**rails("CI", "P"), "X": "T", "Y": "T_N"}),
    ("XU", dcvsl.draw_and2, 7, 1, {**rails("CI_N", "Q_N"), "X": "U_N", "Y": "U"}),
    ("XV", dcvsl.draw_and2, 14, 1, {**rails("CO_N", "U"), "X": "V", "Y": "V_N"}),
    ("XS", dcvsl.draw_and2, 21, 1, {**rails("T_N", "V_N"), "X": "S_N", "Y": "S"}),
]


def build(name, schematic, sites, placement):
    cell = Builder(name, schematic, height=2, sites=sites)
    for instance, draw, offset, row, nets in placement:
        draw(cell.part(instance, offset * tp.SITE_WIDTH, row, nets))
    cell.rails()

    # nets between parts, in Metal2 columns and Metal3 rows
    router = route.Router(cell.width, 2 * tp.ROW_HEIGHT)
    router.route_all(cell.terminals)
    ports = [port for port in cell.schematic.ports if port not in ("VDD", "VSS")]
    for net in sorted(cell.terminals):
        router.draw(cell.canvas, net, pin=net in ports)
    for port in ports:
        cell.expose(port)
        router.label(cell.canvas, port)
    return cell


def full_adder_scmos(name, schematic):
    return build(name, schematic, 22, SCMOS)


def full_adder_dcvsl(name, schematic):
    return build(name, schematic, 28, DCVSL)


GENERATORS = {"axs_fa_scmos_1": full_adder_scmos, "axs_fa_dcvsl_1": full_adder_dcvsl}
