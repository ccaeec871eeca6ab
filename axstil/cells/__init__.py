# ----------------------------------------------------------------------
# __init__.py    Cell generators by cell name
# ----------------------------------------------------------------------

from axstil.cells import adders, dcvsl, scmos

GENERATORS = {}
for family in (scmos, dcvsl, adders):
    GENERATORS.update(family.GENERATORS)


def build(name, schematic):
    if name not in GENERATORS:
        raise KeyError(f"no generator for cell {name}")
    return GENERATORS[name](name, schematic)
