"""Kit paths, template, rules and layer map"""

import os
import re
import tomllib
from functools import lru_cache
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent
ROOT = PACKAGE.parent
KIT = "ihp-sg13g2"
DEFAULT_PDK_ROOT = "/opt/pdk"
NM = 1000


class KitError(Exception):
    pass


def pdk_root():
    """The kit's folder under PDK_ROOT, which defaults to /opt/pdk as the README states."""
    kit = Path(os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT) / KIT
    if not kit.is_dir():
        raise KitError(f"{kit}: the kit is not installed; set PDK_ROOT to the folder that holds {KIT}")
    return kit


def to_nm(value):
    return int(round(value * NM))


def read_toml(path, what, error=KitError):
    """Read a TOML file, failing with one line that names the file and what it holds."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: the {what} is missing")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read the {what} ({problem})") from None


@lru_cache(maxsize=None)
def template():
    path = PACKAGE / "template.toml"
    data = read_toml(path, "slice template")
    if data.get("kit") != KIT:
        raise KitError(f"{path}: template is for kit {data.get('kit')!r}, not {KIT}")
    return data


@lru_cache(maxsize=None)
def rules():
    path = PACKAGE / "rules.toml"
    data = read_toml(path, "rule table, which tools/import_rules.py writes,")
    if data.get("kit") != KIT or "rules" not in data:
        raise KitError(f"{path}: not a rule table for {KIT}")
    return data["rules"]


def rule(name):
    table = rules()
    if name not in table:
        raise KitError(f"rule {name} is not in knit_slice/rules.toml")
    return to_nm(table[name])


@lru_cache(maxsize=None)
def layer_map(path=None):
    path = Path(path) if path else pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"{path}: the kit's layer map is missing")
    text = path.read_text()
    pairs = re.findall(r"<name>\s*([^<\s]+)\s*</name>\s*<source>\s*(\d+)/(\d+)", text)
    if not pairs:
        raise KitError(f"{path}: no layers found")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


def layer(name):
    table = layer_map()
    if name not in table:
        raise KitError(f"layer {name} is not in the kit's layer map")
    return table[name]
