# ==============================================================================
# pdk/__init__.py  Kit location and layer numbers read from the kit
# ==============================================================================

import os
import re
from functools import lru_cache
from pathlib import Path

from alrune.pdk.rules import RULES, rule

KIT = "ihp-sg13g2"

__all__ = ["KIT", "KitError", "RULES", "kit_root", "layer", "layers", "rule"]


class KitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit location
# ------------------------------------------------------------------------------

def kit_root(kit=KIT):
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    root = Path(base) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit!r} not found: {root} is not a folder under PDK_ROOT")
    return root


def tech_file(name, kit=KIT):
    path = kit_root(kit) / "libs.tech" / "klayout" / "tech" / name
    if not path.is_file():
        raise KitError(f"kit {kit!r} has no {path}")
    return path


# ------------------------------------------------------------------------------
# Layer numbers
# ------------------------------------------------------------------------------
# The stream map names metals and vias only. MIM, Vmim and the front-end
# layers are taken from the kit's layer properties file, and the two sources
# must agree wherever both name a layer.

PURPOSES = {"drawing": 0, "pin": 2, "text": 25}


def _read_map(path):
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise KitError(f"{path}:{number}: unreadable layer map line")
        name, kinds, gds_layer, gds_type = fields[0], fields[1].split(","), int(fields[2]), int(fields[3])
        if name == "NAME":
            base, _, purpose = kinds[0].partition("/")
            if purpose == "PIN":
                found.setdefault(f"{base}.text", (gds_layer, gds_type))
        elif "NET" in kinds or "VIA" in kinds:
            found.setdefault(f"{name}.drawing", (gds_layer, gds_type))
        elif kinds == ["PIN", "LEFPIN"]:
            found.setdefault(f"{name}.pin", (gds_layer, gds_type))
    return found


def _read_properties(path):
    text = path.read_text()
    pairs = re.findall(r"<name>\s*([\w]+\.[\w]+)\s*</name>\s*<source>\s*(\d+)/(\d+)", text)
    if not pairs:
        raise KitError(f"{path}: no layer entries found")
    return {name: (int(a), int(b)) for name, a, b in pairs}


@lru_cache(maxsize=None)
def layers(kit=KIT):
    mapped = _read_map(tech_file("sg13g2.map", kit))
    props = _read_properties(tech_file("sg13g2.lyp", kit))
    if not mapped:
        raise KitError(f"kit {kit!r}: the layer map names no layer")
    for name, number in mapped.items():
        if name in props and props[name] != number:
            raise KitError(f"kit {kit!r}: {name} is {number} in the map but {props[name]} in the layer properties")
    merged = dict(props)
    merged.update(mapped)
    return merged


def layer(name, purpose="drawing", kit=KIT):
    key = f"{name}.{purpose}"
    table = layers(kit)
    if key not in table:
        raise KitError(f"kit {kit!r} defines no layer {key}")
    return table[key]
