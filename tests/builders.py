# ----------------------------------------------------------------------
# builders.py    Shared inputs of the unit tests
# ----------------------------------------------------------------------

from pathlib import Path

from axstil import cdl, spice
from axstil.characterise import bench, plan
from axstil.characterise import liberty as writer
from axstil.characterise import settings as cfg

ROOT = Path(__file__).resolve().parents[1]
NAND2 = "axs_nand2_scmos_1"


def nand2_library(slews=None, loads=None):
    """Liberty text of one NAND2 with flat tables, as the characteriser writes it."""
    corner = spice.corners(ROOT / spice.LIMITS)[0]
    slews, loads = slews or cfg.SLEWS_7, loads or cfg.LOADS_7
    runs, arcs = {}, []
    for pin, other in (("A", "B"), ("B", "A")):
        side = ((other, 1),)
        falling = bench.Half({"Y": ("fall", 2e-11, 3e-11, 1.2, 0.0)}, 4e-15, {})
        rising = bench.Half({"Y": ("rise", 1e-11, 5e-11, 0.0, 1.2)}, 7e-15, {})
        runs.update({bench.Run(pin, side, slew, load): [falling, rising] for slew in slews for load in loads})
        arcs.append(plan.Arc(pin, "Y", "negative_unate", {"rise": [side], "fall": [side]}))
    power = {"00": 1e-11, "01": 2e-11, "10": 3e-11, "11": 4e-11}
    result = plan.Result(NAND2, corner, slews, loads, arcs, runs, {}, power,
                         {"A": (2e-15, 3e-15), "B": (3e-15, 2e-15)})
    return writer.write([result], {NAND2: 7.2576})


def pass_network(name):
    """The DCVSPG pass network's devices, under name, as CDL and as SPICE subcircuit lines."""
    gate = "axs_and2_dcvspg"
    circuit = cdl.cell(ROOT / "cells" / "gates" / f"{gate}.cdl", gate)
    ports = " ".join(circuit.ports)
    pins = " ".join(f"{port}:{direction}" for port, direction in circuit.directions.items())
    devices = [(device, f"{device.drain} {device.gate} {device.source} {device.bulk} {device.model}")
               for device in circuit.devices.values()]
    schematic = ([f".SUBCKT {name} {ports}", f"*.PININFO {pins}"]
                 + [f"{device.name} {nets} W={device.w:g}u L={device.l:g}u" for device, nets in devices] + [".ENDS"])
    netlist = ([f".subckt {name} {ports}"]
               + [f"X{device.name} {nets} w={device.w:g}u l={device.l:g}u" for device, nets in devices] + [".ends"])
    return "\n".join(schematic) + "\n", "\n".join(netlist) + "\n"
