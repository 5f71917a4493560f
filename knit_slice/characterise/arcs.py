"""Timing arcs and side states"""

import itertools
from dataclasses import dataclass, field

from .expression import Expression, ExpressionError

EDGES = ("rise", "fall")


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One side state and input edge that moves an output."""
    pin: str
    output: str
    state: tuple
    input_edge: str
    output_edge: str

    @property
    def values(self):
        return dict(self.state)

    @property
    def when(self):
        return condition(self.values, exclude=self.pin)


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


@dataclass
class CellLogic:
    name: str
    inputs: list
    outputs: list
    partners: dict
    functions: dict
    states: list
    arcs: list


def condition(values, exclude=None):
    """A Liberty when string for a state, leaving out one pin and its partner rail."""
    names = [name for name in values if exclude is None or name not in (exclude, f"{exclude}_N")]
    return "&".join(name if values[name] else f"!{name}" for name in names)


def toggled(state, pin, partners):
    values = dict(state)
    values[pin] = 1 - values[pin]
    if pin in partners:
        values[partners[pin]] = 1 - values[partners[pin]]
    return values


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

    # Collect the cases of every free pin and output
    arcs = []
    legal_states = [tuple(state.items()) for state in states]
    for pin in free:
        for output in outputs:
            arc = Arc(pin, output, {edge: [] for edge in EDGES})
            for state in states:
                after = toggled(state, pin, partners)
                if tuple(after.items()) not in legal_states:
                    continue
                before_value, after_value = functions[output](state), functions[output](after)
                if before_value == after_value:
                    continue
                case = Case(pin, output, tuple(state.items()), EDGES[state[pin]], EDGES[before_value])
                arc.cases[case.output_edge].append(case)
            if any(arc.cases.values()):
                arcs.append(arc)
    return CellLogic(spec.name, inputs, outputs, partners, functions, states, arcs)
