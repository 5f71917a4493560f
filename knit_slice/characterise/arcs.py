"""Timing arcs and side states"""

import itertools
from dataclasses import dataclass, field

from .expression import Expression, ExpressionError, interchangeable

EDGES = ("rise", "fall")
SENSES = {True: "positive_unate", False: "negative_unate"}


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One side state and input edge that moves an output, timed from one rail."""
    pin: str
    output: str
    state: tuple
    input_edge: str
    output_edge: str
    pair: tuple = ()
    driven: str = None

    @property
    def values(self):
        return dict(self.state)

    @property
    def when(self):
        return condition(self.values, exclude=self.pair or (self.pin,))

    @property
    def event(self):
        """The input change that a copy simulates, shared by every rail and output it moves."""
        return (self.driven or self.pin, self.state)


@dataclass
class Side:
    """The cases of one arc under one side state, at most one per output edge."""
    when: str
    cases: dict = field(default_factory=dict)

    @property
    def sense(self):
        same = {case.input_edge == case.output_edge for case in self.cases.values()}
        return SENSES[same.pop()] if len(same) == 1 else "non_unate"

    @property
    def sdf_cond(self):
        case = next(iter(self.cases.values()))
        return sdf_condition(case.values, exclude=case.pair or (case.pin,))


@dataclass
class Arc:
    pin: str
    output: str
    cases: dict = field(default_factory=dict)

    @property
    def sense(self):
        same = {case.input_edge == case.output_edge for edge in EDGES for case in self.cases[edge]}
        if same == {True}:
            return "positive_unate"
        if same == {False}:
            return "negative_unate"
        return "non_unate"

    @property
    def sides(self):
        """Each side state's cases, in the order the states first appear."""
        found = {}
        for edge in EDGES:
            for case in self.cases[edge]:
                side = found.setdefault(case.when, Side(case.when))
                if edge in side.cases:
                    raise ArcError(f"{self.pin} to {self.output}: two {edge} cases under {case.when}")
                side.cases[edge] = case
        return found


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: list
    partners: dict
    functions: dict
    states: list
    arcs: list

    @property
    def free(self):
        """The rails that a copy drives, each with its partner rail where it has one."""
        return [pin for pin in self.inputs if pin not in self.partners.values()]

    def rails(self, pin):
        """A pin and its partner rail, which switch together."""
        for true, complement in self.partners.items():
            if pin in (true, complement):
                return (true, complement)
        return (pin,)


def condition(values, exclude=()):
    """A Liberty when string for a state, leaving out the pins named."""
    names = [name for name in values if name not in exclude]
    return "&".join(name if values[name] else f"!{name}" for name in names)


def sdf_condition(values, exclude=()):
    """The same condition as a Verilog expression, as the kit's sdf_cond strings are written."""
    names = [name for name in values if name not in exclude]
    return " && ".join(f"{name} == 1'b{values[name]}" for name in names)


def toggled(state, pin, partners):
    values = dict(state)
    values[pin] = 1 - values[pin]
    if pin in partners:
        values[partners[pin]] = 1 - values[partners[pin]]
    return values


def check_swaps(spec, functions, inputs, pairs):
    """Refuse a function under which a rail of a dual-rail pair could trade places with another pin.

    OpenROAD's resizer swaps the nets of two pins whose functions are unchanged by the exchange, and a swap
    that moves one rail of a pair without its partner leaves an illegal rail state that LVS cannot see.
    """
    source = spec.path or spec.name
    railed = {pin for pair in pairs for pin in pair}
    for output, expression in functions.items():
        for first, second in interchangeable(expression, inputs):
            if first in railed or second in railed:
                raise ArcError(f"{source}: the function of {output} is unchanged when {first} and {second} trade "
                               f"places, so OpenROAD's resizer may swap their nets")


def cell_logic(spec, legal=None):
    """Every legal input state, and each arc's cases, from a cell description and its legal expression."""
    source = spec.path or spec.name
    inputs = [pin for pin, kind in spec.pins.items() if kind.endswith("input")]
    outputs = [pin for pin, kind in spec.pins.items() if kind.endswith("output")]
    partners = {true: complement for true, complement in spec.pairs if true in inputs}

    # Read the functions and the legal expression, over input pins only
    try:
        functions = {pin: Expression(spec.functions[pin], f"{source}: function of {pin}") for pin in outputs}
        allowed = Expression(legal, f"{source}: legal") if legal else None
    except ExpressionError as error:
        raise ArcError(str(error)) from None
    except KeyError as error:
        raise ArcError(f"{source}: output {error.args[0]} has no function") from None
    for label, expression in [*functions.items(), ("legal", allowed)]:
        for name in expression.names if expression else []:
            if name not in inputs:
                raise ArcError(f"{source}: {label} names {name}, which is not an input of {spec.name}")
    check_swaps(spec, functions, inputs, list(partners.items()))

    # Walk the free rails, with each complement rail following its true rail
    free = [pin for pin in inputs if pin not in partners.values()]
    states = []
    for bits in itertools.product((0, 1), repeat=len(free)):
        values = dict(zip(free, bits))
        for true, complement in partners.items():
            values[complement] = 1 - values[true]
        values = {pin: values[pin] for pin in inputs}
        if allowed is None or allowed(values):
            states.append(values)
    if not states:
        raise ArcError(f"{source}: no input state of {spec.name} is legal")

    # Collect the cases of every rail and output; a complement rail moves with its true rail
    owners = {complement: true for true, complement in partners.items()}
    arcs = []
    legal_states = [tuple(state.items()) for state in states]
    for pin in inputs:
        driven = owners.get(pin, pin)
        pair = (driven, partners[driven]) if driven in partners else (pin,)
        for output in outputs:
            arc = Arc(pin, output, {edge: [] for edge in EDGES})
            for state in states:
                after = toggled(state, driven, partners)
                if tuple(after.items()) not in legal_states:
                    continue
                before_value, after_value = functions[output](state), functions[output](after)
                if before_value == after_value:
                    continue
                case = Case(pin, output, tuple(state.items()), EDGES[state[pin]], EDGES[before_value], pair, driven)
                arc.cases[case.output_edge].append(case)
            if any(arc.cases.values()):
                arcs.append(arc)
    return CellLogic(spec.name, inputs, outputs, partners, functions, states, arcs)
