# ----------------------------------------------------------------------
# library.py    Cells of the library and their functions
# ----------------------------------------------------------------------

from dataclasses import dataclass, field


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


CARRY = "(A & B) | (B & CI) | (A & CI)"

# gate outputs inside the differential full adders, for the level benches
INNER_FA = {
    "P": "A & B", "P_N": "!(A & B)",
    "Q": "A | B", "Q_N": "!(A | B)",
    "R": "(A | B) & CI", "R_N": "!((A | B) & CI)",
    "T": "A & B & CI", "T_N": "!(A & B & CI)",
    "U": "A | B | CI", "U_N": "!(A | B | CI)",
    "V": f"!({CARRY}) & (A | B | CI)", "V_N": f"!(!({CARRY}) & (A | B | CI))",
}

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
    CellInfo("axs_fa_scmos_1", "SCMOS", 2, ["A", "B", "CI"],
             {"S": "A ^ B ^ CI", "CO": "(A & B) | (B & CI) | (A & CI)"}),
    CellInfo("axs_fa_dcvsl_1", "DCVSL", 2, ["A", "A_N", "B", "B_N", "CI", "CI_N"],
             {"S": "A ^ B ^ CI", "S_N": "!(A ^ B ^ CI)",
              "CO": "(A & B) | (B & CI) | (A & CI)", "CO_N": "!((A & B) | (B & CI) | (A & CI))"},
             legal="(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)", inner=INNER_FA),
    CellInfo("axs_and2_dcvspg_1", "DCVSPG", 1, ["A", "A_N", "B", "B_N"],
             {"X": "A & B", "Y": "!(A & B)"}, legal="(A ^ A_N) & (B ^ B_N)"),
    CellInfo("axs_fa_dcvspg_1", "DCVSPG", 2, ["A", "A_N", "B", "B_N", "CI", "CI_N"],
             {"S": "A ^ B ^ CI", "S_N": "!(A ^ B ^ CI)",
              "CO": "(A & B) | (B & CI) | (A & CI)", "CO_N": "!((A & B) | (B & CI) | (A & CI))"},
             legal="(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)", inner=INNER_FA),
    CellInfo("axs_and2_ppcl_1", "PPCL", 1, ["A", "A_N", "B", "B_N"],
             {"X": "A & B", "Y": "!(A & B)"}, legal="(A ^ A_N) & (B ^ B_N)"),
    CellInfo("axs_fa_ppcl_1", "PPCL", 2, ["A", "A_N", "B", "B_N", "CI", "CI_N"],
             {"S": "A ^ B ^ CI", "S_N": "!(A ^ B ^ CI)",
              "CO": "(A & B) | (B & CI) | (A & CI)", "CO_N": "!((A & B) | (B & CI) | (A & CI))"},
             legal="(A ^ A_N) & (B ^ B_N) & (CI ^ CI_N)", inner=INNER_FA),
    CellInfo("axs_nand2_pseudo_1", "pseudo-NMOS", 1, ["A", "B"], {"Y": "!(A & B)"}),
    CellInfo("axs_fa_pseudo_1", "pseudo-NMOS", 2, ["A", "B", "CI"],
             {"S": "A ^ B ^ CI", "CO": "(A & B) | (B & CI) | (A & CI)"}, inner=INNER_SINGLE_FA),
]

BY_NAME = {cell.name: cell for cell in CELLS}


def names():
    return [cell.name for cell in CELLS]


def get(name):
    if name not in BY_NAME:
        raise KeyError(f"cell {name} is not in the library")
    return BY_NAME[name]
