"""SG13G2 layers and rule values"""

import json
import os
from pathlib import Path

# Layer numbers by the kit's names
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "Recog.diode": (99, 31),
    "prBoundary": (189, 4),
}

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class TechError(Exception):
    pass


def rule_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = Path(root) / RULE_FILE
    if not path.is_file():
        raise TechError(f"the kit's rule file is missing: {path}")
    return path


def load_rules(path=None):
    """Return the kit's DRC rule values by name, such as rules['Cnt_a']."""
    path = Path(path) if path else rule_file()
    try:
        data = json.loads(path.read_text())
        rules = data["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TechError(f"cannot read the kit's rule values from {path}: {error}") from error
    if not isinstance(rules, dict):
        raise TechError(f"{path} has no table of rule values")
    return Rules(rules)


class Rules:
    """Read-only view of the kit's rule values; an unknown or non-numeric rule is an error."""

    def __init__(self, values):
        self._values = values

    def __getitem__(self, name):
        if name not in self._values:
            raise TechError(f"the kit's rule file has no rule {name}")
        value = self._values[name]
        if not isinstance(value, (int, float)):
            raise TechError(f"rule {name} is not a number: {value!r}")
        return float(value)

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        return self[name]
