import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
SWAPPED = CASES / "cambit_1_keys_swapped.lib"
spec = importlib.util.spec_from_file_location("key_energy_check", ROOT / "runs" / "key_energy_check.py")
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

# the simulated key edges of cambit_1 at tt (fJ), from runs/key_energy_check.md, in the order of check.EVENTS
SIMULATED_TT = [(0.2687, 0.4611), (-0.0924, 0.1110), (-0.0741, 0.1038), (0.0170, 0.3427)]


def edge(simulated, stated, doubled=None, event="e", name="rise"):
    return (event, name, simulated, stated, simulated if doubled is None else doubled)


@pytest.mark.parametrize("stated, passes", [(1.1019, True), (1.1021, False), (0.8981, True), (0.8979, False), (math.nan, False)])
def test_an_edge_fails_just_past_a_tenth_plus_the_floor(stated, passes):
    assert (check.judge([edge(1.0, stated)]) == []) == passes


@pytest.mark.parametrize("stated, passes", [(0.0129, True), (0.0131, False), (-0.0079, False)])
def test_a_small_edge_is_held_to_the_floor(stated, passes):
    assert (check.judge([edge(0.01, stated)]) == []) == passes


@pytest.mark.parametrize("doubled, passes", [(1.0119, True), (1.0121, False), (0.9879, False)])
def test_an_edge_fails_where_the_doubled_hold_moves_it(doubled, passes):
    assert (check.judge([edge(1.0, 1.0, doubled)]) == []) == passes


@pytest.mark.parametrize("simulated", [(-0.09, 0.11), (0.11, -0.09)])
def test_the_edges_of_one_event_fail_swapped_in_either_order(simulated):
    found = check.judge([edge(simulated[0], -0.09, name="rise"), edge(simulated[1], 0.11, name="fall")])
    assert any("swapped" in failure for failure in found) == (simulated == (0.11, -0.09))


def test_edges_of_two_events_are_not_compared_for_a_swap():
    found = check.judge([edge(0.2, 0.2, event="a"), edge(0.3, 0.3, event="b")])
    assert found == []


def terms(path):
    liberty = check.Liberty(path)
    return {(event.key, event.stored): dict(check.liberty_edges(liberty, event)) for event in check.EVENTS}


def test_the_old_liberty_adds_a_key_pins_energy_to_an_edge_that_moves_match():
    found = terms(SWAPPED)
    assert [name for name, _ in found["KEY", 0]["KEY rise"]] == ["KEY rise", "KEY to MATCH fall"]
    assert [name for name, _ in found["KEY", 1]["KEY rise"]] == ["KEY rise"]
    assert [name for name, _ in found["KEY_N", 1]["KEY_N fall"]] == ["KEY_N fall", "KEY_N to MATCH rise"]


def test_the_old_liberty_fails_against_the_simulated_edges():
    liberty = check.Liberty(SWAPPED)
    edges = []
    for event, simulated in zip(check.EVENTS, SIMULATED_TT):
        for value, (name, parts) in zip(simulated, check.liberty_edges(liberty, event)):
            edges.append((event.name, name, value, sum(part for _, part in parts), value))
    found = check.judge(edges)
    assert len([failure for failure in found if "fJ against" in failure]) == 8
    assert any("KEY rise and KEY fall fit the Liberty better swapped" in failure for failure in found)


@pytest.mark.parametrize("state, expected", [({"D": 0, "KEY": 0, "KEY_N": 0}, 1), ({"D": 0, "KEY": 1, "KEY_N": 0}, 0),
                                             ({"D": 1, "KEY": 1, "KEY_N": 0}, 1), ({"D": 1, "KEY": 0, "KEY_N": 1}, 0),
                                             ({"D": 0, "KEY": 0, "KEY_N": 1}, 1)])
def test_match_is_the_compare_of_the_stored_bit(state, expected):
    assert check.match(state) == expected


def test_each_key_moves_match_on_the_stored_level_it_compares():
    assert [(event.key, event.stored, event.moving) for event in check.EVENTS] == [
        ("KEY", 0, True), ("KEY", 1, False), ("KEY_N", 0, False), ("KEY_N", 1, True)]


def garbled(text, how):
    if how == "cut":
        return text[: len(text) // 2]
    if how == "function":
        return text.replace('function : "!(IQ&KEY_N|IQ_N&KEY)";', 'function : "!(IQ&KEY|IQ_N&KEY_N)";')
    if how == "when":
        return text.replace('related_pin : "KEY";\n                rise_power', 'related_pin : "KEY";\n                when : "!KEY_N&&D";\n                rise_power')
    return text.replace('related_pin : "KEY";\n                rise_power', 'related_pin : "D";\n                rise_power')


@pytest.mark.parametrize("how", ["missing", "cut", "function", "when", "arc"])
def test_a_missing_or_garbled_liberty_fails(tmp_path, how):
    text = SWAPPED.read_text()
    path = tmp_path / "cell.lib"
    if how != "missing":
        path.write_text(garbled(text, how))
        assert path.read_text() != text
    with pytest.raises(check.CheckError):
        liberty = check.Liberty(path)
        for event in check.EVENTS:
            check.liberty_edges(liberty, event)


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt erbank__cambit_1 D WWL WWL_N KEY VGND VNB VPB VPWR MATCH\n.ends\n")
    with pytest.raises(check.CheckError):
        check.ports(path)
    with pytest.raises(check.CheckError):
        check.ports(tmp_path / "missing.spice")
