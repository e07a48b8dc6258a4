import itertools
import re
from pathlib import Path

import numpy as np
import pytest

from erbank.benches import BenchError, logic
from erbank.benches.__main__ import main
from erbank.benches.liberty import capacitance
from erbank.benches.netlist import check_ports, read_subckt
from erbank.benches.transfer import NoGain, Transfer
from erbank.benches.vmin import PHASE
from erbank.gates import GATES

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
LIBERTY = CASES / "gates_tt_025C_0v50.lib"
WWLDRV = GATES["erbank__wwldrv_2"]
RDSEL = GATES["erbank__rdsel4_1"]
SUPPLY = 0.5


@pytest.mark.parametrize("name", sorted(GATES))
def test_the_stand_in_netlists_have_the_gates_ports(name):
    check_ports(read_subckt(CASES / "gates.spice", name), GATES[name])


# walk

@pytest.mark.parametrize("count", [1, 2, 3, 4])
def test_the_walk_takes_every_edge_of_every_input_in_every_state_once(count):
    order = logic.walk(count)
    steps = list(zip(order, order[1:]))
    assert order[0] == order[-1] == 0
    assert len(steps) == count * 2 ** count
    assert all(bin(before ^ after).count("1") == 1 for before, after in steps)
    every = {(vector, vector ^ (1 << pin)) for vector in range(2 ** count) for pin in range(count)}
    assert sorted(steps) == sorted(every)


def pwl_at(points, time):
    times, volts = zip(*points)
    return float(np.interp(time, times, volts))


@pytest.mark.parametrize("gate", [WWLDRV, RDSEL])
def test_the_walk_moves_one_input_a_phase_and_expects_the_function(gate):
    order = logic.walk(len(gate.inputs))
    sources, ends, stop = logic.walk_sources(gate, order, 100e-9, SUPPLY)
    assert stop == pytest.approx((len(order) - 1) * PHASE) and len(ends) == len(order) - 1
    for k, (end, expected) in enumerate(ends):
        assert end == pytest.approx((k + 1) * PHASE)
        before = {pin: pwl_at(sources[pin], k * PHASE) for pin in gate.inputs}
        after = {pin: pwl_at(sources[pin], end - PHASE / 2) for pin in gate.inputs}
        assert before == pytest.approx({pin: SUPPLY * level for pin, level in logic.levels(gate, order[k]).items()}, abs=1e-12)
        assert after == pytest.approx({pin: SUPPLY * level for pin, level in logic.levels(gate, order[k + 1]).items()}, abs=1e-12)
        assert sum(abs(before[pin] - after[pin]) > SUPPLY / 2 for pin in gate.inputs) == 1
        assert expected == {output: gate.value(output, logic.levels(gate, order[k + 1])) for output in gate.outputs}


def test_an_edge_slower_than_a_quarter_phase_fails():
    with pytest.raises(BenchError):
        logic.walk_sources(WWLDRV, logic.walk(2), 6.1e-6, SUPPLY)


def test_a_walk_that_moves_two_inputs_at_once_fails():
    with pytest.raises(BenchError):
        logic.walk_sources(WWLDRV, [0, 3, 0], 100e-9, SUPPLY)


@pytest.mark.parametrize("share, passes", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("level", [0, 1])
def test_an_output_must_end_each_phase_within_a_tenth_of_its_rail(share, passes, level):
    time = np.linspace(0, 2 * PHASE, 101)
    volts = np.full(101, level * SUPPLY)
    distance = share * SUPPLY
    volts[50:] = (1 - level) * SUPPLY
    volts[-1] = SUPPLY - distance if level else distance
    volts[50] = SUPPLY - distance if not level else distance
    ends = [(PHASE, {"WWL": 1 - level}), (2 * PHASE, {"WWL": level})]
    found = logic.misses(time, {"WWL": volts}, ends, SUPPLY)
    assert found == ([] if passes else [(0, "WWL", pytest.approx(volts[50]), 1 - level), (1, "WWL", pytest.approx(volts[-1]), level)])


# loads

def test_every_gate_output_drives_a_named_pin_of_the_bit():
    for gate in GATES.values():
        assert set(gate.outputs) <= set(logic.DRIVES)
    assert {logic.DRIVES[f"RWL{k}"] for k in range(4)} == {"RWL"} and {logic.DRIVES[f"RWL{k}_N"] for k in range(4)} == {"RWL_N"}
    assert logic.DRIVES["WWL"] == "WWL" and logic.DRIVES["WWL_N"] == "WWL_N"


def test_the_word_is_32_bits_of_met1_with_their_pins():
    ohms, farads = logic.wire()
    assert logic.LENGTH_UM == pytest.approx(161.92)
    assert ohms == pytest.approx(0.893, abs=0.001) and farads == pytest.approx(84.75e-18, abs=0.01e-18)
    pin, bit, ohms, per_um = logic.word(LIBERTY, "WWL_N")
    assert pin == "WWL_N" and bit == pytest.approx(1.2424e-15)
    assert per_um * logic.LENGTH_UM == pytest.approx(32 * 1.2424e-15 + 161.92 * 84.75e-18, rel=1e-4)


def test_an_output_with_no_word_fails():
    with pytest.raises(BenchError):
        logic.word(LIBERTY, "X")


@pytest.mark.parametrize("how", ["no pin", "not a number", "zero", "two values"])
def test_a_missing_or_garbled_pin_capacitance_fails(tmp_path, how):
    text = LIBERTY.read_text()
    block = 'pin ("RWL") {\n            direction : "input";\n            capacitance : 1.0084;'
    assert block in text
    replacement = {"no pin": block.replace('"RWL"', '"RWLX"'), "not a number": block.replace("1.0084", "one"),
                   "zero": block.replace("1.0084", "0"), "two values": block + "\n            capacitance : 1.0;"}[how]
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(block, replacement))
    with pytest.raises(BenchError):
        capacitance(path, logic.READER, "RWL")
    assert capacitance(LIBERTY, logic.READER, "RWL") == pytest.approx(1.0084e-15)


# sweeps

def test_each_input_is_swept_once_for_every_state_that_sensitises_it():
    assert [(pin, side, moved) for pin, side, moved in logic.sweeps(WWLDRV)] == [
        ("SEL", {"WE": 1}, [("WWL", 1), ("WWL_N", 0)]), ("WE", {"SEL": 1}, [("WWL", 1), ("WWL_N", 0)])]
    found = logic.sweeps(RDSEL)
    assert len(found) == 8 and sum(len(moved) for _, _, moved in found) == 24
    assert [pin for pin, _, _ in found] == ["A0", "A0", "A1", "A1", "EN", "EN", "EN", "EN"]
    assert ("EN", {"A0": 1, "A1": 0}, [("RWL1", 1), ("RWL1_N", 0)]) in found


class Recorder:
    """A session that answers each DC sweep with the gate's function, the swept input switching smoothly at a share
    of the supply over a width that is a share of the supply too. The share moves by drift for each volt that the
    supply lies below 0.5 V."""

    def __init__(self, folder, gate, switch=0.56, width=0.02, drift=0.0):
        self.folder, self.gate, self.switch, self.width, self.drift, self.sent = folder, gate, switch, width, drift, []

    def run(self, commands):
        self.sent.append(commands)
        supply = float(next(command for command in commands if command.startswith("alter vvpwr")).split()[-1])
        held = {match[1]: float(match[2]) / supply for command in commands if (match := re.match(r"alter v(\w+) dc = (\S+)", command))}
        _, source, start, stop, step = next(command for command in commands if command.startswith("dc ")).split()
        name, *vectors = next(command for command in commands if command.startswith("wrdata")).split()[1:]
        swept = np.arange(float(start), float(stop) + float(step) / 2, float(step))
        pin = next(pin for pin in self.gate.inputs if pin.lower() == source[1:])
        middle = (self.switch + self.drift * (SUPPLY - supply)) * supply
        share = 1 / (1 + np.exp(-(swept - middle) / (self.width * supply)))
        columns = []
        for vector in vectors:
            output = next(output for output in self.gate.outputs if f"v({output.lower()}_0)" == vector)
            levels = {other: round(held[other.lower()]) for other in self.gate.inputs if other != pin}
            low, high = (self.gate.value(output, {**levels, pin: level}) for level in (0, 1))
            columns.append(supply * (low + (high - low) * share))
        rows = [" ".join(["v-sweep", *vectors])] + [" ".join(f"{value:.9e}" for value in row) for row in zip(swept, *columns)]
        (self.folder / name).write_text("\n".join(rows) + "\n")
        return []


def recorded(tmp_path, gate):
    fixture = logic.GateFixture.__new__(logic.GateFixture)
    fixture.gate, fixture.folder, fixture.loads, fixture.spans = gate, tmp_path, {}, {}
    fixture.sweeps = fixture.transients = fixture.reswept = 0
    fixture.session = Recorder(tmp_path, gate)
    return fixture


def reach(supply, width=0.02):
    """How far each unity-gain point of the recorded logistic curve lies from its middle."""
    return 2 * width * supply * np.arccosh(np.sqrt(1 / (4 * width)))


def test_every_curve_is_read_from_a_coarse_sweep_and_a_fine_one_over_its_steep_stretch(tmp_path):
    fixture = recorded(tmp_path, RDSEL)
    curves = fixture.noise(SUPPLY)
    assert len(curves) == 24 and fixture.sweeps == 16
    assert curves[0].label == "A0 to RWL0 with A1 low and EN high" and curves[0].sense == 0
    for curve in curves:
        assert (curve.vil, curve.vih) == pytest.approx((0.28 - reach(SUPPLY), 0.28 + reach(SUPPLY)), abs=0.2e-3)
    coarse, fine = (next(command for command in sent if command.startswith("dc ")) for sent in fixture.session.sent[:2])
    assert coarse == f"dc va0 0 0.5 {SUPPLY / logic.COARSE:.9g}"
    _, _, start, stop, step = fine.split()
    assert float(step) == pytest.approx(SUPPLY / logic.POINTS) and float(stop) - float(start) < SUPPLY / 3
    assert "alter va1 dc = 0" in fixture.session.sent[0] and "alter ven dc = 0.5" in fixture.session.sent[0]


def dc_commands(sent):
    return [command for commands in sent for command in commands if command.startswith("dc ")]


def test_a_lower_supply_sweeps_finely_around_the_last_unity_gain_points_alone(tmp_path):
    fixture = recorded(tmp_path, RDSEL)
    fixture.session.drift = 0.1
    curves = fixture.noise(SUPPLY)
    first = len(fixture.session.sent)
    windows = [[float(word) for word in command.split()[2:4]] for command in dc_commands(fixture.session.sent)[1::2]]
    below, above = curves[0].vil - windows[0][0], windows[0][1] - curves[0].vih
    for supply in (0.45, 0.4):
        curves = fixture.noise(supply)
    later = dc_commands(fixture.session.sent[first:])
    assert fixture.sweeps == 32 and fixture.reswept == 0 and len(later) == 16
    for curve in curves:
        assert (curve.vil, curve.vih) == pytest.approx((0.57 * 0.4 - reach(0.4), 0.57 * 0.4 + reach(0.4)), abs=0.2e-3)
    _, _, low, high, step = later[8].split()
    middle = 0.565 * 0.45
    assert float(low) == pytest.approx((middle - reach(0.45)) / 0.45 * 0.4 - below, abs=float(step))
    assert float(high) == pytest.approx((middle + reach(0.45)) / 0.45 * 0.4 + above, abs=float(step))


@pytest.mark.parametrize("switch", [0.30, 0.46, 0.80])
def test_a_curve_that_has_moved_out_of_the_last_stretch_is_swept_again_across_the_supply(tmp_path, switch):
    fixture = recorded(tmp_path, WWLDRV)
    fixture.noise(SUPPLY)
    fixture.session.switch = switch
    first = len(fixture.session.sent)
    curves = fixture.noise(SUPPLY)
    assert fixture.reswept == 2 and len(dc_commands(fixture.session.sent[first:])) == 6
    for curve in curves:
        assert (curve.vil + curve.vih) / 2 == pytest.approx(switch * SUPPLY, abs=0.5e-3)


def test_a_sweep_with_a_missing_row_fails(tmp_path):
    fixture = recorded(tmp_path, WWLDRV)
    answer = fixture.session.run

    def short(commands):
        answer(commands)
        name = next(command for command in commands if command.startswith("wrdata")).split()[1]
        lines = (tmp_path / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(lines[:20] + lines[21:]) + "\n")
        return []

    fixture.session.run = short
    with pytest.raises(BenchError):
        fixture.noise(SUPPLY)


# the search

@pytest.mark.parametrize("margin, passes", [(0.2001, True), (0.1999, False)])
def test_the_noise_margin_must_be_a_fifth_of_the_supply(margin, passes):
    assert logic.meets(margin * 0.35, 0.35) == passes


class FakeGate:
    """A gate whose noise margin reaches a fifth of the supply at noise_limit and whose walk settles from walk_limit
    up; below gain_limit its curves have no gain at all."""

    noise_limit, walk_limit, gain_limit = 0.3, 0.3, 0.0
    tried = []

    def __init__(self, run, gate, liberty=None, minutes=30):
        self.gate, self.sweeps, self.transients, self.reswept = gate, 0, 0, 0
        self.loads = {output: logic.word(liberty, output) for output in gate.outputs}

    def noise(self, supply):
        if supply < self.gain_limit:
            raise NoGain("the gain peaks at 0.5")
        margin = 0.3 * supply - 0.1 * self.noise_limit
        return [Transfer("SEL to WWL with WE high", 1, 0.2, 0.3, 0.2 - 0.4 * supply, 0.3 + margin)]

    def transient(self, supply, slew, order):
        FakeGate.tried.append(supply)
        ends = [(PHASE, {"WWL": 0, "WWL_N": 1})]
        return ([] if supply >= self.walk_limit else [(0, "WWL_N", 0.1, 1)]), ends, order

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_0v50\n")
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CASES / "gates.spice", "SIGNOFF_DIR": tmp_path,
                       "SIGNOFF_CORNER": "tt_025C_0v50", "SIGNOFF_VDD": "0.5"}.items():
        monkeypatch.setenv(key, str(value))
    return tmp_path


def search(monkeypatch, capsys, **limits):
    fake = type("Fake", (FakeGate,), dict(limits, tried=[]))
    monkeypatch.setattr(logic, "GateFixture", fake)
    assert main(["vmin", "erbank__wwldrv_2", "--liberty", str(CASES / "gates_{corner}.lib")]) == 0
    out = capsys.readouterr().out
    return float(re.search(r"^vmin_mv = (\S+)$", out, re.M)[1]), out


@pytest.mark.parametrize("limit, lowest", [(0.3249, 325), (0.3251, 350), (0.4499, 450), (0.4501, 475)])
def test_the_minimum_supply_just_above_and_below_the_noise_limit(signoff, monkeypatch, capsys, limit, lowest):
    found, out = search(monkeypatch, capsys, noise_limit=limit, walk_limit=0.25)
    assert found == lowest
    assert f"{lowest / 1000 - 0.025:.3f} V: noise margin fails" in out


@pytest.mark.parametrize("limit, lowest", [(0.3749, 375), (0.3751, 400)])
def test_the_minimum_supply_just_above_and_below_the_walk_limit(signoff, monkeypatch, capsys, limit, lowest):
    found, out = search(monkeypatch, capsys, noise_limit=0.25, walk_limit=limit)
    assert found == lowest
    assert f"{lowest / 1000 - 0.025:.3f} V: noise margin passes" in out and "walk fails" in out


def test_a_supply_without_gain_fails_the_noise_margin(signoff, monkeypatch, capsys):
    found, out = search(monkeypatch, capsys, noise_limit=0.25, walk_limit=0.25, gain_limit=0.33)
    assert found == 350 and "0.325 V: noise margin fails; the gain peaks at 0.5" in out


def test_a_gate_that_passes_at_the_bottom_says_so(signoff, monkeypatch, capsys):
    found, out = search(monkeypatch, capsys, noise_limit=0.2, walk_limit=0.2)
    assert found == 250 and "the minimum supply is 250 mV or lower" in out


# wiring

@pytest.mark.parametrize("bench, cell", [("noise", "erbank__lat1_1"), ("hold", "erbank__wwldrv_2"), ("write", "erbank__rdsel4_1"),
                                         ("bitline", "erbank__wwldrv_4")])
def test_each_kind_of_cell_has_only_its_own_benches(signoff, bench, cell, capsys):
    assert main([bench, cell, "--liberty", str(CASES / "gates_{corner}.lib")]) == 1
    assert "has the benches" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["noise", "vmin"])
@pytest.mark.parametrize("how", ["missing", "unended", "other cell"])
def test_a_missing_or_unreadable_netlist_fails_a_gate_bench(signoff, monkeypatch, bench, how):
    path = signoff / "garbled.spice"
    text = (CASES / "gates.spice").read_text()
    if how == "unended":
        path.write_text(text.replace(".ends erbank__wwldrv_2", "*"))
    elif how == "other cell":
        path.write_text(text.replace("erbank__wwldrv_2", "erbank__wwldrv_3"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert main([bench, "erbank__wwldrv_2", "--liberty", str(CASES / "gates_{corner}.lib")]) == 1


def test_a_gate_netlist_with_other_ports_fails(signoff, monkeypatch):
    path = signoff / "ports.spice"
    path.write_text((CASES / "gates.spice").read_text().replace("VPWR WWL WWL_N\n", "VPWR WWL WWLB\n", 1))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert main(["noise", "erbank__wwldrv_2"]) == 1


@pytest.mark.parametrize("how", ["missing", "without the gate", "without the bit"])
def test_the_gate_vmin_needs_the_gate_and_the_bit_in_its_liberty(signoff, monkeypatch, capsys, how):
    monkeypatch.setattr(logic, "GateFixture", FakeGate)
    path = signoff / "gates.lib"
    text = LIBERTY.read_text()
    if how == "without the gate":
        path.write_text(text.replace('"erbank__wwldrv_2"', '"erbank__wwldrv_3"'))
    elif how == "without the bit":
        path.write_text(text.replace('"erbank__rfbit_1"', '"erbank__rfbit_2"'))
    assert main(["vmin", "erbank__wwldrv_2", "--liberty", str(path)]) == 1
    assert "gates.lib" in capsys.readouterr().err
