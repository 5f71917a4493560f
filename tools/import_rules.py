"""Kit rule import"""

import argparse
import contextlib
import json
import math
import os
import re
import secrets
import stat
import sys
import tomllib
from collections import Counter
from pathlib import Path

KIT = "ihp-sg13g2"
TABLE = Path("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
OUTPUT = Path(__file__).resolve().parent.parent / "knit_slice" / "rules.toml"
TEMPLATE = OUTPUT.parent / "template.toml"
DEFAULT_PDK_ROOT = "/opt/pdk"

GRID = "grid"
LENGTH = "length"
AREA = "area"

# Rules that the primitives, frame and cells read, lengths in um and areas in um^2
NEEDED = {
    "grid": GRID,
    "Act_d": AREA, "M1_d": AREA, "pSD_k": AREA,
    "Act_b": LENGTH,
    "Cnt_a": LENGTH, "Cnt_b": LENGTH, "Cnt_c": LENGTH, "Cnt_d": LENGTH, "Cnt_e": LENGTH, "Cnt_f": LENGTH,
    "Gat_a": LENGTH, "Gat_b": LENGTH, "Gat_c": LENGTH, "Gat_d": LENGTH,
    "M1_a": LENGTH, "M1_b": LENGTH, "M1_c1": LENGTH, "M1_e": LENGTH, "M1_e_cr": LENGTH,
    "NW_c": LENGTH, "NW_d": LENGTH, "NW_e": LENGTH,
    "V1_a": LENGTH, "V1_c1": LENGTH, "Vn_a": LENGTH, "Vn_c1": LENGTH,
    "pSD_c": LENGTH, "pSD_c1": LENGTH, "pSD_d": LENGTH, "pSD_i": LENGTH, "pSD_j": LENGTH,
}

# Bounds on needed rules
NM_UM = 0.001  # the package rounds every rule to whole thousandths, nm for a length
MAX_GRID_UM = 0.01  # twice the kit's 5 nm grid, so a table written in nm fails
MAX_AREA_UM2 = 1.0  # four times pSD_k, the largest needed area at 0.25 um^2

# Allow for binary fractions, as 0.07 / 0.005 gives 14.000000000000002
STEP_TOLERANCE = 1e-6

NAME = re.compile(r"[A-Za-z0-9_]+")


class RuleImportError(Exception):
    pass


def kit_table(pdk_root):
    """The kit's rule table under PDK_ROOT, which defaults to /opt/pdk as the README states."""
    return Path(pdk_root or DEFAULT_PDK_ROOT) / KIT / TABLE


def row_height():
    with open(TEMPLATE, "rb") as stream:
        return tomllib.load(stream)["site"]["height"]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise RuleImportError(f"{path}: the kit's rule table is missing")

    # Parse, noting every object that repeats a key
    repeats = []

    def note_repeats(pairs):
        found = dict(pairs)
        if len(found) < len(pairs):
            counts = Counter(key for key, _ in pairs)
            repeats.append((found, sorted(key for key, count in counts.items() if count > 1)))
        return found

    try:
        data = json.loads(path.read_text(encoding="utf-8"), object_pairs_hook=note_repeats)
    except (ValueError, RecursionError) as error:
        raise RuleImportError(f"{path}: not a JSON rule table ({error})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None

    # Refuse a repeated key, since json keeps only the last one
    repeats.sort(key=lambda repeat: repeat[0] is not rules)
    for holder, names in repeats:
        noun = "rule" if holder is rules else "key"
        if len(names) == 1:
            raise RuleImportError(f"{path}: {noun} {names[0]} is given more than once")
        raise RuleImportError(f"{path}: {noun}s {', '.join(names)} are given more than once")

    if not isinstance(rules, dict) or not rules:
        raise RuleImportError(f"{path}: no 'drc_rules' table")

    # Keep numeric rules. The kit marks a rule it leaves open with "No value".
    table = {}
    open_rules = []
    for name, value in rules.items():
        if value == "No value":
            open_rules.append(name)
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not finite(value):
            raise RuleImportError(f"{path}: rule {name} has no numeric value ({value!r})")
        if not NAME.fullmatch(name):
            raise RuleImportError(f"{path}: rule name {name!r} is not usable as a key")
        table[name] = value
    for needed in NEEDED:
        if needed not in table:
            raise RuleImportError(f"{path}: rule {needed} is missing")
    check_needed(path, table)
    return table, open_rules


def finite(value):
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def on_step(value, step):
    count = value / step
    return abs(count - round(count)) <= STEP_TOLERANCE


def check_needed(path, table):
    """Refuse a needed rule that the package cannot draw with."""
    grid = table["grid"]
    if grid > MAX_GRID_UM:
        raise RuleImportError(f"{path}: rule grid is {grid!r} um, above the {MAX_GRID_UM} um bound for the grid")
    if grid <= 0 or not on_step(grid, NM_UM):
        raise RuleImportError(f"{path}: rule grid is {grid!r} um, not a positive whole number of nanometres")

    # Check lengths against the template's row height, which no needed length can exceed, and areas
    longest = row_height()
    for name, kind in NEEDED.items():
        value = table[name]
        if kind == LENGTH:
            if value <= 0:
                raise RuleImportError(f"{path}: rule {name} is {value!r} um, not a positive length")
            if value > longest:
                raise RuleImportError(f"{path}: rule {name} is {value!r} um, "
                                      f"above the {longest} um row height of the slice template")
            if not on_step(value, grid):
                raise RuleImportError(f"{path}: rule {name} is {value!r} um, off the {grid!r} um grid")
        elif kind == AREA:
            if value <= 0:
                raise RuleImportError(f"{path}: rule {name} is {value!r} um^2, not a positive area")
            if value > MAX_AREA_UM2:
                raise RuleImportError(f"{path}: rule {name} is {value!r} um^2, "
                                      f"above the {MAX_AREA_UM2} um^2 bound for a needed area")
            if not on_step(value, NM_UM):
                raise RuleImportError(f"{path}: rule {name} is {value!r} um^2, not a whole number of {NM_UM} um^2")


def render(table, open_rules):
    lines = [
        "# Generated by tools/import_rules.py from the kit's KLayout DRC rule table",
        f"# {KIT} {TABLE.as_posix()}. Do not edit; run the tool again.",
        "",
    ]
    if open_rules:
        lines.append("# The kit gives no value for " + ", ".join(sorted(open_rules)) + ".")
        lines.append("")
    lines += [
        f'kit = "{KIT}"',
        "",
        "[rules]",
    ]
    for name in sorted(table):
        lines.append(f"{name} = {table[name]!r}")
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    """Replace path with text in one step, keeping its mode."""
    path = Path(path)
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        try:
            mode = stat.S_IMODE(path.stat().st_mode)
        except FileNotFoundError:
            mode = None

        # Create a new file beside the old one. A fresh table gets 0o666 less the umask, as open() gives.
        candidate = path.with_name(f".{path.name}.{secrets.token_hex(8)}")
        handle = os.open(candidate, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666 if mode is None else 0o600)
        temporary = candidate
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            if mode is not None:
                os.fchmod(stream.fileno(), mode)
            stream.write(text)
        os.replace(temporary, path)
    except OSError as error:
        if temporary is not None:
            with contextlib.suppress(OSError):
                temporary.unlink()
        raise RuleImportError(f"{path}: cannot write the rule table ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the kit's DRC rule table into knit_slice/rules.toml")
    parser.add_argument("--table", help="rule table to read (default: the kit's, under PDK_ROOT)")
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        source = Path(args.table) if args.table else kit_table(os.environ.get("PDK_ROOT"))
        print(f"import_rules: reading {source}", flush=True)
        table, open_rules = read_table(source)
        write_atomic(args.output, render(table, open_rules))
    except RuleImportError as error:
        print(f"import_rules: error: {error}", file=sys.stderr)
        return 1
    print(f"import_rules: wrote {len(table)} rules to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
