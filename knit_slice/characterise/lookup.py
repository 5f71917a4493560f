"""Liberty table lookup"""

from pathlib import Path

from ..spice.deck import DELAY_FRACTION, SLEW_FRACTIONS
from .datasheet import DatasheetError, LOAD, attribute, interpolate, is_number, read_library, read_table, scalar, text

KIT_LIBRARY = "sg13g2_stdcell"
SLEW = "input_net_transition"


def read_kit_library(path, corner):
    """The kit's Liberty file of one corner, such as typ_1p20V_25C, read and checked as the project's is."""
    return read_library(Path(path), corner, library=f"{KIT_LIBRARY}_{corner}")


def positive(value, what, where):
    if not (is_number(value) and value > 0):
        raise DatasheetError(f"{where}: {what} is not positive ({value!r})")
    return value


def library_where(library):
    return f"{library.path}: library {library.group.args[0]}"


def thresholds(library, edge, delay_fraction=DELAY_FRACTION):
    """The slew thresholds and derate for one edge, after checking that the library times at delay_fraction."""
    where = library_where(library)
    group = library.group
    for kind in ("input", "output"):
        value = scalar(group, f"{kind}_threshold_pct_{edge}", where)
        if value != 100 * delay_fraction:
            raise DatasheetError(f"{where} times at {value:g}% on {kind} {edge}, not at the bench's "
                                 f"{100 * delay_fraction:g}%")
    lower = scalar(group, f"slew_lower_threshold_pct_{edge}", where)
    upper = scalar(group, f"slew_upper_threshold_pct_{edge}", where)
    derate = scalar(group, "slew_derate_from_library", where)
    if not 0 <= lower < upper <= 100 or derate <= 0:
        raise DatasheetError(f"{where} has slew thresholds {lower:g}% to {upper:g}% and derate {derate:g}, which "
                             f"cannot be converted")
    return lower, upper, derate


def liberty_slew(library, slew, edge, fractions=SLEW_FRACTIONS):
    """A slew measured between two shares of the supply, as the library's index, taking the edge as straight."""
    lower, upper, derate = thresholds(library, edge)
    low, high = fractions
    return slew * (upper - lower) / (100 * (high - low)) / derate


def cell_group(library, name):
    found = library.group.get_groups("cell", name)
    if len(found) != 1:
        raise DatasheetError(f"{library.path}: cell {name} is described {len(found)} times, not once")
    return found[0]


def pin_group(library, cell, pin):
    pins = cell_group(library, cell).get_groups("pin", pin)
    if len(pins) != 1:
        raise DatasheetError(f"{library.path}: cell {cell} has {len(pins)} pins {pin}, not one")
    return pins[0]


def pin_capacitance(library, cell, pin):
    where = f"{library.path}: cell {cell} pin {pin}"
    value = scalar(pin_group(library, cell, pin), "capacitance", where)
    return positive(value, f"the capacitance of {cell} {pin}", where)


def timing_group(library, cell, output, related, when=None):
    """The one timing group of an output related to one input pin, under a when condition or under none."""
    where = f"{library.path}: cell {cell} pin {output}"
    found = []
    for group in pin_group(library, cell, output).get_groups("timing"):
        names = text(attribute(group, "related_pin", f"{where} timing")).split()
        conditions = [text(item) for item in group.get_attributes("when")]
        if names == [related] and conditions == ([when] if when else []):
            found.append(group)
    if len(found) != 1:
        condition = f"when {when}" if when else "without a condition"
        raise DatasheetError(f"{where} has {len(found)} timing groups related to {related} {condition}, not one")
    return found[0], f"{where} timing related to {related}"


def table_value(library, cell, output, related, when, table, slew, load):
    """One table of an arc, such as cell_rise, interpolated at a slew and load that lie within it."""
    group, where = timing_group(library, cell, output, related, when)
    tables = group.get_groups(table)
    if len(tables) != 1:
        raise DatasheetError(f"{where} has {len(tables)} {table} tables, not one")
    found = read_table(library, tables[0], where)
    if sorted(found.variables) != [SLEW, LOAD]:
        raise DatasheetError(f"{found.where} is indexed by {', '.join(found.variables)}, not by slew and load")
    point = [slew if variable == SLEW else load for variable in found.variables]
    try:
        value = interpolate(found.indexes, found.values, point)
    except ValueError as error:
        raise DatasheetError(f"{found.where}: the point lies outside the table ({error})") from None
    return positive(value, table, found.where)
