"""Subcircuit reader"""

from dataclasses import dataclass, field
from pathlib import Path

from .errors import SpiceError


@dataclass
class Subcircuit:
    name: str
    ports: list
    path: Path
    devices: list = field(default_factory=list)

    @property
    def transistors(self):
        """Device lines that call a transistor or another subcircuit, which is how the kit's MOS are placed."""
        return [words for words in self.devices if words[0][:1].lower() in ("m", "x")]


def article(what):
    return "an" if what[:1].lower() in "aeiou" else "a"


def joined_lines(path, label):
    """The file's lines split into words, with each + continuation joined to the line above."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise SpiceError(f"{path}: the {label} cannot be read ({reason})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def read_subcircuits(path, names=None, what="extracted netlist", empty=()):
    """Each named subcircuit of one SPICE file, or every one when no names are given, with its ports in order
    and its device lines.

    A name must open exactly one .subckt, closed by an .ends before any other .subckt, with no parameters on
    its .subckt line and at least one device, except for the names in empty.
    """
    path = Path(path)
    label = f"{what} of {names[0]}" if names and len(names) == 1 else what
    words = joined_lines(path, label)
    opening = [index for index, items in enumerate(words) if items and items[0].lower() == ".subckt"]
    if not opening:
        raise SpiceError(f"{path}: no .subckt line, so this is not {article(what)} {what}")
    if any(len(words[index]) < 2 for index in opening):
        raise SpiceError(f"{path}: a .subckt line has no name")
    if names is None:
        names = list(dict.fromkeys(words[index][1] for index in opening))

    found = {}
    for name in names:
        named = [index for index in opening if words[index][1] == name]
        if len(named) != 1:
            raise SpiceError(f"{path}: {len(named)} subcircuits named {name}; the netlist holds one")

        # Find the .ends that closes it, before any other .subckt
        start = named[0]
        close = next((index for index in range(start + 1, len(words))
                      if words[index] and words[index][0].lower() in (".ends", ".subckt")), None)
        if close is None or words[close][0].lower() != ".ends":
            raise SpiceError(f"{path}: the subcircuit {name} has no .ends")

        # Refuse parameters, which no bench here sets
        ports = words[start][2:]
        if any("=" in port or port.lower() == "params:" for port in ports):
            raise SpiceError(f"{path}: the .subckt line of {name} carries parameters, which the bench does not set")

        # Keep the device lines, leaving out comments and dot statements
        devices = [items for items in words[start + 1:close] if items and not items[0].startswith(("*", "."))]
        if not devices and name not in empty:
            raise SpiceError(f"{path}: {name} holds no devices")
        found[name] = Subcircuit(name, ports, path, devices)
    return found


def read_subcircuit(path, name, what="extracted netlist", empty=False):
    """One named subcircuit of a SPICE file, held to the rules of read_subcircuits."""
    return read_subcircuits(path, [name], what, (name,) if empty else ())[name]
