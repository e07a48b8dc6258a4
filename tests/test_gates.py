import pytest

from erbank.gates import GATES, Gate, GateError, gate_named


def test_word_line_driver_truth_table():
    gate = GATES["erbank__wwldrv_4"]
    for state in gate.states():
        both = state["SEL"] & state["WE"]
        assert gate.value("WWL", state) == both
        assert gate.value("WWL_N", state) == 1 - both


def test_read_select_decodes_one_word_while_enabled():
    gate = GATES["erbank__rdsel4_1"]
    for state in gate.states():
        word = state["A0"] + 2 * state["A1"]
        for k in range(4):
            assert gate.value(f"RWL{k}", state) == int(state["EN"] and word == k)
            assert gate.value(f"RWL{k}_N", state) == 1 - gate.value(f"RWL{k}", state)


def test_each_arc_of_the_decoder_has_one_sensitising_state():
    gate = GATES["erbank__rdsel4_1"]
    assert len(gate.arcs()) == 24
    assert gate.sensitised("A0", "RWL1") == [({"A1": 0, "EN": 1}, 1)]
    assert gate.sensitised("A0", "RWL0_N") == [({"A1": 0, "EN": 1}, 1)]
    assert gate.sensitised("EN", "RWL2_N") == [({"A0": 0, "A1": 1}, 0)]
    assert gate.sensitised("A1", "RWL3") == [({"A0": 1, "EN": 1}, 1)]


def test_a_non_unate_arc_shows_both_senses():
    gate = Gate("sum", ("A", "B", "C"), (("S", "A^B^C"), ("CO", "A&B|C&(A^B)")))
    senses = sorted(sense for _, sense in gate.sensitised("A", "S"))
    assert senses == [0, 0, 1, 1]
    assert gate.sensitised("A", "CO") == [({"B": 1, "C": 0}, 1), ({"B": 0, "C": 1}, 1)]


def test_moves_names_only_the_outputs_that_change():
    gate = GATES["erbank__rdsel4_1"]
    assert gate.moves("A0", {"A1": 1, "EN": 1}) == {"RWL2": 0, "RWL3": 1, "RWL2_N": 1, "RWL3_N": 0}
    assert gate.moves("A0", {"A1": 1, "EN": 0}) == {}


def test_precedence_of_the_operators():
    gate = Gate("mixed", ("A", "B", "C"), (("Y", "A|B&C"), ("Z", "!A^B")))
    assert gate.value("Y", {"A": 1, "B": 0, "C": 0}) == 1
    assert gate.value("Y", {"A": 0, "B": 1, "C": 0}) == 0
    assert gate.value("Z", {"A": 0, "B": 1, "C": 0}) == 0


@pytest.mark.parametrize("function", ["A&", "(A&B", "A&B)", "A&Q", "A B", "A&&B", "A+B", ""])
def test_a_garbled_function_fails(function):
    with pytest.raises(GateError):
        Gate("broken", ("A", "B"), (("Y", function),))


def test_a_pin_named_twice_fails():
    with pytest.raises(GateError):
        Gate("twice", ("A", "A"), (("Y", "A"),))


def test_a_missing_level_and_an_unknown_gate_fail():
    with pytest.raises(GateError):
        GATES["erbank__wwldrv_2"].value("WWL", {"SEL": 1})
    with pytest.raises(GateError):
        gate_named("erbank__nokit_1")
