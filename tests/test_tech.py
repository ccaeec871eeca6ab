# ----------------------------------------------------------------------
# test_tech.py    Kit layer and rule reader tests
# ----------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from axstil import tech
from axstil.tech import TechError

KIT_FILES = (tech.MAP_FILE, tech.LYP_FILE, tech.RULES_FILE)


def fake_kit(tmp_path, monkeypatch, missing=None):
    source = Path(os.environ["PDK_ROOT"]) / tech.KIT
    for name in KIT_FILES:
        if name == missing:
            continue
        target = tmp_path / tech.KIT / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tech.kit_root()


# ----------------------------------------------------------------------
# Real kit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, numbers", [
    ("Activ",       (1, 0)),
    ("Metal1.pin",  (8, 2)),
    ("Metal1.text", (8, 25)),
    ("prBoundary",  (189, 4)),
])
def test_layer_numbers(name, numbers):
    assert tech.load().layers[name] == numbers


def test_rule_value():
    assert tech.load().rule("Cnt_a") == pytest.approx(0.16)


@pytest.mark.parametrize("name", ["Nope_a", "LBE_h"])
def test_rule_missing_or_not_a_number(name):
    with pytest.raises(TechError, match=name):
        tech.load().rule(name)


# ----------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------

def test_other_kit_refused():
    with pytest.raises(TechError, match="nokit"):
        tech.kit_root("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        tech.kit_root()


def test_fake_kit_loads(tmp_path, monkeypatch):
    assert tech.Tech(fake_kit(tmp_path, monkeypatch)).layers["Activ"] == (1, 0)


@pytest.mark.parametrize("missing", KIT_FILES)
def test_missing_kit_file(tmp_path, monkeypatch, missing):
    root = fake_kit(tmp_path, monkeypatch, missing)
    with pytest.raises(TechError, match=Path(missing).name):
        tech.Tech(root)


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("line", ["Metal1 NET 8", "Metal1 NET x 0"])
def test_garbled_map_line(tmp_path, line):
    path = tmp_path / "broken.map"
    path.write_text(f"# layer map\n{line}\n")
    with pytest.raises(TechError, match=r"broken\.map:2:"):
        tech.read_map(path)


def test_garbled_rules(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{\n  "drc_rules": {\n    "Cnt_a": 0.16,\n  }\n}\n')
    with pytest.raises(TechError, match=r"broken\.json:4:"):
        tech.read_rules(path)
