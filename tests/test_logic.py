import pytest

from vane_load.logic import FunctionError, sensitising_states

A2111OI = "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"
A2111OI_INPUTS = ["A1", "A2", "B1", "C1", "D1"]


def as_set(states):
    return {tuple(sorted(state.items())) for state in states}


def test_a2111oi_a1():
    # Y = !(A1&A2 | B1 | C1 | D1): A1 reaches Y only through the AND with A2,
    # so A2 = 1 and B1 = C1 = D1 = 0, and Y = !A1
    states = sensitising_states(A2111OI, "A1", A2111OI_INPUTS, "negative_unate")
    assert states == [{"A2": 1, "B1": 0, "C1": 0, "D1": 0}]


def test_a2111oi_b1():
    # B1 reaches Y when C1 = D1 = 0 and the AND term is 0, that is A1 A2 in 00, 01 or 10
    states = sensitising_states(A2111OI, "B1", A2111OI_INPUTS, "negative_unate")
    assert len(states) == 3
    assert as_set(states) == as_set([
        {"A1": 0, "A2": 0, "C1": 0, "D1": 0},
        {"A1": 0, "A2": 1, "C1": 0, "D1": 0},
        {"A1": 1, "A2": 0, "C1": 0, "D1": 0},
    ])


def test_a2111oi_has_no_positive_state():
    assert sensitising_states(A2111OI, "A1", A2111OI_INPUTS, "positive_unate") == []


def test_nand2():
    # Y = !(A&B) follows A only with B = 1
    assert sensitising_states("(!A) | (!B)", "A", ["A", "B"], "negative_unate") == [{"B": 1}]


def test_buffer():
    assert sensitising_states("(A)", "A", ["A"], "positive_unate") == [{}]


@pytest.mark.parametrize("function", ["(A & B", "A & | B", "A $ B"])
def test_malformed(function):
    with pytest.raises(FunctionError):
        sensitising_states(function, "A", ["A", "B"], "positive_unate")
