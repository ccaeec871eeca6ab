# ----------------------------------------------------------------------
# test_cdl.py    CDL reader tests
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from axstil import cdl
from axstil.cdl import CdlError

NAND2 = Path(__file__).resolve().parents[1] / "cells" / "axs_nand2_scmos_1.cdl"


def write(tmp_path, body, ends=".ENDS\n"):
    path = tmp_path / "t_inv.cdl"
    path.write_text(f".SUBCKT t_inv A Y VDD VSS\n{body}\n{ends}")
    return path


# ----------------------------------------------------------------------
# Real cell
# ----------------------------------------------------------------------

def test_nand2():
    circuit = cdl.cell(NAND2, "axs_nand2_scmos_1")
    nmos, pmos = circuit.device("MN0"), circuit.device("MP0")
    assert len(circuit.devices) == 4
    assert (nmos.w, nmos.l, nmos.type) == (0.30, 0.13, "n")
    assert (pmos.w, pmos.type) == (0.90, "p")
    assert circuit.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert circuit.directions == {"A": "I", "B": "I", "Y": "O", "VDD": "B", "VSS": "B"}


def test_missing_device():
    with pytest.raises(CdlError, match="MX9"):
        cdl.cell(NAND2, "axs_nand2_scmos_1").device("MX9")


# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("size", ["W=300n", "W=0.3u", "w=3e-7"])
def test_size_units(tmp_path, size):
    path = write(tmp_path, f"MN0 Y A VSS VSS sg13_lv_nmos {size} L=0.13u")
    assert cdl.cell(path, "t_inv").device("MN0").w == 0.30


def test_garbled_size(tmp_path):
    path = write(tmp_path, "MN0 Y A VSS VSS sg13_lv_nmos W=0.3q L=0.13u")
    with pytest.raises(CdlError, match=r"t_inv\.cdl:2:.*0\.3q"):
        cdl.read(path)


# ----------------------------------------------------------------------
# Malformed files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("body, ends, message", [
    ("MN0 Y A VSS VSS nfet_01v8 W=0.3u L=0.13u",    ".ENDS\n", "nfet_01v8"),
    ("MN0 Y A VSS VSS sg13_lv_nmos W=0.3u",         ".ENDS\n", "no L"),
    ("MN0 Y A VSS VSS sg13_lv_nmos W=0.3u L=0.13u", "",        "no .ENDS"),
])
def test_malformed(tmp_path, body, ends, message):
    with pytest.raises(CdlError, match=message):
        cdl.read(write(tmp_path, body, ends))


def test_missing_file(tmp_path):
    with pytest.raises(CdlError, match="not found"):
        cdl.read(tmp_path / "absent.cdl")


# ----------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------

INVERTER = """.SUBCKT t_inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS
"""


def test_include_is_taken_from_the_including_folder(tmp_path):
    (tmp_path / "gates").mkdir()
    (tmp_path / "gates" / "t_inv.cdl").write_text(INVERTER)
    top = tmp_path / "t_buf.cdl"
    top.write_text(".include gates/t_inv.cdl\n.SUBCKT t_buf A Y VDD VSS\nX0 A n0 VDD VSS t_inv\n"
                   "X1 n0 Y VDD VSS t_inv\n.ENDS\n")
    circuits = cdl.read(top)
    assert set(circuits) == {"t_inv", "t_buf"}


def test_missing_include_fails_with_the_file(tmp_path):
    top = tmp_path / "t_buf.cdl"
    top.write_text(".include gates/t_inv.cdl\n")
    with pytest.raises(CdlError, match=r"t_buf\.cdl:1: included file .*gates/t_inv\.cdl not found"):
        cdl.read(top)


def test_include_of_itself_fails(tmp_path):
    top = tmp_path / "t_loop.cdl"
    top.write_text(".include t_loop.cdl\n")
    with pytest.raises(CdlError, match="includes itself"):
        cdl.read(top)


def test_subcircuit_defined_twice_fails(tmp_path):
    (tmp_path / "t_inv.cdl").write_text(INVERTER)
    top = tmp_path / "t_top.cdl"
    top.write_text(".include t_inv.cdl\n" + INVERTER)
    with pytest.raises(CdlError, match="t_inv is defined twice"):
        cdl.read(top)


# ----------------------------------------------------------------------
# DCVSPG pins
# ----------------------------------------------------------------------

def gate_loads(circuits, name, net, path=""):
    """Every device terminal that a net of a subcircuit reaches, as (path, device, terminal)."""
    circuit, found = circuits[name], []
    for device in circuit.devices.values():
        for terminal in ("drain", "gate", "source"):
            if getattr(device, terminal) == net:
                found.append((path, device.name, terminal))
    for instance, subckt, nets in circuit.instances:
        for port, inner in zip(circuits[subckt].ports, nets):
            if inner == net:
                found += gate_loads(circuits, subckt, port, f"{path}/{instance}")
    return found


@pytest.mark.parametrize("name", ["axs_and2_dcvspg_1", "axs_fa_dcvspg_1"])
def test_dcvspg_pins_drive_gates_alone(name):
    # a pin that reaches a pass device's source carries the output load
    path = NAND2.parent / f"{name}.cdl"
    circuits = cdl.read(path)
    inputs = [pin for pin, direction in circuits[name].directions.items() if direction == "I"]
    assert len(inputs) == (4 if "and2" in name else 6)
    for pin in inputs:
        reached = gate_loads(circuits, name, pin)
        assert reached and all(terminal == "gate" for _, _, terminal in reached), (pin, reached)


def test_pass_network_pins_reach_sources():
    circuits = cdl.read(NAND2.parent / "gates" / "axs_and2_dcvspg.cdl")
    assert ("", "MN0", "source") in gate_loads(circuits, "axs_and2_dcvspg", "A")
