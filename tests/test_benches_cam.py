from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from erbank.benches import BenchError
from erbank.benches.__main__ import main, stimulus
from erbank.benches.cells import CELLS
from erbank.benches.circuit import Fixture, describe_state, port_states
from erbank.benches.hold import margins, worst
from erbank.benches.netlist import SENSED, check_ports, cut, read_subckt

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
CAM = CELLS["erbank__cambit_1"]
SCHEMATIC = ROOT / "cells" / "erbank__cambit_1.cdl"
SUPPLY = 0.5


def test_the_cam_bit_matches_its_schematic():
    check_ports(read_subckt(SCHEMATIC, CAM.name), CAM)
    assert CAM.outputs == ["MATCH"]
    assert CAM.inputs == ["D", "WWL", "WWL_N", "KEY", "KEY_N"]


def test_a_schematic_without_a_key_fails(tmp_path):
    path = tmp_path / "cambit_no_key.cdl"
    path.write_text(SCHEMATIC.read_text().replace(" KEY_N VGND", " VGND", 1))
    with pytest.raises(BenchError, match="missing: key_n"):
        check_ports(read_subckt(path, CAM.name), CAM)


def test_the_cut_of_cambit_1_moves_the_loop_and_match_gates():
    copy = cut(read_subckt(SCHEMATIC, CAM.name), ["x"])
    sensing = sorted(line.split()[0] for line in copy.body if line.split()[2:3] == ["x" + SENSED])
    driving = sorted(line.split()[0] for line in copy.body if "x" in (line.split()[1:2] + line.split()[3:4]))
    assert sensing == ["XN5", "XN8", "XP5", "XP6"]
    assert driving == ["XN2", "XN3", "XP2", "XP3"]


def test_the_key_is_high_low_or_masked():
    assert port_states(CAM) == [((1, 0),), ((0, 1),), ((0, 0),)]
    assert [describe_state(CAM, state) for state in port_states(CAM)] == [
        "KEY high and KEY_N low", "KEY low and KEY_N high", "KEY and KEY_N low, masked"]


@pytest.mark.parametrize("state, key, key_n", [(((1, 0),), 0.5, 0), (((0, 1),), 0, 0.5), (((0, 0),), 0, 0)])
def test_the_hold_sweep_holds_the_write_clock_off_and_sets_the_key(state, key, key_n):
    assert Fixture._hold_state(SimpleNamespace(cell=CAM), SUPPLY, state) == [
        "alter vhold_wwl_n dc = 0.5", f"alter vhold_key dc = {key:g}", f"alter vhold_key_n dc = {key_n:g}"]


def curves(switch):
    """A butterfly of two logistic inverters, the loop inverter switching at switch."""
    def sweep(supply, level, start, stop, count, state):
        sensed = np.linspace(start, stop, count + 1)
        feedback = supply / (1 + np.exp((sensed - switch[state]) / 0.01))
        storage = supply / (1 + np.exp((feedback - supply / 2) / 0.01))
        return sensed, {"bit": (feedback, storage)}
    return sweep


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_worst_margin_is_taken_over_every_key_state_in_either_order(order):
    states = port_states(CAM)
    switch = {states[0]: 0.25, states[1]: 0.24, states[2]: 0.21}
    fixture = SimpleNamespace(cell=CAM, states=[states[k] for k in order], sweep=curves(switch))
    found = margins(fixture, SUPPLY)
    assert len(found) == 6
    assert worst(found).state == "KEY and KEY_N low, masked"


class Writer:
    """A session that keeps the commands and answers a write with a bit that follows D at once, and MATCH with it or stuck high."""

    def __init__(self, folder, match=True):
        self.folder, self.match, self.sent = folder, match, []

    def run(self, commands):
        self.sent.append(commands)
        data = pwl(next(command for command in commands if command.startswith("alter @vd[pwl]")))
        stop = float(next(command for command in commands if command.startswith("tran")).split()[2])
        name, *vectors = next(command for command in commands if command.startswith("wrdata")).split()[1:]
        time = np.linspace(0, stop, 2001)
        level = np.interp(time, *zip(*data))
        match = level if self.match else np.full_like(level, SUPPLY)
        rows = [" ".join(["time", *vectors])] + [f"{t:.12g} {SUPPLY - d:.9g} {m:.9g}" for t, d, m in zip(time, level, match)]
        (self.folder / name).write_text("\n".join(rows) + "\n")
        return []


def pwl(command):
    values = [float(word) for word in command.split("[ ")[1].split(" ]")[0].split()]
    return list(zip(values[::2], values[1::2]))


def writer_fixture(folder, match=True):
    fixture = Fixture.__new__(Fixture)
    fixture.run, fixture.cell, fixture.folder, fixture.session, fixture.transients = None, CAM, folder, Writer(folder, match), 0
    return fixture


def test_a_write_holds_key_high_and_judges_match(tmp_path):
    fixture = writer_fixture(tmp_path)
    assert fixture.write(SUPPLY, 300e-9, 100e-9, 2e-6, 2e-9, 4e-6) == (True, True)
    commands = {command.split()[1]: command for command in fixture.session.sent[0] if command.startswith("alter @")}
    assert {volts for _, volts in pwl(commands["@vkey[pwl]"])} == {SUPPLY}
    assert {volts for _, volts in pwl(commands["@vkey_n[pwl]"])} == {0}
    word, complement = pwl(commands["@vwwl[pwl]"]), pwl(commands["@vwwl_n[pwl]"])
    assert all(a + b == pytest.approx(SUPPLY) for (_, a), (_, b) in zip(word, complement))
    assert fixture.session.sent[0][-2] == "wrdata write1.txt v(xwrite.x) v(match)"


def test_a_match_stuck_high_fails_the_write_of_0(tmp_path):
    assert writer_fixture(tmp_path, match=False).write(SUPPLY, 300e-9, 100e-9, 2e-6, 2e-9, 4e-6) == (True, False)


def test_the_stimulus_comes_from_the_cells_own_template_and_says_so(capsys):
    stimulus(CAM, CASES / "latch.lib")
    assert "the centre of erbank__cambit_1's delay template" in capsys.readouterr().out


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_0v50\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC.read_text())
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                       "SIGNOFF_CORNER": "tt_025C_0v50", "SIGNOFF_VDD": "0.5"}.items():
        monkeypatch.setenv(key, str(value))
    return tmp_path


@pytest.mark.parametrize("bench", ["write", "vmin"])
def test_a_liberty_without_the_cell_fails_a_cam_bench(signoff, bench, capsys):
    garbled = signoff / "other.lib"
    garbled.write_text((CASES / "latch.lib").read_text().replace('"erbank__cambit_1"', '"erbank__cambit_2"'))
    assert main([bench, "erbank__cambit_1", "--liberty", str(garbled)]) == 1
    assert "erbank__cambit_1" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["write", "vmin"])
def test_a_missing_liberty_fails_a_cam_bench(signoff, bench, capsys):
    assert main([bench, "erbank__cambit_1", "--liberty", str(signoff / "none_{corner}.lib")]) == 1
    assert "none_tt_025C_0v50.lib" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["hold", "write", "vmin"])
@pytest.mark.parametrize("how", ["missing", "unended", "keyless"])
def test_a_missing_or_unreadable_netlist_fails_a_cam_bench(signoff, monkeypatch, bench, how):
    path = signoff / "garbled.spice"
    if how == "unended":
        path.write_text(SCHEMATIC.read_text().replace(".ENDS", "*"))
    elif how == "keyless":
        path.write_text(SCHEMATIC.read_text().replace(" KEY KEY_N VGND", " VGND", 1))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert main([bench, "erbank__cambit_1", "--liberty", str(CASES / "latch.lib")]) == 1


def test_the_cam_bit_has_no_bitline_bench(signoff):
    assert main(["bitline", "erbank__cambit_1", "--liberty", str(CASES / "latch.lib")]) == 1
