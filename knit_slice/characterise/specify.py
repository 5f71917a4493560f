"""Verilog specify blocks"""

import re

from .datasheet import DatasheetError, Reference, at_reference, read_table

ENDMODULE = re.compile(r"^endmodule\b", re.MULTILINE)


def delays(library, cell, slew, load):
    """Each default arc's rise and fall delay at one slew and load, in ns, from a library that datasheet read.

    The default arc of each rail holds the slowest side state, so the timing groups under when are passed over.
    """
    source = library.path
    groups = [group for group in library.group.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise DatasheetError(f"{source}: {len(groups)} cells named {cell}")
    reference = Reference(slew, load)
    found = []
    for pin in groups[0].get_groups("pin"):
        output = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            if timing.get("when") is not None:
                continue
            related = str(timing.get("related_pin")).strip('"')
            where = f"{source}: {cell} {related} to {output}"
            values = []
            for key in ("cell_rise", "cell_fall"):
                tables = timing.get_groups(key)
                if len(tables) != 1:
                    raise DatasheetError(f"{where} has {len(tables)} {key} tables")
                values.append(at_reference(read_table(library, tables[0], where), reference))
            found.append((related, output, values[0], values[1]))
    return found


def block(arcs, slew, load):
    lines = [f"  // Delays at {slew * 1000:g} ps input slew and {load * 1000:g} fF load, from the typical Liberty",
             "  specify"]
    for related, output, rise, fall in arcs:
        lines.append(f"    ({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    lines.append("  endspecify")
    return "\n".join(lines) + "\n"


def insert(text, specify, source):
    """A function model with the specify block placed before its endmodule."""
    code = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    if re.search(r"\bspecify\b", code):
        raise DatasheetError(f"{source}: the model already holds a specify block")
    found = list(ENDMODULE.finditer(text))
    if len(found) != 1:
        raise DatasheetError(f"{source}: {len(found)} endmodule lines; a function model holds one")
    return text[:found[0].start()] + specify + text[found[0].start():]
