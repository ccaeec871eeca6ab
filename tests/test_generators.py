# ----------------------------------------------------------------------
# test_generators.py    Cell generators: stated ranges and refusals
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from axstil import cdl, cli
from axstil import cells as generators
from axstil.cells import common
from axstil.pcells.shapes import LayoutError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"


# cells whose devices sit in a gate's schematic
SOURCES = {"axs_and2_dcvspg_1": "gates/axs_and2_dcvspg"}


def resized(tmp_path, name, devices, width=None, length=None):
    """A copy of a cell's schematic folder with W or L of the named devices replaced."""
    folder = tmp_path / "cells"
    if not folder.exists():
        shutil.copytree(CELLS, folder)
    resize(folder / f"{SOURCES.get(name, name)}.cdl", devices, width, length)
    return folder


def resize(path, devices, width=None, length=None):
    lines = []
    for line in path.read_text().splitlines():
        if line.split()[:1] and line.split()[0] in devices:
            if width is not None:
                line = re.sub(r"W=[0-9.]+u", f"W={width}u", line)
            if length is not None:
                line = re.sub(r"L=[0-9.]+u", f"L={length}u", line)
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def draw(tmp_path, name, folder):
    out = tmp_path / "gds"
    out.mkdir(exist_ok=True)
    stale = out / f"{name}.gds"
    stale.write_text("an earlier build")
    status = cli.main(["gds", name, "--cdl", str(folder), "--out", str(out)])
    return status, stale


# ----------------------------------------------------------------------
# Stated ranges
# ----------------------------------------------------------------------

def test_narrow_end_is_the_least_contacted_activ():
    from axstil import tech
    rule = tech.load().rule
    least = rule("Cnt_a") + 2 * rule("Cnt_c")
    for allowed in (common.NMOS, common.PMOS, common.LOAD):
        assert allowed.width[0] == pytest.approx(least)


REFUSED = [
    ("axs_nand2_scmos_1", ["MN0", "MN1"], 0.295, None, "Cnt.a \\+ 2 Cnt.c"),
    ("axs_nand2_scmos_1", ["MN0", "MN1"], 0.745, None, "outside 0.3 to 0.74 um"),
    ("axs_nand2_scmos_1", ["MP0", "MP1"], 0.295, None, "Cnt.a \\+ 2 Cnt.c"),
    ("axs_nand2_scmos_1", ["MP0", "MP1"], 1.125, None, "outside 0.3 to 1.12 um"),
    ("axs_nand2_scmos_1", ["MN0", "MN1", "MP0", "MP1"], None, 0.125, "Gat.a"),
    ("axs_nand2_scmos_1", ["MN0", "MN1", "MP0", "MP1"], None, 0.135, "outside 0.13 um"),
    ("axs_and2_dcvsl_1", ["MN0", "MN1", "MN2", "MN3"], 0.745, None, "outside 0.3 to 0.74 um"),
    ("axs_and2_dcvsl_1", ["MP0", "MP1"], 1.125, None, "outside 0.3 to 1.12 um"),
    ("axs_and2_dcvsl_1", ["MP0", "MP1"], None, 0.125, "Gat.a"),
    ("axs_and2_dcvsl_1", ["MP0", "MP1"], None, 1.005, "outside 0.13 to 1 um"),
    ("axs_and2_dcvsl_1", ["MP0", "MP1"], 0.333, None, "layout grid"),
    ("axs_and2_dcvspg_1", ["MN0", "MN1", "MN2", "MN3"], 0.745, None, "outside 0.3 to 0.74 um"),
    ("axs_and2_dcvspg_1", ["MP0", "MP1"], None, 1.005, "outside 0.13 to 1 um"),
    ("axs_and2_ppcl_1", ["MN0", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN7"], 0.745, None,
     "outside 0.3 to 0.74 um"),
    ("axs_and2_ppcl_1", ["MP0", "MP1"], None, 1.005, "outside 0.13 to 1 um"),
    ("axs_nand2_pseudo_1", ["MP0"], None, 1.005, "outside 0.13 to 1 um"),
    ("axs_nand2_pseudo_1", ["MP0"], 0.295, None, "Cnt.a \\+ 2 Cnt.c"),
    ("axs_nand2_pseudo_1", ["MN0", "MN1"], 0.745, None, "outside 0.3 to 0.74 um"),
]


@pytest.mark.parametrize("name, devices, width, length, message", REFUSED)
def test_size_past_a_range_end_is_refused(tmp_path, capsys, name, devices, width, length, message):
    folder = resized(tmp_path, name, devices, width, length)
    status, stale = draw(tmp_path, name, folder)
    assert status == 1
    source = re.escape(SOURCES.get(name, name))
    assert re.search(f"{source}\\.cdl: ({'|'.join(devices)}) .*{message}.* \\(cell {name}(, instance \\w+)?\\)$",
                     capsys.readouterr().err, re.M)
    assert not stale.exists()


@pytest.mark.parametrize("name, devices, width, length", [
    ("axs_nand2_scmos_1", ["MN0", "MN1"], 0.74, None),
    ("axs_nand2_scmos_1", ["MP0", "MP1"], 1.12, None),
    ("axs_and2_dcvsl_1", ["MP0", "MP1"], None, 1.00),
    ("axs_and2_dcvsl_1", ["MP0", "MP1"], None, 0.13),
    ("axs_and2_ppcl_1", ["MN0", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN7"], 0.53, None),
    ("axs_and2_ppcl_1", ["MP0", "MP1"], 0.70, 1.00),
])
def test_size_at_a_range_end_is_drawn(tmp_path, name, devices, width, length):
    folder = resized(tmp_path, name, devices, width, length)
    status, stale = draw(tmp_path, name, folder)
    assert status == 0
    assert stale.stat().st_size > 1000


def test_dcvsl_channel_too_short_for_the_cross_coupling_is_refused(tmp_path, capsys):
    folder = resized(tmp_path, "axs_and2_dcvsl_1", ["MN0", "MN1", "MN2", "MN3"], 0.74)
    resized(tmp_path, "axs_and2_dcvsl_1", ["MP0", "MP1"], 0.82)
    status, stale = draw(tmp_path, "axs_and2_dcvsl_1", folder)
    assert status == 1
    assert "cross-coupling need" in capsys.readouterr().err
    assert not stale.exists()


def test_dcvspg_channel_too_short_for_its_joins_is_refused(tmp_path, capsys):
    folder = resized(tmp_path, "axs_and2_dcvspg_1", ["MP0", "MP1"], 0.81)
    status, stale = draw(tmp_path, "axs_and2_dcvspg_1", folder)
    assert status == 1
    assert "B_N joins and the cross-coupling need" in capsys.readouterr().err
    assert not stale.exists()


PPCL_NMOS = ["MN0", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6", "MN7"]


@pytest.mark.parametrize("devices, width, message", [
    # 0.53 um is drawn; 0.54 um puts the NWell cut past the NWell around the VDD tie
    (PPCL_NMOS, 0.54, r"the push-up NMOS .*NW\.d.*NW\.e"),
    # 0.70 um is drawn; 0.71 um leaves the gX head too near the loads
    (["MP0", "MP1"], 0.71, r"the loads reach down"),
])
def test_ppcl_sizes_past_the_room_of_the_row_are_refused(tmp_path, capsys, devices, width, message):
    folder = resized(tmp_path, "axs_and2_ppcl_1", devices, width)
    status, stale = draw(tmp_path, "axs_and2_ppcl_1", folder)
    assert status == 1
    assert re.search(f"axs_and2_ppcl_1\\.cdl: {message}", capsys.readouterr().err)
    assert not stale.exists()


def test_wider_loads_grow_the_gate_by_whole_sites(tmp_path):
    folder = resized(tmp_path, "axs_and2_dcvsl_1", ["MP0", "MP1"], None, 1.00)
    cell = generators.build("axs_and2_dcvsl_1", folder / "axs_and2_dcvsl_1.cdl")
    assert cell.width == pytest.approx(10 * 0.48)


@pytest.mark.parametrize("length, sites", [(0.30, 13), (0.375, 13), (0.38, 14), (0.40, 14), (1.00, 16)])
def test_longer_ppcl_loads_grow_the_gate_by_whole_sites(tmp_path, length, sites):
    folder = resized(tmp_path, "axs_and2_ppcl_1", ["MP0", "MP1"], None, length)
    cell = generators.build("axs_and2_ppcl_1", folder / "axs_and2_ppcl_1.cdl")
    assert cell.width == pytest.approx(sites * 0.48, abs=1e-6)


def test_ppcl_load_off_the_layout_grid_is_refused(tmp_path):
    folder = resized(tmp_path, "axs_and2_ppcl_1", ["MP0", "MP1"], None, 0.403)
    with pytest.raises(LayoutError, match="MP[01] L = 0.403 um is off the 0.005 um layout grid"):
        generators.build("axs_and2_ppcl_1", folder / "axs_and2_ppcl_1.cdl")


def test_default_sizes_keep_the_release_1_areas():
    widths = {name: generators.build(name, CELLS / f"{name}.cdl").width
              for name in ("axs_nand2_scmos_1", "axs_and2_dcvsl_1")}
    assert widths == {"axs_nand2_scmos_1": pytest.approx(1.92), "axs_and2_dcvsl_1": pytest.approx(3.36)}


# ----------------------------------------------------------------------
# Layouts cleared by a refusal
# ----------------------------------------------------------------------

LIBRARY = sorted(path.stem for path in CELLS.glob("*.cdl"))
SIZED = sorted(path.stem for path in (ROOT / "tests" / "cases" / "sizing").glob("*.cdl"))


def earlier_build(out, names):
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        (out / f"{name}.gds").write_text("an earlier build")


def left(out):
    return sorted(path.stem for path in out.glob("*.gds"))


@pytest.mark.parametrize("gate, adder, devices, width, length, message, instances", [
    ("axs_nand2_scmos_1", "axs_fa_scmos_1", ["MN0", "MN1"], 0.75, None, "W = 0.75 um is outside 0.3 to 0.74 um",
     ("", ", instance XPN")),
    ("axs_nand2_pseudo_1", "axs_fa_pseudo_1", ["MP0"], None, 1.01, "L = 1.01 um is outside 0.13 to 1 um",
     ("", ", instance XPN")),
    ("axs_and2_dcvspg_1", "axs_fa_dcvspg_1", ["MN0", "MN1", "MN2", "MN3"], 0.75, None,
     "W = 0.75 um is outside 0.3 to 0.74 um", (", instance XG", ", instance XP")),
])
@pytest.mark.parametrize("first", ["gate", "adder"])
def test_refusal_clears_the_gate_and_its_adder(tmp_path, capsys, gate, adder, devices, width, length, message,
                                               instances, first):
    folder = resized(tmp_path, gate, devices, width, length)
    out = tmp_path / "gds"
    earlier_build(out, LIBRARY + ["nokit_nand2_1"])
    name, instance = (gate, instances[0]) if first == "gate" else (adder, instances[1])

    assert cli.main(["gds", name, "--cdl", str(folder), "--out", str(out)]) == 1
    assert left(out) == sorted(set(LIBRARY + ["nokit_nand2_1"]) - {gate, adder})
    source = folder / SOURCES.get(gate, gate)
    pattern = (f"^axstil: {re.escape(str(source))}\\.cdl: ({'|'.join(devices)}) {message}, "
               f"[^(]*\\(cell {name}{instance}\\)$")
    assert re.search(pattern, capsys.readouterr().err, re.M)


@pytest.mark.parametrize("edited, devices, name, cleared, instance", [
    ("axs_nand2_scmos_1_n045.cdl", ["MN0", "MN1"], "axs_nand2_scmos_1_n045",
     ["axs_fa_scmos_1_n045", "axs_nand2_scmos_1_n045"], ""),
    ("axs_nand2_scmos_1_n045.cdl", ["MN0", "MN1"], "axs_fa_scmos_1_n045",
     ["axs_fa_scmos_1_n045", "axs_nand2_scmos_1_n045"], ", instance XPN"),
    ("gates/axs_nor2_scmos_n074p112.cdl", ["MN0", "MN1"], "axs_fa_scmos_1_n074p112",
     ["axs_fa_scmos_1_n074p112"], ", instance XQN"),
    ("../../../cells/gates/axs_inv_scmos.cdl", ["MN0"], "axs_fa_scmos_1_n045",
     ["axs_fa_scmos_1_n045", "axs_fa_dcvspg_1_n050"] + [f"axs_and2_dcvspg_1_{tag}" for tag in
                                                        ("n030l013", "n030p080l100", "n050", "n074p039l100")],
     ", instance XQ"),
])
def test_refusal_clears_the_sized_variants_built_from_the_schematic(tmp_path, edited, devices, name, cleared,
                                                                    instance):
    folder = tmp_path / "tests" / "cases" / "sizing"
    shutil.copytree(ROOT / "tests" / "cases" / "sizing", folder)
    shutil.copytree(CELLS, tmp_path / "cells")
    resize(folder / edited, devices, width=0.75)
    out = tmp_path / "build" / "sizing" / "gds"
    earlier_build(out, SIZED)

    # the command line of the Makefile rule, from the top of the copied tree
    run = subprocess.run([sys.executable, "-m", "axstil.cli", "gds", name, "--cdl", "tests/cases/sizing",
                          "--out", "build/sizing/gds"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert run.returncode == 1
    assert left(out) == sorted(set(SIZED) - set(cleared))
    refused = os.path.normpath(Path("tests/cases/sizing") / edited)
    pattern = (f"^axstil: {re.escape(refused)}: ({'|'.join(devices)}) W = 0.75 um is outside 0.3 to 0.74 um, "
               f"[^(]*\\(cell {name}{instance}\\)$")
    assert re.search(pattern, run.stderr, re.M)


# every cell that shares a schematic with the SCMOS adder: the DCVSPG cells take its inverter
SHARING = ["axs_fa_scmos_1", "axs_nand2_scmos_1", "axs_and2_dcvspg_1", "axs_fa_dcvspg_1"]


@pytest.mark.parametrize("message, cleared", [
    # no subcircuit named: any file the adder includes may be at fault
    ("Mos width 0.2 um is below Act.a", SHARING),
    ("axs_fa_scmos_1/XNONE: MN0 W = 0.75 um is outside 0.3 to 0.74 um", SHARING),
    ("axs_other_1: MN0 W = 0.75 um is outside 0.3 to 0.74 um", SHARING),
    # the adder's own placement: its gates stand alone
    ("axs_fa_scmos_1: no placement routes with up to 8 spare sites", ["axs_fa_scmos_1"]),
])
def test_refusal_that_names_no_gate_clears_by_the_adder(tmp_path, message, cleared):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    out = tmp_path / "gds"
    earlier_build(out, LIBRARY)
    arguments = argparse.Namespace(cdl=str(folder), out=str(out))
    source = folder / "axs_fa_scmos_1.cdl"

    error = cli.refusal(LayoutError(message), "axs_fa_scmos_1", source, arguments)
    assert left(out) == sorted(set(LIBRARY) - set(cleared))
    assert str(error).startswith(f"{source}: ")
    assert str(error).endswith(" (cell axs_fa_scmos_1)")


def test_includes_follow_every_depth_and_skip_a_missing_file(tmp_path):
    (tmp_path / "gates").mkdir()
    (tmp_path / "top.cdl").write_text(".include middle.cdl\n.INC 'gates/missing.cdl'\n")
    (tmp_path / "middle.cdl").write_text("* a gate\n.include gates/leaf.cdl\n")
    (tmp_path / "gates" / "leaf.cdl").write_text(".include ../top.cdl\n")
    assert cdl.includes(tmp_path / "top.cdl") == {
        (tmp_path / name).resolve() for name in ("top.cdl", "middle.cdl", "gates/leaf.cdl")}
    assert cdl.includes(tmp_path / "nokit.cdl") == set()


# ----------------------------------------------------------------------
# Schematics of the adders
# ----------------------------------------------------------------------

def test_adder_takes_its_gate_from_the_gate_cell(tmp_path):
    folder = resized(tmp_path, "axs_and2_dcvsl_1", ["MN0", "MN1", "MN2", "MN3"], 0.60)
    circuits = cdl.read(folder / "axs_fa_dcvsl_1.cdl")
    assert circuits["axs_and2_dcvsl_1"].device("MN0").w == 0.60


def test_missing_include_names_the_file(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    (folder / "gates" / "axs_nor2_scmos.cdl").unlink()
    with pytest.raises(cdl.CdlError, match="gates/axs_nor2_scmos.cdl not found"):
        generators.build("axs_fa_scmos_1", folder / "axs_fa_scmos_1.cdl")


def test_gate_missing_from_its_include_names_the_instance(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(CELLS, folder)
    path = folder / "gates" / "axs_inv_scmos.cdl"
    path.write_text(path.read_text().replace("axs_inv_scmos", "axs_inv_scmos_other"))
    with pytest.raises(cdl.CdlError, match="XQ calls axs_inv_scmos, which is not in the schematic"):
        generators.build("axs_fa_scmos_1", folder / "axs_fa_scmos_1.cdl")


def test_variant_name_finds_its_generator():
    assert generators.family("axs_nand2_scmos_1_n074p112", generators.GENERATORS) \
        is generators.GENERATORS["axs_nand2_scmos_1"]
    with pytest.raises(KeyError, match="no generator"):
        generators.family("nokit_nand2_1", generators.GENERATORS)
