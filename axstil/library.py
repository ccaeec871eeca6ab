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

    @property
    def outputs(self):
        return list(self.functions)


# functions are Verilog expressions of the inputs
CELLS = [
    CellInfo("axs_nand2_scmos_1", "SCMOS", 1, ["A", "B"], {"Y": "!(A & B)"}),
    CellInfo("axs_and2_dcvsl_1", "DCVSL", 1, ["A", "A_N", "B", "B_N"],
             {"X": "A & B", "Y": "!(A & B)"}, legal="(A ^ A_N) & (B ^ B_N)"),
]

BY_NAME = {cell.name: cell for cell in CELLS}


def names():
    return [cell.name for cell in CELLS]


def get(name):
    if name not in BY_NAME:
        raise KeyError(f"cell {name} is not in the library")
    return BY_NAME[name]
