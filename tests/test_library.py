import itertools

import pytest

from sipitch import library


def majority(a, b, c):
    return int(a + b + c >= 2)


def test_carry_function_is_the_inverted_majority():
    tree = library.parse(library.CELLS["sip_maj3i_1"].outputs["CO_N"])
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert library.evaluate(tree, {"A": a, "B": b, "CI": c}) == 1 - majority(a, b, c)


def test_precedence_of_the_operators():
    # ! binds tightest, then &, then ^, then |
    tree = library.parse("!A&B^C|D")
    assert tree == ("|", ("^", ("&", ("!", "A"), "B"), "C"), "D")


@pytest.mark.parametrize("text", ["A&", "(A|B", "A|B)", "A B", "a&B", "A&&B", "", "A+B"])
def test_garbled_functions_fail(text):
    with pytest.raises(library.FunctionError):
        library.parse(text)


def test_arcs_of_the_priority_cell():
    arcs = {(arc.related, arc.output): arc for arc in library.CELLS["sip_prio_1"].arcs()}
    assert set(arcs) == {("REQ", "GRANT"), ("KILL_IN", "GRANT"), ("REQ", "KILL_OUT_N"), ("KILL_IN", "KILL_OUT_N")}
    assert arcs["REQ", "GRANT"].sense == "positive_unate"
    assert arcs["KILL_IN", "GRANT"].sense == "negative_unate"
    assert arcs["KILL_IN", "GRANT"].states == ({"REQ": 1},)
    assert arcs["KILL_IN", "KILL_OUT_N"].states == ({"REQ": 0},)
    # a rising GRANT comes from KILL_IN falling
    assert arcs["KILL_IN", "GRANT"].edges("rise") == [("fall", {"REQ": 1})]


def test_arcs_of_the_carry_cell_have_two_side_states():
    for arc in library.CELLS["sip_maj3i_1"].arcs():
        assert arc.sense == "negative_unate"
        assert len(arc.states) == 2
        assert len(arc.edges("rise")) == 2


def test_exclusive_or_is_non_unate():
    arcs = {(arc.related, arc.output): arc for arc in library.CELLS["sip_inc_1"].arcs()}
    assert arcs["A", "S"].sense == "non_unate"
    assert arcs["A", "CO_N"].sense == "negative_unate"


def test_function_of_an_unknown_pin_fails():
    cell = library.Cell("bad", ("A",), {"Y": "!(A&B)"}, ("A", "Y"))
    with pytest.raises(library.FunctionError, match="reads B"):
        cell.arcs()


def test_conditions_and_verilog():
    assert library.when({"A": 1, "B": 0, "CI": 1}) == "A&!B&CI"
    assert library.verilog(library.parse("(REQ&!KILL_IN)")) == "(REQ & ~KILL_IN)"


def test_states_count_in_binary():
    states = list(library.CELLS["sip_prio_1"].states())
    assert states == [
        {"REQ": 0, "KILL_IN": 0}, {"REQ": 0, "KILL_IN": 1}, {"REQ": 1, "KILL_IN": 0}, {"REQ": 1, "KILL_IN": 1}
    ]
