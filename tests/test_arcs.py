# ------------------------------------------------------------------------------
# test_arcs.py   Liberty boolean expressions at pin levels
# ------------------------------------------------------------------------------

import itertools

import pytest

from jigsaw.arcs import evaluate


def levels(a, b, c):
    return {"A": a, "B": b, "C_1": c}


def every():
    return [levels(*bits) for bits in itertools.product((0, 1), repeat=3)]


# ------------------------------------------------------------------------------
# Operators
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("expression, truth", [
    ("A",             lambda a, b, c: a),
    ("!A",            lambda a, b, c: 1 - a),
    ("A & B",         lambda a, b, c: a & b),
    ("A*B",           lambda a, b, c: a & b),
    ("A | B",         lambda a, b, c: a | b),
    ("A+B",           lambda a, b, c: a | b),
    ("A ^ B",         lambda a, b, c: a ^ b),
    ("!A & B | C_1",  lambda a, b, c: ((1 - a) & b) | c),
    ("A | B & C_1",   lambda a, b, c: a | (b & c)),
    ("!(A | B)",      lambda a, b, c: 1 - (a | b)),
    ("(A+B)*!C_1",    lambda a, b, c: (a | b) & (1 - c)),
    ("!!A",           lambda a, b, c: a),
    ("((A))",         lambda a, b, c: a),
    ("A & 1",         lambda a, b, c: a),
    ("A | 0",         lambda a, b, c: a),
])
def test_operators(expression, truth):
    for level in every():
        assert evaluate(expression, level) == truth(level["A"], level["B"], level["C_1"])


# Liberty order: inversion, then XOR, then AND, then OR
@pytest.mark.parametrize("expression, truth", [
    ("A | B ^ C_1", lambda a, b, c: a | (b ^ c)),
    ("A & B ^ C_1", lambda a, b, c: a & (b ^ c)),
    ("A ^ B & C_1", lambda a, b, c: (a ^ b) & c),
    ("A ^ B | C_1", lambda a, b, c: (a ^ b) | c),
])
def test_xor_binds_tightest(expression, truth):
    for level in every():
        assert evaluate(expression, level) == truth(level["A"], level["B"], level["C_1"])


# ------------------------------------------------------------------------------
# Garbled expressions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("expression", ["A & D", "a & B", "CLK"])
def test_unknown_name_fails(expression):
    with pytest.raises(ValueError, match="level"):
        evaluate(expression, levels(1, 1, 1))


@pytest.mark.parametrize("expression", ["(A & B", "A & B)", "((A | B)", "(A))", ")A("])
def test_unbalanced_parentheses_fail(expression):
    with pytest.raises(ValueError):
        evaluate(expression, levels(1, 0, 1))


@pytest.mark.parametrize("expression", ["", "A &", "& A", "A | | B"])
def test_garbled_expression_fails(expression):
    with pytest.raises(ValueError):
        evaluate(expression, levels(1, 0, 1))
