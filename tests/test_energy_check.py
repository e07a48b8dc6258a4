import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
spec = importlib.util.spec_from_file_location("energy_check", ROOT / "runs" / "energy_check.py")
energy_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy_check)


@pytest.mark.parametrize("stated, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (math.nan, False)])
def test_a_cycle_fails_just_past_the_tolerance(stated, passes):
    assert (energy_check.judge([("1", 1.0, stated, 1.0)], []) == []) == passes


@pytest.mark.parametrize("doubled, passes", [(1.0099, True), (1.0101, False), (0.9899, False)])
def test_a_cycle_fails_where_the_doubled_hold_moves_it(doubled, passes):
    assert (energy_check.judge([("1", 1.0, 1.0, doubled)], []) == []) == passes


@pytest.mark.parametrize("simulated", [(1.0, 2.0), (2.0, 1.0)])
def test_swapped_edges_fail_in_either_order(simulated):
    edges = [("rise", simulated[0], 1.0), ("fall", simulated[1], 2.0)]
    assert (energy_check.judge([], edges) == []) == (simulated == (1.0, 2.0))


def test_edges_too_close_to_tell_apart_are_not_judged():
    assert energy_check.judge([], [("rise", 1.04, 1.0), ("fall", 1.0, 1.04)]) == []
    assert energy_check.judge([], [("rise", 1.06, 1.0), ("fall", 1.0, 1.06)]) != []


def edges_of(path, label):
    liberty = energy_check.Liberty(path)
    event, = [event for event in energy_check.EVENTS if event.label == label]
    return {edge: [name for name, _ in terms] for edge, terms in energy_check.liberty_edges(liberty, event)}


def test_an_enable_edge_that_moves_q_is_summed_twice_from_the_old_liberty():
    assert edges_of(CASES / "lat1_1_counted_twice.lib", "1")["GATE rise"] == ["GATE rise", "GATE to Q rise"]


def test_an_enable_edge_that_moves_q_is_summed_once_from_the_library():
    assert edges_of(ROOT / "lib" / "erbank__tt_025C_0v50.lib", "1")["GATE rise"] == ["GATE to Q rise"]
    assert edges_of(ROOT / "lib" / "erbank__tt_025C_0v50.lib", "3")["GATE rise"] == ["GATE rise"]


def garbled(text, how):
    if how == "cut":
        return text[: len(text) // 2]
    if how == "when":
        return text.replace('when : "D&Q";', 'when : "D&&Q";')
    return text.replace('related_pin : "GATE";\n                rise_power', 'related_pin : "D";\n                rise_power')


@pytest.mark.parametrize("how", ["missing", "cut", "when", "arc"])
def test_a_missing_or_garbled_liberty_fails(tmp_path, how):
    text = (ROOT / "lib" / "erbank__tt_025C_0v50.lib").read_text()
    path = tmp_path / "cell.lib"
    if how != "missing":
        path.write_text(garbled(text, how))
        assert path.read_text() != text
    with pytest.raises(energy_check.CheckError):
        for event in energy_check.EVENTS:
            energy_check.liberty_edges(energy_check.Liberty(path), event)
