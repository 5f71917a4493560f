"""Tests of the timing arcs and side states"""

import dataclasses
from pathlib import Path

import pytest

from knit_slice.characterise.arcs import ArcError, cell_logic, condition
from knit_slice.characterise.expression import Expression, interchangeable
from knit_slice.characterise.characteriser import legal_expressions
from knit_slice.layout import cell as cell_description

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterise" / "cells"


def xor2():
    return cell_description.read(ROOT / "cells" / "ks_xor2_1" / "cell.toml", "ks_xor2_1")


def gate2(**changes):
    spec = cell_description.read(CASES / "ks_gate2_1" / "cell.toml", "ks_gate2_1")
    return dataclasses.replace(spec, **changes)


def states(*rows, names=("A", "A_N", "B", "B_N")):
    return [dict(zip(names, row)) for row in rows]


# ks_xor2_1

def test_xor2_has_four_legal_states():
    print("listing the legal states of ks_xor2_1 under its sign-off legal expression")
    legal = legal_expressions(ROOT)["ks_xor2_1"]
    logic = cell_logic(xor2(), legal)
    assert logic.inputs == ["A", "A_N", "B", "B_N"]
    assert logic.outputs == ["Y", "Y_N"]
    assert logic.partners == {"A": "A_N", "B": "B_N"}
    assert logic.states == states((0, 1, 0, 1), (0, 1, 1, 0), (1, 0, 0, 1), (1, 0, 1, 0))


def test_xor2_has_eight_non_unate_arcs_with_two_cases_per_edge():
    print("listing the arcs of ks_xor2_1, from both rails of each pair, and the side states of each output edge")
    logic = cell_logic(xor2(), legal_expressions(ROOT)["ks_xor2_1"])
    assert [(arc.pin, arc.output) for arc in logic.arcs] == [
        ("A", "Y"), ("A", "Y_N"), ("A_N", "Y"), ("A_N", "Y_N"), ("B", "Y"), ("B", "Y_N"), ("B_N", "Y"), ("B_N", "Y_N")]
    for arc in logic.arcs:
        assert arc.sense == "non_unate"
        assert sorted(arc.cases) == ["fall", "rise"]
        for edge in ("rise", "fall"):
            assert len(arc.cases[edge]) == 2
            assert {case.input_edge for case in arc.cases[edge]} == {"rise", "fall"}
            for case in arc.cases[edge]:
                assert (case.pin, case.output, case.output_edge) == (arc.pin, arc.output, edge)
                assert case.driven == arc.pin.removesuffix("_N")


def test_complement_case_is_the_true_rails_event_with_the_other_input_edge():
    print("checking that A_N to Y shares A to Y's input changes, with its own rail's edge")
    logic = cell_logic(xor2(), legal_expressions(ROOT)["ks_xor2_1"])
    true = next(arc for arc in logic.arcs if (arc.pin, arc.output) == ("A", "Y"))
    complement = next(arc for arc in logic.arcs if (arc.pin, arc.output) == ("A_N", "Y"))
    for edge in ("rise", "fall"):
        for first, second in zip(true.cases[edge], complement.cases[edge]):
            assert first.event == second.event
            assert first.input_edge != second.input_edge
            assert first.when == second.when


def test_side_states_hold_one_case_per_output_edge():
    print("grouping the cases of B to Y by side state")
    logic = cell_logic(xor2(), legal_expressions(ROOT)["ks_xor2_1"])
    arc = next(arc for arc in logic.arcs if (arc.pin, arc.output) == ("B", "Y"))
    sides = arc.sides
    assert list(sides) == ["!A&A_N", "A&!A_N"]
    assert [side.sense for side in sides.values()] == ["positive_unate", "negative_unate"]
    assert [side.sdf_cond for side in sides.values()] == ["A == 1'b0 && A_N == 1'b1", "A == 1'b1 && A_N == 1'b0"]
    assert all(sorted(side.cases) == ["fall", "rise"] for side in sides.values())


def test_xor2_b_to_y_fall_cases():
    print("checking the two side states in which B moves Y from 1 to 0")
    logic = cell_logic(xor2(), legal_expressions(ROOT)["ks_xor2_1"])
    arc = next(arc for arc in logic.arcs if (arc.pin, arc.output) == ("B", "Y"))
    cases = arc.cases["fall"]
    assert [case.values for case in cases] == states((0, 1, 1, 0), (1, 0, 0, 1))
    assert [case.input_edge for case in cases] == ["fall", "rise"]
    assert [case.when for case in cases] == ["!A&A_N", "A&!A_N"]
    for case in cases:
        assert logic.functions["Y"](case.values) == 1


def test_condition_leaves_out_the_pins_named():
    print("writing when strings for a state with and without a switched pair")
    values = {"A": 1, "A_N": 0, "B": 0, "B_N": 1}
    assert condition(values) == "A&!A_N&!B&B_N"
    assert condition(values, exclude=("A", "A_N")) == "!B&B_N"
    assert condition(values, exclude=("B", "B_N")) == "A&!A_N"


def test_complement_case_leaves_out_its_whole_pair():
    print("writing the when string of a case timed from A_N, which must leave out A as well")
    logic = cell_logic(xor2(), legal_expressions(ROOT)["ks_xor2_1"])
    arc = next(arc for arc in logic.arcs if (arc.pin, arc.output) == ("A_N", "Y"))
    assert sorted(case.when for case in arc.cases["rise"]) == ["!B&B_N", "B&!B_N"]


# Interchangeable pins

@pytest.mark.parametrize("functions, pair", [
    ({"Y": "A ^ B", "Y_N": "!(A ^ B)"}, "A and B"),
    ({"Y": "(A & B_N) | (A_N & B)", "Y_N": "(A & B) | (A_N & B_N)"}, "A and B_N"),
    ({"Y": "(A ^ B) & (A ^ A_N) & (B ^ B_N)", "Y_N": "!(A ^ B) & (A ^ A_N) & (B ^ B_N)"}, "A and B_N"),
], ids=["plain", "sum_of_products", "xor_guard"])
def test_function_with_interchangeable_rails_fails(functions, pair):
    print(f"reading ks_xor2_1 with functions {functions}, under which {pair} trade places")
    spec = dataclasses.replace(xor2(), functions=functions)
    with pytest.raises(ArcError, match=f"cell.toml: the function of Y is unchanged when {pair} trade places, "
                                       f"so OpenROAD's resizer may swap their nets$"):
        cell_logic(spec, legal_expressions(ROOT)["ks_xor2_1"])


def test_committed_functions_have_no_interchangeable_pins():
    print("checking that no two pins of ks_xor2_1 trade places under either committed function")
    logic = cell_logic(xor2(), legal_expressions(ROOT)["ks_xor2_1"])
    for output, expression in logic.functions.items():
        assert interchangeable(expression, logic.inputs) == []
        for state in logic.states:
            assert expression(state) == (state["A"] ^ state["B"] ^ (output == "Y_N"))


def test_interchangeable_single_rail_pins_are_allowed():
    print("reading ks_gate2_1, whose single-rail X and X2 may trade places under Y = X & X2")
    logic = cell_logic(gate2(functions={"Y": "X & X2"}))
    assert interchangeable(logic.functions["Y"], logic.inputs) == [("X", "X2")]


def test_interchangeable_finds_each_pair_in_either_order():
    print("finding the interchangeable pairs of A & B | C and of C | B & A")
    for text in ("A & B | C", "C | B & A"):
        assert interchangeable(Expression(text), ["A", "B", "C"]) == [("A", "B")]
        assert interchangeable(Expression(text), ["C", "B", "A"]) == [("B", "A")]


# Legal expression

def test_gate2_without_a_legal_expression_has_every_state():
    print("listing the states and arcs of the case cell ks_gate2_1 with no legal expression")
    logic = cell_logic(gate2())
    assert logic.states == states((0, 0), (0, 1), (1, 0), (1, 1), names=("X", "X2"))
    assert [(arc.pin, arc.output, arc.sense) for arc in logic.arcs] == [("X", "Y", "non_unate"),
                                                                       ("X2", "Y", "non_unate")]
    assert all(len(arc.cases[edge]) == 2 for arc in logic.arcs for edge in ("rise", "fall"))


def test_legal_expression_removes_forbidden_states_and_cases():
    print("applying the legal expression !(X & X2) to ks_gate2_1")
    logic = cell_logic(gate2(), "!(X & X2)")
    assert logic.states == states((0, 0), (0, 1), (1, 0), names=("X", "X2"))
    for arc in logic.arcs:
        assert arc.sense == "positive_unate"
        assert [len(arc.cases["rise"]), len(arc.cases["fall"])] == [1, 1]
        for case in arc.cases["rise"] + arc.cases["fall"]:
            assert not (case.values["X"] and case.values["X2"])
    x = logic.arcs[0]
    assert x.cases["rise"][0].values == {"X": 0, "X2": 0}
    assert x.cases["fall"][0].values == {"X": 1, "X2": 0}


def test_legal_expression_can_leave_an_input_without_arcs():
    print("applying the legal expression !X2 to ks_gate2_1, so X2 never switches")
    logic = cell_logic(gate2(), "!X2")
    assert logic.states == states((0, 0), (1, 0), names=("X", "X2"))
    assert [(arc.pin, arc.sense) for arc in logic.arcs] == [("X", "positive_unate")]


def test_legal_expression_that_allows_nothing_fails():
    print("applying the legal expression X & !X to ks_gate2_1")
    with pytest.raises(ArcError, match="ks_gate2_1/cell.toml: no input state of ks_gate2_1 is legal$"):
        cell_logic(gate2(), "X & !X")


def test_legal_expression_naming_a_non_input_fails():
    print("applying a legal expression that names the output Y")
    with pytest.raises(ArcError, match="cell.toml: legal names Y, which is not an input of ks_gate2_1$"):
        cell_logic(gate2(), "!(X & Y)")


def test_garbled_legal_expression_fails():
    print("applying the garbled legal expression (X & X2")
    with pytest.raises(ArcError, match="cell.toml: legal: an unclosed parenthesis"):
        cell_logic(gate2(), "(X & X2")


# Functions

@pytest.mark.parametrize("function, name", [("X & Y", "Y"), ("X ^ Q", "Q")])
def test_function_naming_a_non_input_fails(function, name):
    print(f"reading the function Y = {function}, which names {name}")
    with pytest.raises(ArcError, match=f"cell.toml: Y names {name}, which is not an input of ks_gate2_1$"):
        cell_logic(gate2(functions={"Y": function}))


def test_garbled_function_fails_naming_the_output():
    print("reading the garbled function Y = X ^")
    with pytest.raises(ArcError, match="cell.toml: function of Y: a missing operand"):
        cell_logic(gate2(functions={"Y": "X ^"}))


def test_output_without_a_function_fails():
    print("reading ks_gate2_1 with no function for Y")
    with pytest.raises(ArcError, match="cell.toml: output Y has no function$"):
        cell_logic(gate2(functions={}))
