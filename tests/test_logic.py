"""Liberty expressions at given levels: the next states and conditions of the cells."""

import itertools

import pytest

from terse.logic import LogicError, evaluate, names


def test_enable_flop_next_state_in_every_state():
    for d, de, iq in itertools.product((0, 1), repeat=3):
        want = d if de else iq
        assert evaluate("(D&DE) | (IQ&!DE)", {"D": d, "DE": de, "IQ": iq}) == want


def test_scan_flop_next_state_in_every_state():
    for d, scd, sce in itertools.product((0, 1), repeat=3):
        want = scd if sce else d
        assert evaluate("(D&!SCE) | (SCD&SCE)", {"D": d, "SCD": scd, "SCE": sce}) == want


@pytest.mark.parametrize("expr, want", [
    ("D&!Q", 1), ("!D&Q", 0), ("D Q'", 1), ("D*Q'", 1), ("D+Q", 1), ("!(D|Q)", 0),
    ("D^Q", 1), ("Q^D", 1), ("1&Q", 0), ("0|D", 1), ("!!D", 1), ("(Q)'", 1),
])
def test_operators(expr, want):
    assert evaluate(expr, {"D": 1, "Q": 0}) == want


def test_and_binds_before_or_and_xor_between():
    assert evaluate("A|B&C", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("A&B|C", {"A": 0, "B": 1, "C": 1}) == 1
    assert evaluate("A^B&C", {"A": 1, "B": 1, "C": 0}) == 1


@pytest.mark.parametrize("expr", ["", "D&", "(D&Q", "D)Q", "D$Q", "&D", "D Q )"])
def test_garbled_expressions_fail(expr):
    with pytest.raises(LogicError):
        evaluate(expr, {"D": 1, "Q": 0})


def test_a_name_without_a_level_fails_naming_it():
    with pytest.raises(LogicError, match="DE"):
        evaluate("D&DE", {"D": 1})


def test_a_level_that_is_no_bit_fails():
    with pytest.raises(LogicError, match="not 0 or 1"):
        evaluate("D", {"D": 2})


def test_names():
    assert names("(D&DE) | (IQ&!DE)") == {"D", "DE", "IQ"}
