# ----------------------------------------------------------------------
# count.py    Transistor counts of the cell schematics
# ----------------------------------------------------------------------

from axstil import cdl

# full-adder totals of Table 1 in "Comparison of Static Logic Styles for
# Low-Voltage Digital Design", by logic style
PAPER = {
    "SCMOS":       40,
    "pseudo-NMOS": 29,
    "DCVSL":       54,
    "DCVSPG":      60,
    "PPCL":        92,
}


def count(cdl_path, name):
    """NMOS and PMOS devices of a subcircuit, with its X instances flattened."""
    circuits = cdl.read(cdl_path)
    if name not in circuits:
        raise cdl.CdlError(f"{cdl_path}: no subcircuit {name}")
    nmos, pmos = _devices(circuits, name, [], cdl_path)
    if nmos + pmos == 0:
        raise cdl.CdlError(f"{cdl_path}: subcircuit {name} holds no devices")
    return nmos, pmos


def _devices(circuits, name, path, source):
    if name in path:
        raise cdl.CdlError(f"{source}: subcircuit {name} instantiates itself through {' '.join(path)}")
    circuit = circuits[name]
    types = [device.type for device in circuit.devices.values()]
    nmos, pmos = types.count("n"), types.count("p")
    for instance, master, _ in circuit.instances:
        if master not in circuits:
            raise cdl.CdlError(f"{source}: instance {instance} of {name} refers to unknown subcircuit {master}")
        inner_nmos, inner_pmos = _devices(circuits, master, path + [name], source)
        nmos += inner_nmos
        pmos += inner_pmos
    return nmos, pmos


def paper(info):
    """The paper's full-adder total for a cell, or None if it is no full adder."""
    if not info.name.startswith("axs_fa_"):
        return None
    if info.style not in PAPER:
        raise KeyError(f"{info.name}: style {info.style} has no full-adder count in the paper")
    return PAPER[info.style]
