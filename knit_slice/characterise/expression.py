"""Boolean expressions"""

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|(.))")
OPERATORS = {"&": "and", "*": "and", "|": "or", "+": "or", "^": "xor"}
PRECEDENCE = {"or": 1, "xor": 2, "and": 3}


class ExpressionError(Exception):
    pass


def tokens(text, source):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            if constant not in ("0", "1"):
                raise ExpressionError(f"{source}: {constant} is not a constant 0 or 1 in {text!r}")
            found.append(("constant", int(constant)))
        elif symbol in OPERATORS:
            found.append(("binary", OPERATORS[symbol]))
        elif symbol in "!~":
            found.append(("not", None))
        elif symbol in "()'":
            found.append((symbol, None))
        else:
            raise ExpressionError(f"{source}: unexpected {symbol!r} in {text!r}")
        position = match.end()
    return found


class Parser:
    def __init__(self, text, source):
        self.text, self.source = text, source
        self.items = tokens(text, source)
        self.position = 0

    def fail(self, problem):
        raise ExpressionError(f"{self.source}: {problem} in {self.text!r}")

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            self.fail("no expression")
        tree = self.binary(1)
        if self.position != len(self.items):
            self.fail("text after the expression")
        return tree

    def binary(self, level):
        if level > 3:
            return self.unary()
        tree = self.binary(level + 1)
        while True:
            kind, value = self.peek()
            if kind == "binary" and PRECEDENCE[value] == level:
                self.take()
                tree = (value, tree, self.binary(level + 1))
            elif level == 3 and kind in ("name", "constant", "not", "("):
                # Read juxtaposed terms as AND, as Liberty does
                tree = ("and", tree, self.binary(level + 1))
            else:
                return tree

    def unary(self):
        kind, value = self.take()
        if kind == "not":
            tree = ("not", self.unary())
        elif kind == "name":
            tree = ("name", value)
        elif kind == "constant":
            tree = ("constant", value)
        elif kind == "(":
            tree = self.binary(1)
            if self.take()[0] != ")":
                self.fail("an unclosed parenthesis")
        else:
            self.fail("a missing operand")

        # Apply a trailing apostrophe as NOT
        while self.peek()[0] == "'":
            self.take()
            tree = ("not", tree)
        return tree


class Expression:
    def __init__(self, text, source="expression"):
        self.text = text
        self.tree = Parser(text, source).parse()
        self.source = source

    @property
    def names(self):
        found = []

        def walk(node):
            if node[0] == "name":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] == "not":
                walk(node[1])
            elif node[0] in PRECEDENCE:
                walk(node[1])
                walk(node[2])

        walk(self.tree)
        return found

    def __call__(self, values):
        def evaluate(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in values:
                    raise ExpressionError(f"{self.source}: {node[1]} has no value in {self.text!r}")
                return bool(values[node[1]])
            if kind == "constant":
                return bool(node[1])
            if kind == "not":
                return not evaluate(node[1])
            left, right = evaluate(node[1]), evaluate(node[2])
            return {"and": left and right, "or": left or right, "xor": left != right}[kind]

        return int(evaluate(self.tree))


def interchangeable(expression, names):
    """Each pair of names whose values may trade places without changing the expression anywhere."""
    names = list(names)
    rows = list(itertools.product((0, 1), repeat=len(names)))
    table = {row: expression(dict(zip(names, row))) for row in rows}
    found = []
    for first, second in itertools.combinations(range(len(names)), 2):
        swapped = []
        for row in rows:
            exchanged = list(row)
            exchanged[first], exchanged[second] = row[second], row[first]
            swapped.append(table[tuple(exchanged)] == table[row])
        if all(swapped):
            found.append((names[first], names[second]))
    return found
