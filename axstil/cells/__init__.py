# ----------------------------------------------------------------------
# __init__.py    Cell generators by cell name
# ----------------------------------------------------------------------

from axstil.cells import adders, dcvsl, dcvspg, ppcl, pseudo, scmos

GENERATORS = {}
GATES = {}
for family in (scmos, dcvsl, dcvspg, ppcl, pseudo, adders):
    GENERATORS.update(getattr(family, "GENERATORS", {}))
    GATES.update(getattr(family, "GATES", {}))


def family(name, table):
    """The entry for a cell, or for a sized variant named after it (NAME_TAG)."""
    if name in table:
        return table[name]
    bases = [base for base in table if name.startswith(base + "_")]
    if not bases:
        raise KeyError(f"no generator for cell {name}")
    return table[max(bases, key=len)]


def build(name, schematic):
    return family(name, GENERATORS)(name, schematic)


def gate(subckt):
    """The drawer of a gate that a larger cell calls by its subcircuit name."""
    return family(subckt, GATES)
