from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from erbank.benches.__main__ import main
from erbank.benches.cells import CELLS
from erbank.benches.circuit import LOOSE, TIED, Fixture, describe_state, port_states
from erbank.benches.hold import margins, worst
from erbank.benches.netlist import SENSED, check_ports, cut, read_subckt

ROOT = Path(__file__).parent.parent
RFBIT = CELLS["erbank__rfbit_1"]
RFBIT2R = CELLS["erbank__rfbit2r_1"]
SUPPLY = 0.5


@pytest.mark.parametrize("cell", [RFBIT, RFBIT2R])
def test_the_register_bits_match_their_schematics(cell):
    check_ports(read_subckt(ROOT / "cells" / f"{cell.name}.cdl", cell.name), cell)
    assert cell.outputs == [port.bitline for port in cell.ports]


def test_the_cut_of_rfbit_1_moves_the_loop_and_read_gates():
    copy = cut(read_subckt(ROOT / "cells" / "erbank__rfbit_1.cdl", RFBIT.name), ["x"])
    sensing = sorted(line.split()[0] for line in copy.body if line.split()[2:3] == ["x" + SENSED])
    driving = sorted(line.split()[0] for line in copy.body if "x" in (line.split()[1:2] + line.split()[3:4]))
    assert sensing == ["XN5", "XN6", "XN8", "XP5", "XP6", "XP8"]
    assert driving == ["XN2", "XN3", "XP2", "XP3"]


def test_every_read_port_is_on_or_off_at_either_level():
    assert port_states(CELLS["erbank__lat1_1"]) == [()]
    assert port_states(RFBIT) == [("on",), (0,), (1,)]
    assert port_states(RFBIT2R) == [("on", "on"), (0, 0), (1, 1)]
    assert describe_state(RFBIT2R, ("on", 1)) == "RWL0 on, RWL1 off with RBL1 high"


@pytest.mark.parametrize("state, expected", [
    (("on",), ["alter vhold_wwl_n dc = 0.5", "alter vhold_rwl dc = 0.5", "alter vhold_rwl_n dc = 0", f"alter rhold_rbl = {LOOSE:g}", "alter vhold_rbl dc = 0"]),
    ((0,), ["alter vhold_wwl_n dc = 0.5", "alter vhold_rwl dc = 0", "alter vhold_rwl_n dc = 0.5", f"alter rhold_rbl = {TIED:g}", "alter vhold_rbl dc = 0"]),
    ((1,), ["alter vhold_wwl_n dc = 0.5", "alter vhold_rwl dc = 0", "alter vhold_rwl_n dc = 0.5", f"alter rhold_rbl = {TIED:g}", "alter vhold_rbl dc = 0.5"]),
])
def test_the_hold_sweep_holds_the_write_clock_off_and_sets_the_read_port(state, expected):
    assert Fixture._hold_state(SimpleNamespace(cell=RFBIT), SUPPLY, state) == expected


def curves(switch):
    """A butterfly of two logistic inverters, the loop inverter switching at switch."""
    def sweep(supply, level, start, stop, count, state):
        sensed = np.linspace(start, stop, count + 1)
        feedback = supply / (1 + np.exp((sensed - switch[state]) / 0.01))
        storage = supply / (1 + np.exp((feedback - supply / 2) / 0.01))
        return sensed, {"bit": (feedback, storage)}
    return sweep


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_the_worst_margin_is_taken_over_every_port_state_in_either_order(order):
    states = [("on",), (0,), (1,)]
    switch = {("on",): 0.25, (0,): 0.20, (1,): 0.27}
    fixture = SimpleNamespace(cell=RFBIT, states=[states[k] for k in order], sweep=curves(switch))
    found = margins(fixture, SUPPLY)
    assert len(found) == 6
    assert worst(found).state == "RWL off with RBL low"


class Writer:
    """A session that keeps the commands and answers a write with a bit that follows D at once."""

    def __init__(self, folder):
        self.folder, self.sent = folder, []

    def run(self, commands):
        self.sent.append(commands)
        data = pwl(next(command for command in commands if command.startswith("alter @vd[pwl]")))
        stop = float(next(command for command in commands if command.startswith("tran")).split()[2])
        name, *vectors = next(command for command in commands if command.startswith("wrdata")).split()[1:]
        time = np.linspace(0, stop, 2001)
        level = np.interp(time, *zip(*data))
        rows = [" ".join(["time", *vectors])] + [f"{t:.12g} {SUPPLY - d:.9g} {d:.9g}" for t, d in zip(time, level)]
        (self.folder / name).write_text("\n".join(rows) + "\n")
        return []


def pwl(command):
    values = [float(word) for word in command.split("[ ")[1].split(" ]")[0].split()]
    return list(zip(values[::2], values[1::2]))


def test_a_write_drives_the_word_line_pair_as_exact_complements_with_the_read_port_on(tmp_path):
    fixture = Fixture.__new__(Fixture)
    fixture.run, fixture.cell, fixture.folder, fixture.session, fixture.transients = None, RFBIT, tmp_path, Writer(tmp_path), 0
    assert fixture.write(SUPPLY, 300e-9, 100e-9, 2e-6, 2e-9, 4e-6) == (True, True)
    commands = {command.split()[1]: command for command in fixture.session.sent[0] if command.startswith("alter @")}
    word, complement = pwl(commands["@vwwl[pwl]"]), pwl(commands["@vwwl_n[pwl]"])
    assert [time for time, _ in word] == [time for time, _ in complement]
    assert all(a + b == pytest.approx(SUPPLY) for (_, a), (_, b) in zip(word, complement))
    assert {volts for _, volts in pwl(commands["@vrwl[pwl]"])} == {SUPPLY} and {volts for _, volts in pwl(commands["@vrwl_n[pwl]"])} == {0}
    assert fixture.session.sent[0][-2] == "wrdata write1.txt v(xwrite.x) v(rbl)"


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_0v50\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "erbank__rfbit_1.cdl").read_text())
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                       "SIGNOFF_CORNER": "tt_025C_0v50", "SIGNOFF_VDD": "0.5"}.items():
        monkeypatch.setenv(key, str(value))
    return tmp_path


@pytest.mark.parametrize("bench", ["write", "vmin", "bitline"])
def test_a_liberty_without_the_cell_fails_a_register_bench(signoff, bench, capsys):
    garbled = signoff / "other.lib"
    garbled.write_text((ROOT / "tests" / "cases" / "benches" / "latch.lib").read_text().replace('"erbank__rfbit_1"', '"erbank__rfbit_2"'))
    assert main([bench, "erbank__rfbit_1", "--liberty", str(garbled)]) == 1
    assert "erbank__rfbit_1" in capsys.readouterr().err


@pytest.mark.parametrize("how", ["missing", "unended"])
def test_a_missing_or_unreadable_netlist_fails_the_bitline_bench(signoff, monkeypatch, how):
    path = signoff / "garbled.spice"
    if how == "unended":
        path.write_text((ROOT / "cells" / "erbank__rfbit_1.cdl").read_text().replace(".ENDS", "*"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    assert main(["bitline", "erbank__rfbit_1", "--liberty", str(ROOT / "tests" / "cases" / "benches" / "latch.lib")]) == 1


def test_the_bitline_bench_fails_without_the_kit(signoff, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(signoff / "nokit"))
    assert main(["bitline", "erbank__rfbit_1", "--liberty", str(ROOT / "tests" / "cases" / "benches" / "latch.lib")]) == 1


def test_a_latch_has_no_bitline_bench(signoff, monkeypatch):
    netlist = signoff / "latch.spice"
    netlist.write_text((ROOT / "cells" / "erbank__lat1_1.cdl").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert main(["bitline", "erbank__lat1_1", "--liberty", str(ROOT / "tests" / "cases" / "benches" / "latch.lib")]) == 1



def crossings(points, level):
    """The times at which a piecewise-linear wave crosses the level, in order."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("hold", [0.1e-6, 4e-6, 9e-6])
def test_each_write_meets_a_bit_that_has_held_for_the_hold(tmp_path, hold):
    fixture = Fixture.__new__(Fixture)
    fixture.run, fixture.cell, fixture.folder, fixture.session, fixture.transients = None, RFBIT, tmp_path, Writer(tmp_path), 0
    fixture.write(SUPPLY, 300e-9, 100e-9, 2e-6, 2e-9, hold)
    commands = {command.split()[1]: command for command in fixture.session.sent[0] if command.startswith("alter @")}
    edges = crossings(pwl(commands["@vwwl[pwl]"]), SUPPLY / 2)
    assert len(edges) == 5
    gaps = [rise - fall for fall, rise in zip(edges[0::2], edges[1::2])]
    assert min(gaps) >= hold * (1 - 1e-9)
    if hold > 2e-6:
        assert gaps == pytest.approx([hold, hold])
    data = crossings(pwl(commands["@vd[pwl]"]), SUPPLY / 2)
    assert data == pytest.approx([edges[1] - 100e-9, edges[3] - 100e-9])
