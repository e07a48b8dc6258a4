import pytest

from erbank.characterise import combinational, liberty
from erbank.characterise.cells import Combinational, cell
from erbank.characterise.config import Corner
from erbank.characterise.jobs import Scale
from erbank.characterise.measure import CharacterisationError
from erbank.gates import GATES, Gate

CORNER = Corner("tt_025C_0v50", "tt", 0.5, 25.0)
DRIVER = cell("erbank__wwldrv_2")
XOR = Combinational(Gate("erbank__xor2_1", ("A", "B"), (("Y", "A^B"),)))
SCALE = Scale(slew=100e-9, load=7e-15, delay=300e-9, output_slew=100e-9)


def grid(base):
    return [[base * (1 + 0.1 * row + 0.02 * column) for column in range(5)] for row in range(5)]


def entry(states, delay):
    return {"states": states, "delay": [grid(delay), grid(delay * 1.2)], "slew": [grid(80e-9), grid(90e-9)], "energy": [grid(1e-15), grid(2e-15)]}


def driver_results():
    gate = DRIVER.gate
    arcs = {(pin, output, sense): entry([side for side, found in gate.sensitised(pin, output) if found == sense], 400e-9)
            for pin, output in gate.arcs() for sense in {found for _, found in gate.sensitised(pin, output)}}
    return {"scale": SCALE, "capacitance": {"SEL": [0.6e-15, 0.7e-15], "WE": [0.65e-15]},
            "leakage": {(0, 0): 4.6e-12, (0, 1): 4.7e-12, (1, 0): 4.7e-12, (1, 1): 6.1e-12},
            "arcs": arcs, "input_energy": {"SEL": [[0.09e-15, -0.08e-15]] * 5, "WE": [[0.07e-15, -0.07e-15]] * 5}}


def cell_of(text):
    group, = liberty.read(text).all("cell")
    return group


def pin(group, name):
    found, = [item for item in group.all("pin") if item.names == [name]]
    return found


def timings(group, related):
    return [item for item in group.all("timing") if item.attributes["related_pin"] == [related]]


def test_a_driver_has_its_functions_and_unate_arcs():
    group = cell_of(liberty.write(CORNER, [(DRIVER, "driver.spice", 3.68, driver_results())]))
    assert pin(group, "WWL").attributes["function"] == ["SEL&WE"]
    assert pin(group, "WWL_N").attributes["function"] == ["!(SEL&WE)"]
    for output, sense in (("WWL", "positive_unate"), ("WWL_N", "negative_unate")):
        for related in ("SEL", "WE"):
            found, = timings(pin(group, output), related)
            assert found.attributes["timing_sense"] == [sense]
            assert "when" not in found.attributes
    assert float(group.attributes["area"][0]) == pytest.approx(3.68 * 2.72)
    assert len(group.all("leakage_power")) == 4


def test_a_driver_has_no_latch_or_constraint():
    text = liberty.write(CORNER, [(DRIVER, "driver.spice", 3.68, driver_results())])
    assert "latch (" not in text and "setup_" not in text and "min_pulse_width" not in text


def test_input_energy_is_written_for_the_states_that_move_no_output():
    group = cell_of(liberty.write(CORNER, [(DRIVER, "driver.spice", 3.68, driver_results())]))
    power, = pin(group, "SEL").all("internal_power")
    assert power.attributes["when"] == ["!WE"]
    assert float(pin(group, "SEL").attributes["capacitance"][0]) == pytest.approx(0.65)


def test_a_non_unate_arc_takes_a_state_for_each_sense():
    results = {"scale": SCALE, "capacitance": {"A": [1e-15], "B": [1e-15]},
               "leakage": {(0, 0): 1e-12, (0, 1): 2e-12, (1, 0): 3e-12, (1, 1): 4e-12},
               "arcs": {("A", "Y", 1): entry([{"B": 0}], 300e-9), ("A", "Y", 0): entry([{"B": 1}], 350e-9),
                        ("B", "Y", 1): entry([{"A": 0}], 300e-9), ("B", "Y", 0): entry([{"A": 1}], 350e-9)},
               "input_energy": {"A": [], "B": []}}
    group = cell_of(liberty.write(CORNER, [(XOR, "xor.spice", 2.3, results)]))
    found = {item.attributes["timing_sense"][0]: item.attributes["when"][0] for item in timings(pin(group, "Y"), "A")}
    assert found == {"positive_unate": "!B", "negative_unate": "B"}
    assert not pin(group, "A").all("internal_power")


def test_a_missing_arc_or_leakage_state_fails():
    results = driver_results()
    del results["arcs"][("WE", "WWL", 1)]
    with pytest.raises(CharacterisationError, match="no arc from WE to WWL"):
        liberty.write(CORNER, [(DRIVER, "driver.spice", 3.68, results)])
    results = driver_results()
    del results["leakage"][(1, 1)]
    with pytest.raises(CharacterisationError, match="3 states"):
        liberty.write(CORNER, [(DRIVER, "driver.spice", 3.68, results)])
    results = driver_results()
    results["input_energy"]["WE"] = results["input_energy"]["WE"][:4]
    with pytest.raises(CharacterisationError, match="4 slews"):
        liberty.write(CORNER, [(DRIVER, "driver.spice", 3.68, results)])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_slowest_side_state_sets_each_table_entry(monkeypatch, order):
    gate = Gate("erbank__ao21_1", ("A", "B", "C"), (("Y", "A&(B|C)"),))
    delays = {(1, 0): 200e-9, (0, 1): 500e-9, (1, 1): 300e-9}

    class Bench:
        cell = Combinational(gate)

    def fake(bench, scale, slew, load, name, quiet=True):
        found = {"Y": []}
        sides = [side for side in gate.sides(name) if gate.moves(name, side)]
        for at in [at for at in order if at < len(sides)]:
            side = sides[at]
            delay = delays.get((side.get("B", 1), side.get("C", 1)), 100e-9)
            for rising in (1, 0):
                found["Y"].append((side, rising, rising, delay * (1 + rising), delay / 10, delay * 1e-8))
        quiet_edges = [(side, rising, 0.1e-15) for side in gate.sides(name) if not gate.moves(name, side) for rising in (1, 0)]
        return found, [1e-15], quiet_edges if quiet else []

    monkeypatch.setattr(combinational, "pin_edges", fake)
    tables = combinational.arcs(Bench(), SCALE)
    entry = tables["A", "Y", 1]
    assert len(entry["states"]) == 3
    assert entry["delay"][1][2][2] == pytest.approx(2 * 500e-9)
    assert entry["delay"][0][0][4] == pytest.approx(500e-9)
    assert entry["slew"][1][2][2] == pytest.approx(50e-9)
    assert entry["energy"][0][2][2] == pytest.approx(5e-15)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_greater_delay_wins_in_either_order(order):
    edges = [({"B": at}, 1, 1, delay, 10e-9 * (at + 1), 0.0) for at, delay in zip((0, 1), (300e-9, 700e-9))]
    chosen = combinational._worst([edges[at] for at in order])
    assert chosen[3] == 700e-9 and chosen[0] == {"B": 1}


def test_gray_code_visits_every_state_by_single_steps():
    codes = combinational.gray(3)
    assert sorted(codes) == list(range(8))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(codes, codes[1:]))


def test_the_driver_cells_are_known_with_the_word_centre():
    for name in ("erbank__wwldrv_2", "erbank__wwldrv_4", "erbank__rdsel4_1"):
        described = cell(name)
        assert described.gate is GATES[name] and described.load == pytest.approx(7e-15)
        assert described.reads == () and described.keys == ()
