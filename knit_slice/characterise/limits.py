"""Slew limits over a pass chain"""

from dataclasses import dataclass

from .datasheet import DatasheetError, interpolate, read_table, scalar

EDGES = ("rise", "fall")


class LimitError(Exception):
    pass


@dataclass
class Slews:
    """One output slew table of a default arc, over input slew and load."""
    related_kind: str
    output_kind: str
    slews: list
    loads: list
    values: list
    where: str
    max_capacitance: float = None

    def at(self, slew, load):
        if not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]):
            raise LimitError(f"{self.where}: a slew of {slew:.4g} ns at {load:.4g} pF leaves the table, whose slews "
                             f"run from {self.slews[0]:g} to {self.slews[-1]:g} ns and loads from {self.loads[0]:g} "
                             f"to {self.loads[-1]:g} pF")
        return interpolate([self.slews, self.loads], self.values, [slew, load])


def from_library(library, kinds):
    """The slew tables of every default arc of a Liberty file that datasheet read; kinds maps each cell to
    its pin kinds."""
    found = []
    for cell in library.group.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if name not in kinds:
            continue
        for pin in cell.get_groups("pin"):
            output = str(pin.args[0]).strip('"')
            limit = None
            if pin.get_groups("timing"):
                try:
                    limit = scalar(pin, "max_capacitance", f"{library.path}: {name} pin {output}")
                except DatasheetError as error:
                    raise LimitError(str(error)) from None
            for timing in pin.get_groups("timing"):
                if timing.get("when") is not None:
                    continue
                related = str(timing.get("related_pin")).strip('"')
                for edge in EDGES:
                    key = f"{edge}_transition"
                    where = f"{library.path}: {name} {related} to {output} {key}"
                    tables = timing.get_groups(key)
                    if not tables:
                        continue
                    try:
                        table = read_table(library, tables[0], where)
                    except DatasheetError as error:
                        raise LimitError(str(error)) from None
                    found.append(Slews(kinds[name][related], kinds[name][output], table.indexes[0],
                                       table.indexes[1], table.values, where, limit))
    return found


def chain(tables, settings, depth, corner):
    """The slews along a chain of depth pass stages, each at its max_capacitance, from the chain's start.

    Each stage takes the greatest output slew of any pass arc. A driven output at its max_capacitance must
    give no more than the start, every slew that reaches a pass input must meet the pass inputs'
    max_transition, and the last stage's must meet the gate inputs'.
    """
    start = settings.chain_start_slew
    passing = [table for table in tables if (table.related_kind, table.output_kind) == ("pass input", "pass output")]
    driven = [table for table in tables if table.output_kind == "driven output"]
    if depth < 1:
        raise LimitError(f"the pass depth is {depth}, not a whole number of stages")

    # Hold each driven output to the chain's start
    for table in driven:
        load = table.max_capacitance if table.max_capacitance is not None else settings.max_capacitance["driven output"]
        slew = table.at(settings.max_transition[table.related_kind], load)
        if slew > start:
            raise LimitError(f"at {corner}, {table.where} gives {slew:.4g} ns at its max_capacitance, above the "
                             f"chain's start of {start:g} ns")
    if not passing:
        return [start]

    # Follow the pass stages
    slews = [start]
    load = settings.max_capacitance["pass output"]
    for stage in range(1, depth + 1):
        slew = max(table.at(slews[-1], load) for table in passing)
        receiver = "pass input" if stage < depth else "gate input"
        if slew > settings.max_transition[receiver]:
            raise LimitError(f"at {corner}, pass stage {stage} of {depth} gives {slew:.4g} ns at {load:g} pF, "
                             f"above the {receiver} max_transition of {settings.max_transition[receiver]:g} ns")
        slews.append(slew)
    return slews
