"""Kit technology data."""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def klayout_path(kit=KIT):
    path = pdk_root() / kit / "libs.tech" / "klayout"
    if not path.is_dir():
        raise KitError(f"no KLayout technology folder for kit {kit!r} at {path}")
    return path


@lru_cache(maxsize=None)
def layers(kit=KIT):
    """Layer purposes by name, such as 'Metal1.drawing', read from the kit's .lyp file."""
    lyp = klayout_path(kit) / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"layer properties file missing: {lyp}")
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", lyp.read_text(), re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)[^<]*</source>", block)
        if name and source:
            table[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in table:
        raise KitError(f"no layers could be read from {lyp}")
    return table


def layer(name, kit=KIT):
    """(layer, datatype) of 'Metal1' (drawing purpose) or 'Metal1.pin'."""
    key = name if "." in name else name + ".drawing"
    try:
        return layers(kit)[key]
    except KeyError:
        raise KitError(f"kit {kit} has no layer {key}") from None


@lru_cache(maxsize=None)
def tech_params(kit=KIT):
    path = klayout_path(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"technology parameters missing: {path}")
    return json.loads(path.read_text())["techParams"]


@lru_cache(maxsize=None)
def drc_rules(kit=KIT):
    path = klayout_path(kit) / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"DRC rule values missing: {path}")
    return json.loads(path.read_text())["drc_rules"]


def rule(name, kit=KIT):
    """A rule value in um by its manual name ('Cnt.e'); Metal2 to Metal5 share 'Mn.*'."""
    key = name.replace(".", "_")
    for table in (drc_rules(kit), tech_params(kit)):
        if key in table:
            return length_um(table[key])
    raise KitError(f"kit {kit} has no rule {name}")


SCALE = {"m": 1e3, "u": 1.0, "n": 1e-3}


def length_um(value):
    """A kit value in um; strings such as '0.78u' carry their unit."""
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([mun]?)\s*", str(value))
    if not match:
        raise KitError(f"unreadable length {value!r}")
    number, unit = match.groups()
    return float(number) * SCALE[unit] if unit else float(number)


def grid(kit=KIT):
    return rule("grid", kit)


def snap(value, kit=KIT, up=True):
    """Round a length in um to the manufacturing grid, upwards by default."""
    step = grid(kit)
    count = value / step
    count = int(-(-count // 1)) if up else int(count // 1)
    if abs(value / step - round(value / step)) < 1e-6:
        count = round(value / step)
    return round(count * step, 6)
