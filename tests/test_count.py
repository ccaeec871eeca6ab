# ----------------------------------------------------------------------
# test_count.py    Transistor counts of the schematics
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from axstil import cli, count, library
from axstil.cdl import CdlError

ROOT = Path(__file__).resolve().parents[1]

INVERTER = """.SUBCKT t_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=0.90u L=0.13u
.ENDS
"""


def write(tmp_path, text):
    path = tmp_path / "t.cdl"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------

def test_nand2():
    assert count.count(ROOT / "cells" / "axs_nand2_scmos_1.cdl", "axs_nand2_scmos_1") == (2, 2)


def test_dcvsl_and2():
    assert count.count(ROOT / "cells" / "axs_and2_dcvsl_1.cdl", "axs_and2_dcvsl_1") == (4, 2)


def test_instances_are_flattened(tmp_path):
    path = write(tmp_path, INVERTER + """.SUBCKT t_buf A Y VDD VSS
X0 A n0 VDD VSS t_inv
X1 n0 Y VDD VSS t_inv
MN9 Y VSS VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS
""")
    assert count.count(path, "t_buf") == (3, 2)


# ----------------------------------------------------------------------
# Faulty schematics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (INVERTER.replace("W=0.30u", "W=0.3q"), "cannot read size"),
    (INVERTER.replace(".ENDS", ""), "no .ENDS"),
    (INVERTER.replace("sg13_lv_nmos", "sg13_hv_nmos"), "unknown device model 'sg13_hv_nmos'"),
    (".SUBCKT t_inv A Y VDD VSS\n.ENDS\n", "holds no devices"),
    (".SUBCKT t_inv A Y VDD VSS\nX0 A Y VDD VSS t_none\n.ENDS\n", "unknown subcircuit t_none"),
    (".SUBCKT t_inv A Y VDD VSS\nX0 A Y VDD VSS t_inv\n.ENDS\n", "instantiates itself"),
])
def test_faulty_schematic_fails(tmp_path, text, message):
    with pytest.raises(CdlError, match=message):
        count.count(write(tmp_path, text), "t_inv")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(CdlError, match="no subcircuit t_nand"):
        count.count(write(tmp_path, INVERTER), "t_nand")


# ----------------------------------------------------------------------
# Paper figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, style, expected", [
    ("axs_fa_dcvsl_1", "DCVSL", 54),
    ("axs_fa_ppcl_1", "PPCL", 92),
    ("axs_nand2_scmos_1", "SCMOS", None),
])
def test_paper_counts_of_full_adders(name, style, expected):
    info = library.CellInfo(name, style, 1, ["A"], {"Y": "A"})
    assert count.paper(info) == expected


def test_full_adder_of_unknown_style_fails():
    with pytest.raises(KeyError, match="CPL"):
        count.paper(library.CellInfo("axs_fa_cpl_1", "CPL", 1, ["A"], {"Y": "A"}))


def test_command(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["count"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["cell", "style", "NMOS", "PMOS", "total", "paper"]
    assert "axs_nand2_scmos_1 SCMOS 2 2 4" in [" ".join(line.split()) for line in lines]
