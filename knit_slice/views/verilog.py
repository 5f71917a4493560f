"""Verilog function model ports"""

import re

DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
HEADER = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;", re.S)
DECLARATION = re.compile(r"\b(input|output|inout)\b([^;]*);")


class VerilogError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def ports(text, source):
    """The module's name and its ports in order, each with I, O or B."""
    code = strip_comments(text)
    modules = re.findall(r"\bmodule\b", code)
    if len(modules) != 1:
        raise VerilogError(f"{source}: {len(modules)} modules; a function model holds one")
    header = HEADER.search(code)
    if not header:
        raise VerilogError(f"{source}: cannot read the module header")
    name, listed = header.group(1), header.group(2).strip()
    body = code[header.end():]
    if "endmodule" not in body:
        raise VerilogError(f"{source}: module {name} has no endmodule")
    body = body[:body.index("endmodule")]

    # Read the port list, in either the ANSI or the older form
    order, directions = [], {}
    if re.search(r"\b(input|output|inout)\b", listed):
        current = None
        for item in (part.strip() for part in listed.split(",")):
            words = item.split()
            if words and words[0] in DIRECTIONS:
                current = DIRECTIONS[words[0]]
                words = [w for w in words[1:] if w not in ("wire", "reg", "logic")]
            if current is None or len(words) != 1:
                raise VerilogError(f"{source}: cannot read the port {item!r} of module {name}")
            order.append(words[0])
            directions[words[0]] = current
        declared = []
    else:
        order = [item.strip() for item in listed.split(",")] if listed else []
        declared = DECLARATION.findall(body)
    for item in order:
        if not re.fullmatch(r"[A-Za-z_]\w*", item):
            raise VerilogError(f"{source}: cannot read the port {item!r} of module {name}")
    if len(set(order)) != len(order):
        raise VerilogError(f"{source}: a port of module {name} is listed twice")

    # Give each listed port its declared direction
    for keyword, names in declared:
        if "[" in names:
            raise VerilogError(f"{source}: {keyword} {names.strip()} is a vector; cell ports are single bits")
        for item in (part.strip() for part in names.split(",")):
            item = re.sub(r"^(wire|reg|logic)\s+", "", item)
            if item not in order:
                raise VerilogError(f"{source}: {keyword} {item} is not in the port list of module {name}")
            if item in directions:
                raise VerilogError(f"{source}: port {item} of module {name} is declared twice")
            directions[item] = DIRECTIONS[keyword]
    undeclared = [item for item in order if item not in directions]
    if undeclared:
        raise VerilogError(f"{source}: port {', '.join(undeclared)} of module {name} has no direction")
    return name, [(item, directions[item]) for item in order]


def check_against(text, source, circuit, supplies):
    """Refuse a model whose name, port order or directions differ from the schematic's signal ports."""
    name, found = ports(text, source)
    if name != circuit.name:
        raise VerilogError(f"{source}: the module is named {name}, not {circuit.name}")
    expected = [(port, circuit.directions[port]) for port in circuit.ports if port not in supplies]
    if [port for port, _ in found] != [port for port, _ in expected]:
        raise VerilogError(f"{source}: the ports ({', '.join(p for p, _ in found)}) differ from the signal ports "
                           f"of {circuit.path} ({', '.join(p for p, _ in expected)})")
    for (port, direction), (_, wanted) in zip(found, expected):
        if direction != wanted:
            raise VerilogError(f"{source}: port {port} has direction {direction}, "
                               f"but {circuit.path} gives it {wanted}")
