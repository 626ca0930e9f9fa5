# ----------------------------------------------------------------------
# tech.py  kit layers and rule values
# ----------------------------------------------------------------------

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class TechError(RuntimeError):
    pass


# ---------------------------------------------------------------- kit files

def kit_root(kit=KIT):
    if kit != KIT:
        raise TechError(f"unknown kit '{kit}': this library supports {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TechError("PDK_ROOT is not set; it must name the folder that holds " + KIT)
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise TechError(f"kit folder {root} does not exist (PDK_ROOT={pdk_root})")
    return root


def klayout_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


def layer_file(kit=KIT):
    return klayout_dir(kit) / "tech" / "sg13g2.lyp"


def rule_file(kit=KIT):
    return klayout_dir(kit) / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


# ---------------------------------------------------------------- layers

def read_layers(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"layer file {path} does not exist")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TechError(f"layer file {path} cannot be read: {error}") from None
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if not match:
            raise TechError(f"layer file {path}: layer {name} has an unreadable source '{source}'")
        layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if not layers:
        raise TechError(f"layer file {path} names no layers")
    return layers


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise TechError(f"rule file {path} does not exist")
    try:
        data = json.loads(path.read_text())
        rules = data["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TechError(f"rule file {path} cannot be read: {error!r}") from None
    if not isinstance(rules, dict) or "grid" not in rules:
        raise TechError(f"rule file {path} has no drc_rules table with a grid")
    return rules


@lru_cache(maxsize=None)
def layers(kit=KIT):
    return read_layers(layer_file(kit))


@lru_cache(maxsize=None)
def rules(kit=KIT):
    return read_rules(rule_file(kit))


def layer(name, kit=KIT):
    """GDS (layer, datatype) of a kit layer such as 'Metal1.drawing'."""
    table = layers(kit)
    if name not in table:
        raise TechError(f"kit {kit} has no layer named {name}")
    return table[name]


def rule(name, kit=KIT):
    """Rule value in um, named as in the layout rules (M1.a or M1_a)."""
    key = name.replace(".", "_")
    table = rules(kit)
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise TechError(f"kit {kit} has no numeric rule {name}")
    return float(value)


def grid(kit=KIT):
    return rule("grid", kit)


def snap(value, kit=KIT):
    step = grid(kit)
    return round(round(value / step) * step, 6)


def snap_up(value, kit=KIT):
    step = grid(kit)
    units = value / step
    return round(-(-units // 1) * step if abs(units - round(units)) > 1e-6 else round(units) * step, 6)


def snap_down(value, kit=KIT):
    step = grid(kit)
    units = value / step
    return round((units // 1) * step if abs(units - round(units)) > 1e-6 else round(units) * step, 6)

