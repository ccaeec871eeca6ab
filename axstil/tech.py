# ----------------------------------------------------------------------
# tech.py    SG13G2 layer numbers and design rules from the kit
# ----------------------------------------------------------------------

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"

MAP_FILE   = "libs.tech/klayout/tech/sg13g2.map"
LYP_FILE   = "libs.tech/klayout/tech/sg13g2.lyp"
RULES_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Layers drawn by the project, as (name, purpose) in the kit's own terms.
# The map file carries only the routing layers and the boundary, so the
# front-end layers are taken from the kit's layer properties file.
DRAWN = {
    "Activ":      ("Activ", "drawing"),
    "GatPoly":    ("GatPoly", "drawing"),
    "Cont":       ("Cont", "drawing"),
    "pSD":        ("pSD", "drawing"),
    "NWell":      ("NWell", "drawing"),
    "Metal1":     ("Metal1", "drawing"),
    "Metal1.pin": ("Metal1", "pin"),
    "Metal1.text": ("Metal1", "text"),
    "Via1":       ("Via1", "drawing"),
    "Metal2":     ("Metal2", "drawing"),
    "Metal2.pin": ("Metal2", "pin"),
    "Metal2.text": ("Metal2", "text"),
    "Via2":       ("Via2", "drawing"),
    "Metal3":     ("Metal3", "drawing"),
    "Metal3.pin": ("Metal3", "pin"),
    "Metal3.text": ("Metal3", "text"),
    "prBoundary": ("prBoundary", "boundary"),
}

# map file purposes for each drawn purpose
MAP_PURPOSE = {"drawing": "NET", "pin": "PIN", "text": "NAME", "boundary": "DIEAREA"}


class TechError(Exception):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise TechError(f"kit '{kit}' is not supported; only {KIT} is")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise TechError(f"{path}: kit folder not found")
    return path


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def read_map(path):
    """Layer numbers from a KLayout/EDI stream map, keyed (name, purpose)."""
    layers = {}
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: file not found")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise TechError(f"{path}:{number}: cannot read map line '{text}'")
        name, purposes, layer, datatype = fields
        if name == "NAME":
            name, purposes = purposes.split("/")[0], "NAME"
        purposes = set(purposes.split(","))
        # a pin line lists PIN without NET; the drawing line lists both
        if "PIN" in purposes and "NET" not in purposes:
            purposes = {"PIN"}
        elif "NET" in purposes:
            purposes = {"NET"}
        for purpose in purposes:
            layers.setdefault((name, purpose), (int(layer), int(datatype)))
    return layers


def read_lyp(path):
    """Layer numbers from a KLayout layer properties file, keyed (name, purpose)."""
    layers = {}
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: file not found")
    text = path.read_text()
    pattern = re.compile(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>")
    for match in pattern.finditer(text):
        line = text.count("\n", 0, match.start()) + 1
        name, source = match.group(1).strip(), match.group(2).strip()
        if not name:
            continue
        found = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not found or "." not in name:
            raise TechError(f"{path}:{line}: cannot read layer '{name}' from '{source}'")
        base, purpose = name.rsplit(".", 1)
        layers[(base, purpose)] = (int(found.group(1)), int(found.group(2)))
    if not layers:
        raise TechError(f"{path}: no layers found")
    return layers


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"{path}: file not found")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TechError(f"{path}:{error.lineno}: {error.msg}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise TechError(f"{path}: no drc_rules table")
    return rules


# ----------------------------------------------------------------------
# Technology
# ----------------------------------------------------------------------

class Tech:
    def __init__(self, root):
        root = Path(root)
        self.map_layers = read_map(root / MAP_FILE)
        self.lyp_layers = read_lyp(root / LYP_FILE)
        self.rules_path = root / RULES_FILE
        self._rules = read_rules(self.rules_path)
        self.layers = {key: self._layer(*value) for key, value in DRAWN.items()}

    def _layer(self, name, purpose):
        key = (name, MAP_PURPOSE[purpose])
        if key in self.map_layers:
            return self.map_layers[key]
        if (name, purpose) in self.lyp_layers:
            return self.lyp_layers[(name, purpose)]
        raise TechError(f"layer {name}.{purpose} is in neither the map nor the layer properties")

    def rule(self, name):
        """A rule value in um, by its deck name (Cnt_a, M1_b, ...)."""
        value = self._rules.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise TechError(f"{self.rules_path}: rule {name} missing or not a number")
        return float(value)


@lru_cache(maxsize=None)
def load(kit=KIT):
    return Tech(kit_root(kit))
