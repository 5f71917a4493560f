"""Tests of the Liberty expression reader"""

import itertools

import pytest

from knit_slice.characterise.expression import Expression, ExpressionError


def table(text, names):
    """The expression's value for every assignment of its names, in binary order."""
    expression = Expression(text, "case")
    return [expression(dict(zip(names, bits))) for bits in itertools.product((0, 1), repeat=len(names))]


def truth(function, count):
    return [int(function(*bits)) for bits in itertools.product((0, 1), repeat=count)]


# Precedence

@pytest.mark.parametrize("text, function", [
    ("!A & B", lambda a, b, c: (not a) and b),
    ("A | B & C", lambda a, b, c: a or (b and c)),
    ("A & B | C", lambda a, b, c: (a and b) or c),
    ("A ^ B & C", lambda a, b, c: a != (b and c)),
    ("A & B ^ C", lambda a, b, c: (a and b) != c),
    ("A | B ^ C", lambda a, b, c: a or (b != c)),
    ("A ^ B | C", lambda a, b, c: (a != b) or c),
    ("!A ^ B", lambda a, b, c: (not a) != b),
    ("!(A | B) & C", lambda a, b, c: (not (a or b)) and c),
    ("A + B * C", lambda a, b, c: a or (b and c)),
    ("~A | B", lambda a, b, c: (not a) or b),
])
def test_precedence_runs_not_and_xor_or(text, function):
    print(f"evaluating {text!r} over every assignment of A, B and C")
    assert table(text, ["A", "B", "C"]) == truth(function, 3)


def test_xor_and_or_hold_the_same_names_in_either_order():
    print("checking that A ^ B & C and B & C ^ A agree, and differ from (A ^ B) & C")
    assert table("A ^ B & C", "ABC") == table("B & C ^ A", "ABC")
    assert table("A ^ B & C", "ABC") != table("(A ^ B) & C", "ABC")


# Liberty forms

@pytest.mark.parametrize("text, function", [
    ("A B", lambda a, b, c: a and b),
    ("A B | C", lambda a, b, c: (a and b) or c),
    ("A B ^ C", lambda a, b, c: (a and b) != c),
    ("A (B | C)", lambda a, b, c: a and (b or c)),
    ("A !B", lambda a, b, c: a and not b),
    ("A'", lambda a, b, c: not a),
    ("A B'", lambda a, b, c: a and not b),
    ("(A | B)'", lambda a, b, c: not (a or b)),
    ("A''", lambda a, b, c: a),
    ("A' B' C'", lambda a, b, c: not (a or b or c)),
])
def test_juxtaposition_is_and_and_a_trailing_apostrophe_is_not(text, function):
    print(f"evaluating the Liberty form {text!r}")
    assert table(text, ["A", "B", "C"]) == truth(function, 3)


def test_names_are_listed_once_in_order_of_appearance():
    print("listing the names of B_N & A_1 | !B_N ^ _x")
    assert Expression("B_N & A_1 | !B_N ^ _x").names == ["B_N", "A_1", "_x"]


def test_constants():
    print("evaluating the constants 0 and 1 alone and with a name")
    assert Expression("1")({}) == 1
    assert Expression("0")({}) == 0
    assert Expression("!0")({}) == 1
    assert Expression("A & 1").names == ["A"]
    assert [Expression("A & 1")({"A": a}) for a in (0, 1)] == [0, 1]
    assert [Expression("A | 1")({"A": a}) for a in (0, 1)] == [1, 1]
    assert [Expression("A ^ 1")({"A": a}) for a in (0, 1)] == [1, 0]


def test_values_are_read_as_booleans():
    print("evaluating A & B with values other than 0 and 1")
    assert Expression("A & B")({"A": 2, "B": True}) == 1
    assert Expression("A & B")({"A": 0, "B": 5}) == 0


# Garbled text

@pytest.mark.parametrize("text, problem", [
    ("(A & B", "an unclosed parenthesis"),
    ("((A)", "an unclosed parenthesis"),
    ("A &", "a missing operand"),
    ("& A", "a missing operand"),
    ("A & & B", "a missing operand"),
    ("!", "a missing operand"),
    ("()", "a missing operand"),
    ("'A", "a missing operand"),
    ("A $ B", "unexpected '\\$'"),
    ("A = B", "unexpected '='"),
    ("A 2", "2 is not a constant 0 or 1"),
    ("A B)", "text after the expression"),
    ("", "no expression"),
    ("   ", "no expression"),
])
def test_garbled_text_fails_naming_the_source(text, problem):
    print(f"reading the garbled expression {text!r}")
    with pytest.raises(ExpressionError, match=f"^cells/ks_case_1/cell.toml: function of Y: {problem}"):
        Expression(text, "cells/ks_case_1/cell.toml: function of Y")


@pytest.mark.parametrize("text", ["10", "A & 01"])
def test_a_number_of_two_digits_fails(text):
    print(f"reading {text!r}, which holds a number that is not a Liberty constant")
    with pytest.raises(ExpressionError, match="^case: "):
        Expression(text, "case")


def test_unknown_name_at_evaluation_fails():
    print("evaluating A & B with a value for A alone")
    expression = Expression("A & B", "legal of ks_case_1")
    with pytest.raises(ExpressionError, match="^legal of ks_case_1: B has no value in 'A & B'$"):
        expression({"A": 1})
