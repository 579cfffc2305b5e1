"""Layer numbers and rule values, read from the kit's own files (never retyped)."""
from __future__ import annotations

import json
import re
import xml.etree.ElementTree as ET
from functools import lru_cache

from . import paths


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Map 'Metal1.drawing' -> (8, 0) from the kit's sg13g2.lyp."""
    paths.require_file(paths.LYP, "kit layer properties sg13g2.lyp")
    out = {}
    for props in ET.parse(paths.LYP).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", source)
        if m:
            out[name.strip()] = (int(m.group(1)), int(m.group(2)))
    return out


def layer(name: str) -> tuple[int, int]:
    """'Metal1' -> drawing layer; 'Metal1.pin', 'Metal1.text' etc. by purpose."""
    key = name if "." in name else f"{name}.drawing"
    table = layers()
    if key not in table:
        raise KeyError(f"layer '{key}' not in the kit's sg13g2.lyp")
    return table[key]


@lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    paths.require_file(paths.RULES_JSON, "kit rule values sg13g2_tech_default.json")
    return json.loads(paths.RULES_JSON.read_text())["drc_rules"]


def rule(name: str) -> float:
    """Rule value in µm, by the kit's key, e.g. rule('M1_b') == 0.18."""
    r = rules()
    if name not in r:
        raise KeyError(f"rule '{name}' not in the kit's sg13g2_tech_default.json")
    return float(r[name])


def grid() -> float:
    return rule("grid")
