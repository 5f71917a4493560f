"""Gate-level netlist and parasitics"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .measures import finite_number


class NetlistError(Exception):
    pass


# Structural Verilog

TOKEN = re.compile(
    r"\s*(?:(?P<escaped>\\\S+)|(?P<name>[A-Za-z_][A-Za-z0-9_$]*)|(?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<number>\d+)|(?P<punct>[()\[\]{};,.:=]))"
)


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Netlist:
    name: str
    ports: dict
    nets: list
    instances: list = field(default_factory=list)
    path: Path = None


def strip_comments(text):
    """Blank out comments, keeping line breaks for line numbers."""
    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))
    return re.sub(r"/\*.*?\*/|//[^\n]*", blank, text, flags=re.DOTALL)


def tokens(text, path):
    text = strip_comments(text)
    position, line, found = 0, 1, []
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            rest = text[position:]
            if rest.strip():
                line += rest[: len(rest) - len(rest.lstrip())].count("\n")
                raise NetlistError(f"{path}:{line}: unparsed text {rest.strip()[:40]!r}")
            return found
        line += text[position:match.start(match.lastgroup)].count("\n")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
        found.append((kind, value, line))
        position = match.end()


class Reader:
    def __init__(self, items, path):
        self.items, self.index, self.path = items, 0, path

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else ("end", "", self.last_line())

    def last_line(self):
        return self.items[-1][2] if self.items else 1

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] not in kind) or (value is not None and item[1] != value):
            wanted = value or " or ".join(kind or ())
            raise NetlistError(f"{self.path}:{item[2]}: expected {wanted}, found {item[1] or 'the end of the file'!r}")
        self.index += 1
        return item

    def name(self):
        return self.take(("name", "escaped"))[1]


def read_range(reader):
    if reader.peek()[1] != "[":
        return None
    reader.take(value="[")
    first = int(reader.take(("number",))[1])
    reader.take(value=":")
    last = int(reader.take(("number",))[1])
    reader.take(value="]")
    return first, last


def declared_bits(name, bounds):
    if bounds is None:
        return [name]
    first, last = bounds
    step = 1 if last >= first else -1
    return [f"{name}[{index}]" for index in range(first, last + step, step)]


def read_netlist(path):
    """A flat structural netlist of named cell instances, as OpenROAD writes it."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: the netlist is missing")
    reader = Reader(tokens(path.read_text(), path), path)

    # Read the module header
    reader.take(("name",), "module")
    module = reader.name()
    reader.take(value="(")
    header = []
    while reader.peek()[1] != ")":
        header.append(reader.name())
        if reader.peek()[1] == ",":
            reader.take(value=",")
    reader.take(value=")")
    reader.take(value=";")

    netlist = Netlist(module, {}, [], path=path)
    buses, declared = {}, set()

    def declare(name, bounds, line, direction=None):
        for bit in declared_bits(name, bounds):
            if bit in declared and direction is None and bit in netlist.ports:
                continue
            if bit in declared:
                raise NetlistError(f"{path}:{line}: net {bit} is declared twice")
            declared.add(bit)
            netlist.nets.append(bit)
            if direction:
                netlist.ports[bit] = direction
        if bounds is not None:
            buses[name] = bounds

    # Read declarations and instances
    while True:
        kind, word, line = reader.peek()
        if kind == "end":
            raise NetlistError(f"{path}: no endmodule")
        if word == "endmodule" and kind == "name":
            reader.take()
            break
        if kind == "name" and word in ("input", "output", "inout", "wire"):
            reader.take()
            if word == "inout":
                raise NetlistError(f"{path}:{line}: inout ports are not supported")
            bounds = read_range(reader)
            while True:
                name = reader.name()
                if word != "wire" and name not in header:
                    raise NetlistError(f"{path}:{line}: {word} {name} is not in the module's port list")
                declare(name, bounds, line, None if word == "wire" else word)
                if reader.peek()[1] != ",":
                    break
                reader.take(value=",")
            reader.take(value=";")
            continue
        if kind == "name" and word in ("assign", "module", "reg", "supply0", "supply1", "tri", "parameter"):
            raise NetlistError(f"{path}:{line}: {word} statements are not supported in a flat cell netlist")
        netlist.instances.append(read_instance(reader, buses, declared, path))

    undeclared = [
        name for name in header if not any(bit in netlist.ports for bit in declared_bits(name, buses.get(name)))
    ]
    if undeclared:
        raise NetlistError(f"{path}: port {', '.join(undeclared)} has no direction")
    if reader.peek()[0] != "end":
        raise NetlistError(f"{path}:{reader.peek()[2]}: text after endmodule")

    names = [instance.name for instance in netlist.instances]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"{path}: instance {', '.join(repeated)} appears twice")
    return netlist


def read_instance(reader, buses, declared, path):
    cell = reader.name()
    name = reader.name()
    line = reader.peek()[2]
    reader.take(value="(")
    pins = {}
    while reader.peek()[1] != ")":
        if reader.peek()[0] == "end":
            raise NetlistError(f"{path}: the file ends inside instance {name}")
        if reader.peek()[1] != ".":
            raise NetlistError(f"{path}:{reader.peek()[2]}: instance {name} has a positional connection")
        reader.take(value=".")
        pin = reader.name()
        reader.take(value="(")
        kind, word, where = reader.peek()
        if word == ")":
            raise NetlistError(f"{path}:{where}: pin {pin} of instance {name} is unconnected")
        if kind == "constant" or word == "{":
            raise NetlistError(f"{path}:{where}: pin {pin} of instance {name} is tied to {word!r}, which is not read")
        net = reader.name()
        if reader.peek()[1] == "[":
            reader.take(value="[")
            net = f"{net}[{int(reader.take(('number',))[1])}]"
            reader.take(value="]")
        elif net in buses:
            raise NetlistError(f"{path}:{where}: pin {pin} of instance {name} takes the whole bus {net}")
        if net not in declared:
            raise NetlistError(f"{path}:{where}: net {net} of instance {name} is not declared")
        if pin in pins:
            raise NetlistError(f"{path}:{where}: pin {pin} of instance {name} is connected twice")
        pins[pin] = net
        reader.take(value=")")
        if reader.peek()[1] == ",":
            reader.take(value=",")
    reader.take(value=")")
    reader.take(value=";")
    return Instance(cell, name, pins, line)


# Parasitics

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}


def number(text, where):
    return finite_number(text, where, NetlistError)


def spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


def read_spef_caps(path):
    """Each net's total capacitance in farads, from its *D_NET line."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: the SPEF is missing")
    scale, names, caps, section = None, {}, {}, None
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words:
            continue
        where = f"{path}:{line_number}"
        key = words[0]
        if key == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"{where}: cannot read the capacitance unit: {raw.strip()!r}")
            scale = float(words[1]) * SPEF_UNITS[words[2].upper()]
        elif key == "*NAME_MAP":
            section = "names"
        elif key == "*D_NET":
            section = "net"
            if len(words) != 3:
                raise NetlistError(f"{where}: cannot read the net line: {raw.strip()!r}")
            if scale is None:
                raise NetlistError(f"{where}: *D_NET before *C_UNIT")
            net = words[1]
            if net.startswith("*"):
                if net[1:] not in names:
                    raise NetlistError(f"{where}: net {net} is not in the name map")
                net = names[net[1:]]
            net = spef_name(net)
            if net in caps:
                raise NetlistError(f"{where}: net {net} appears twice")
            total = number(words[2], where)
            if total < 0:
                raise NetlistError(f"{where}: net {net} has a negative capacitance")
            caps[net] = total * scale
        elif section == "names" and re.fullmatch(r"\*\d+", key):
            if len(words) != 2:
                raise NetlistError(f"{where}: cannot read the name map line: {raw.strip()!r}")
            names[key[1:]] = spef_name(words[1])
        elif key.startswith("*") and not re.fullmatch(r"\*\d+(:\S+)?", key) and section == "names":
            section = None
    if not caps:
        raise NetlistError(f"{path}: no *D_NET in the SPEF")
    return caps


# Kit models for Icarus

# Icarus refuses an ifnone on an edge-sensitive path, so the run's copy of the kit models drops those
# default paths. Every other path stays, and the SDF gives each one its delay.
IFNONE_EDGE = re.compile(r"ifnone\s*\(\s*(?:posedge|negedge)\s[^;]*;")


def icarus_models(verilog_folder, folder):
    """A copy of the kit's cell models that Icarus reads, and the primitives beside it, with the count dropped."""
    verilog_folder, folder = Path(verilog_folder), Path(folder)
    source = verilog_folder / "sg13g2_stdcell.v"
    primitives = verilog_folder / "sg13g2_udp.v"
    for path in (source, primitives):
        if not path.is_file():
            raise NetlistError(f"{path}: the kit's Verilog model is missing")
    text, dropped = IFNONE_EDGE.subn("", source.read_text())
    models = folder / "sg13g2_stdcell_icarus.v"
    models.write_text(text)
    return [models, primitives], dropped

