# ----------------------------------------------------------------------
# library.py    Cells, logic styles and the kit reference adder
# ----------------------------------------------------------------------

from dataclasses import dataclass, field, replace


@dataclass
class CellInfo:
    name: str
    style: str
    height: int
    inputs: list
    functions: dict
    legal: str = ""
    supplies: list = field(default_factory=lambda: ["VDD", "VSS"])
    inner: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return list(self.functions)


SUM = "A ^ B ^ CI"
CARRY = "(A & B) | (B & CI) | (A & CI)"

# outputs of every full adder, the single-ended ones without the _N rails
ADDER = {"S": SUM, "S_N": f"!({SUM})", "CO": CARRY, "CO_N": f"!({CARRY})"}
SINGLE_ADDER = {"S": SUM, "CO": CARRY}

# gate outputs inside the differential full adders, for the level benches
INNER_FA = {
    "P": "A & B", "P_N": "!(A & B)",
    "Q": "A | B", "Q_N": "!(A | B)",
    "R": "(A | B) & CI", "R_N": "!((A | B) & CI)",
    "T": "A & B & CI", "T_N": "!(A & B & CI)",
    "U": "A | B | CI", "U_N": "!(A | B | CI)",
    "V": f"!({CARRY}) & (A | B | CI)", "V_N": f"!(!({CARRY}) & (A | B | CI))",
}

# input inverters of the DCVSPG cells, each the rail opposite to its pin
INNER_DCVSPG = {"IA": "A", "IA_N": "!A", "IB": "B", "IB_N": "!B"}
INNER_DCVSPG_FA = {**INNER_DCVSPG, "ICI": "CI", "ICI_N": "!CI", **INNER_FA}

# gate outputs inside the single-ended full adders, for the level benches
INNER_SINGLE_FA = {
    "P_N": "!(A & B)", "P": "A & B",
    "Q_N": "!(A | B)", "Q": "A | B",
    "R_N": "!((A | B) & CI)",
    "T_N": "!(A & B & CI)",
    "U_N": "!(A | B | CI)",
    "V": f"!({CARRY}) & (A | B | CI)", "V_N": f"!(!({CARRY}) & (A | B | CI))",
}

# functions are Verilog expressions of the inputs
CELLS = [
    CellInfo("axs_nand2_scmos_1", "SCMOS", 1, ["A", "B"], {"Y": "!(A & B)"}),
    CellInfo("axs_and2_dcvsl_1", "DCVSL", 1, ["A", "A_N", "B", "B_N"],
             {"X": "A & B", "Y": "!(A & B)"}, legal="(A ^ A_N) & (B ^ B_N)"),
    CellInfo("axs_fa_scmos_1", "SCMOS", 2, ["A", "B", "CI"], dict(SINGLE_ADDER)),
    CellInfo("axs_fa_dcvsl_1", "DCVSL", 2, ["A", "A_N", "B", "B_N", "CI", "CI_N"], dict(ADDER),
             legal="(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)", inner=INNER_FA),
    CellInfo("axs_and2_dcvspg_1", "DCVSPG", 1, ["A", "A_N", "B", "B_N"],
             {"X": "A & B", "Y": "!(A & B)"}, legal="(A ^ A_N) & (B ^ B_N)", inner=INNER_DCVSPG),
    CellInfo("axs_fa_dcvspg_1", "DCVSPG", 2, ["A", "A_N", "B", "B_N", "CI", "CI_N"], dict(ADDER),
             legal="(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)", inner=INNER_DCVSPG_FA),
    CellInfo("axs_and2_ppcl_1", "PPCL", 1, ["A", "A_N", "B", "B_N"],
             {"X": "A & B", "Y": "!(A & B)"}, legal="(A ^ A_N) & (B ^ B_N)"),
    CellInfo("axs_fa_ppcl_1", "PPCL", 2, ["A", "A_N", "B", "B_N", "CI", "CI_N"], dict(ADDER),
             legal="(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)", inner=INNER_FA),
    CellInfo("axs_nand2_pseudo_1", "pseudo-NMOS", 1, ["A", "B"], {"Y": "!(A & B)"}),
    CellInfo("axs_fa_pseudo_1", "pseudo-NMOS", 2, ["A", "B", "CI"], dict(SINGLE_ADDER),
             inner=INNER_SINGLE_FA),
]

BY_NAME = {cell.name: cell for cell in CELLS}


def names():
    return [cell.name for cell in CELLS]


def get(name):
    if name not in BY_NAME:
        raise KeyError(f"cell {name} is not in the library")
    return BY_NAME[name]


def complements(pins):
    """True pin to complement pin, for the pins that come in pairs (A and A_N)."""
    return {pin: f"{pin}_N" for pin in pins if f"{pin}_N" in pins}


# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------

KIT = {cell.name: cell for cell in [
    CellInfo("sg13g2_inv_1",   "kit", 1, ["A"],      {"Y": "!A"}),
    CellInfo("sg13g2_nand2_1", "kit", 1, ["A", "B"], {"Y": "!(A & B)"}),
    CellInfo("sg13g2_nor2_1",  "kit", 1, ["A", "B"], {"Y": "!(A | B)"}),
]}

INVERTER = "sg13g2_inv_1"


# ----------------------------------------------------------------------
# Kit reference adder
# ----------------------------------------------------------------------

# gate for gate the SCMOS adder, so it has that adder's pins and functions
REFERENCE_ADDER = replace(BY_NAME["axs_fa_scmos_1"], name="axs_reference_fa", style="reference")

# one bit as (kit cell, instance suffix, input nets, output net); a, b, ci, s and co are its ports
REFERENCE_GATES = [
    ("sg13g2_nand2_1", "nand_pn", ["a", "b"],     "p_n"),
    ("sg13g2_nor2_1",  "nor_qn",  ["a", "b"],     "q_n"),
    ("sg13g2_inv_1",   "inv_q",   ["q_n"],        "q"),
    ("sg13g2_inv_1",   "inv_p",   ["p_n"],        "p"),
    ("sg13g2_nand2_1", "nand_rn", ["ci", "q"],    "r_n"),
    ("sg13g2_nand2_1", "nand_co", ["r_n", "p_n"], "co"),
    ("sg13g2_nand2_1", "nand_tn", ["ci", "p"],    "t_n"),
    ("sg13g2_nor2_1",  "nor_un",  ["ci", "q"],    "u_n"),
    ("sg13g2_nor2_1",  "nor_v",   ["co", "u_n"],  "v"),
    ("sg13g2_inv_1",   "inv_vn",  ["v"],          "v_n"),
    ("sg13g2_nand2_1", "nand_s",  ["t_n", "v_n"], "s"),
]


def reference_cells():
    """Kit cells of the reference adder, in the order of their first use."""
    return list(dict.fromkeys(cell for cell, _, _, _ in REFERENCE_GATES))


def reference_subckt():
    """SPICE subcircuit of the reference adder. The kit's subcircuits take their output first."""
    ports = REFERENCE_ADDER.inputs + REFERENCE_ADDER.outputs + REFERENCE_ADDER.supplies
    lines = [f".subckt {REFERENCE_ADDER.name} {' '.join(ports)}"]
    for cell, _, sources, target in REFERENCE_GATES:
        nets = " ".join(net.upper() for net in [target] + sources)
        lines.append(f"X{target.upper().replace('_', '')} {nets} VDD VSS {cell}")
    return "\n".join(lines + [".ends", ""])


# ----------------------------------------------------------------------
# Logic styles
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Style:
    name: str
    prefix: str                 # of instance and net names in the routed block
    gate: str
    adder: str


STYLES = [
    Style("SCMOS",       "scmos",  gate="axs_nand2_scmos_1",  adder="axs_fa_scmos_1"),
    Style("DCVSL",       "dcvsl",  gate="axs_and2_dcvsl_1",   adder="axs_fa_dcvsl_1"),
    Style("DCVSPG",      "dcvspg", gate="axs_and2_dcvspg_1",  adder="axs_fa_dcvspg_1"),
    Style("PPCL",        "ppcl",   gate="axs_and2_ppcl_1",    adder="axs_fa_ppcl_1"),
    Style("pseudo-NMOS", "pseudo", gate="axs_nand2_pseudo_1", adder="axs_fa_pseudo_1"),
]

REFERENCE = Style("reference", "ref", gate="sg13g2_nand2_1", adder=REFERENCE_ADDER.name)


def info(name):
    """A cell of the library, a kit cell or the reference adder."""
    if name == REFERENCE_ADDER.name:
        return REFERENCE_ADDER
    if name in KIT:
        return KIT[name]
    return get(name)
