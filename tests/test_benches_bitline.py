import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from erbank.benches import BenchError
from erbank.benches import bitline
from erbank.benches.bitline import (AREA_AF, FINE, FRINGE_AF, LENGTH_UM, PHASE, SHEET_OHMS, STEP, WIDTH_UM, WORDS, Array, array, line,
                                    read_figures, reads_within, receiver_text, wire, worst)
from erbank.benches.cells import CELLS
from erbank.benches.netlist import read_subckt

ROOT = Path(__file__).parent.parent
RFBIT = CELLS["erbank__rfbit_1"]
RFBIT2R = CELLS["erbank__rfbit2r_1"]
SUPPLY = 0.5


def waveform(read, data, supply=SUPPLY, rise=1e-6, slew=0.1e-6, stop=None, points=4001):
    """An enable that rises with its middle at rise, and a bitline that starts at the opposite rail and moves
    straight to its own, passing half the supply read seconds after the enable's middle."""
    stop = stop or rise + 4 * read + 1e-6
    time = np.linspace(0, stop, points)
    time = np.union1d(time, [point for point in (rise, rise + read) if point < stop])
    enable = np.interp(time, [0, rise - slew, rise + slew, stop], [0, 0, supply, supply])
    start, end = (1 - data) * supply, data * supply
    bitline_volts = np.interp(time, [0, rise, rise + 2 * read, stop], [start, start, end, end])
    return time, enable, bitline_volts


@pytest.mark.parametrize("read", [499.9e-9, 500.1e-9, 1999.9e-9, 2000.1e-9])
@pytest.mark.parametrize("data", [0, 1])
def test_the_read_time_is_read_on_either_side_of_each_limit(read, data):
    found, level = read_figures(*waveform(read, data), SUPPLY, data)
    assert found == pytest.approx(read, abs=0.02e-9)
    assert (found > 500e-9) == (read > 500e-9) and (found > 2000e-9) == (read > 2000e-9)
    assert level == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("share", [0.0999, 0.1001])
@pytest.mark.parametrize("data", [0, 1])
def test_the_level_is_the_distance_from_the_rail_at_the_end(share, data):
    time, enable, volts = waveform(300e-9, data)
    volts[-1] = (1 - share) * SUPPLY if data else share * SUPPLY
    _, level = read_figures(time, enable, volts, SUPPLY, data)
    assert level == pytest.approx(share)
    assert reads_within({("RBL", data): (300e-9, level)}) == (share <= 0.1)


@pytest.mark.parametrize("read, passes", [(39.9e-6, True), (40.1e-6, False), (None, False)])
def test_a_read_must_pass_half_the_supply_within_the_phase(read, passes):
    assert reads_within({("RBL", 1): (1e-6, 0.01), ("RBL", 0): (read, 0.01)}) == passes


def test_a_read_that_never_passes_half_the_supply_has_no_time():
    time, enable, volts = waveform(300e-9, 1)
    volts = np.minimum(volts, 0.49 * SUPPLY)
    assert read_figures(time, enable, volts, SUPPLY, 1)[0] is None


@pytest.mark.parametrize("start, fails", [(0.0999, False), (0.1001, True)])
def test_the_bitline_must_start_near_the_opposite_rail(start, fails):
    time, enable, volts = waveform(300e-9, 1)
    volts[time < 1e-6] = start * SUPPLY
    if fails:
        with pytest.raises(BenchError):
            read_figures(time, enable, volts, SUPPLY, 1)
    else:
        read_figures(time, enable, volts, SUPPLY, 1)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_the_worst_read_is_the_slowest_and_the_worst_level_the_largest_in_any_order(order):
    reads = [(("RBL0", 1), (604e-9, 0.0001)), (("RBL0", 0), (220e-9, 0.0003)), (("RBL1", 1), (602e-9, 0.0002))]
    assert worst(dict(reads[k] for k in order)) == (604e-9, 0.0003)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_read_that_never_passes_makes_the_worst_none_in_either_order(order):
    reads = [(("RBL", 1), (None, 0.3)), (("RBL", 0), (220e-9, 0.0001))]
    assert worst(dict(reads[k] for k in order)) == (None, 0.3)


def garbled(how):
    time, enable, volts = waveform(300e-9, 1)
    if how == "nan":
        volts[10] = np.nan
    elif how == "short":
        volts = volts[:-1]
    elif how == "backwards":
        time[5], time[6] = time[6], time[5]
    elif how == "no enable":
        enable = np.zeros_like(enable)
    elif how == "enable twice":
        enable = np.where(time > 3e-6, 0.0, enable)
    elif how == "two points":
        time, enable, volts = time[:2], enable[:2], volts[:2]
    return time, enable, volts


@pytest.mark.parametrize("how", ["nan", "short", "backwards", "no enable", "enable twice", "two points"])
def test_a_garbled_read_fails(how):
    with pytest.raises(BenchError):
        read_figures(*garbled(how), SUPPLY, 1)


def test_a_read_of_neither_value_fails():
    with pytest.raises(BenchError):
        read_figures(*waveform(300e-9, 1), SUPPLY, 2)


def test_no_reads_fail():
    with pytest.raises(BenchError):
        worst({})


# wire

def technology():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's technology file can't be read"
    return (Path(root) / "sky130A/libs.tech/magic/sky130A.tech").read_text()


def test_the_met2_figures_are_the_kits():
    text = technology()
    drc = re.search(r"^drc\b.*?^end\b", text, re.S | re.M)[0]
    extract = re.search(r"^extract\b.*?^end\b", text, re.S | re.M)[0]
    nominal = re.split(r"^variants \(\),\(orig\),\(si\)\s*$", extract, flags=re.M)
    assert len(nominal) == 3, "the extract section no longer has one nominal resistance block and one nominal capacitance block"
    resistances, capacitances = nominal[1].split("variants")[0], nominal[2].split("variants")[0]
    assert float(re.search(r"resist\s+\(allm2\)/metal2\s+(\S+)", resistances)[1]) / 1000 == SHEET_OHMS
    assert float(re.search(r"defaultareacap\s+allm2 metal2\s+(\S+)", capacitances)[1]) == AREA_AF
    assert float(re.search(r"defaultperimeter\s+allm2 metal2\s+(\S+)", capacitances)[1]) == FRINGE_AF
    assert float(re.search(r"width allm2,m2fill (\d+) .*\(met2\.1\)", drc)[1]) / 1000 == WIDTH_UM
    rescap = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice").read_text()
    assert float(re.search(r"\brm2\s*=\s*(\S+)", rescap)[1]) == SHEET_OHMS


def test_the_line_holds_the_whole_wire_in_fifteen_sections():
    ohms, farads = wire()
    assert ohms == pytest.approx(0.125 / 0.14) and farads == pytest.approx((17.5 * 0.14 + 2 * 37.76) * 1e-18)
    lines = line("rbl")
    resistors = [line_ for line_ in lines if line_.startswith("r")]
    capacitors = [line_ for line_ in lines if line_.startswith("c")]
    assert len(resistors) == WORDS - 1 and len(capacitors) == WORDS
    assert sum(float(item.split()[3]) for item in resistors) == pytest.approx(ohms * LENGTH_UM, rel=1e-5)
    assert sum(float(item.split()[3]) for item in capacitors) == pytest.approx(farads * LENGTH_UM, rel=1e-5)
    assert resistors[0].split()[1:3] == ["rbl_0", "rbl_1"] and resistors[-1].split()[1:3] == ["rbl_14", "rbl_15"]


# deck

def instances(cell):
    subckt = read_subckt(ROOT / "cells" / f"{cell.name}.cdl", cell.name)
    lines = array(cell, subckt)
    return subckt, lines, {words[0]: dict(zip(subckt.ports, words[1:-1])) for words in (item.split() for item in lines if item.startswith("xbit"))}


@pytest.mark.parametrize("cell", [RFBIT, RFBIT2R])
def test_bit_0_is_read_and_the_other_fifteen_are_off_holding_the_opposite_data(cell):
    _, lines, bits = instances(cell)
    assert len(bits) == WORDS
    for k in range(WORDS):
        nets = bits[f"xbit{k}"]
        assert nets["D"] == ("d_read" if k == 0 else "d_idle")
        assert (nets["WWL"], nets["WWL_N"], nets["VGND"], nets["VPWR"]) == ("wwl", "wwl_n", "0", "vpwr")
        for port in cell.ports:
            assert nets[port.bitline] == f"{port.bitline.lower()}_{k}"
            expected = (f"{port.enable.lower()}_read", f"{port.enable_n.lower()}_read") if k == 0 else ("0", "vpwr")
            assert (nets[port.enable], nets[port.enable_n]) == expected
    for port in cell.ports:
        name = port.bitline.lower()
        assert f"x{name}_receiver {name}_15 0 0 vpwr vpwr {name}_out sky130_fd_sc_hd__inv_1" in lines
        assert any(item.startswith(f"s{name} {name}_15 {name}_preset {name}_release") for item in lines)


def test_a_cell_with_an_unknown_port_fails():
    subckt = read_subckt(ROOT / "cells" / "erbank__rfbit_1.cdl", "erbank__rfbit_1")
    subckt = subckt.__class__(subckt.name, (*subckt.ports, "RBLX"), subckt.body)
    with pytest.raises(BenchError):
        array(RFBIT, subckt)


def test_the_receiver_is_the_kits_inv_1():
    text = receiver_text()
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y")
    assert "sky130_fd_pr__pfet_01v8_hvt" in text and "sky130_fd_pr__nfet_01v8" in text


@pytest.mark.parametrize("how", ["nokit", "unset", "garbled"])
def test_a_missing_or_garbled_kit_netlist_fails(tmp_path, monkeypatch, how):
    if how == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
        root = None
    elif how == "nokit":
        root = tmp_path / "nokit"
    else:
        root = tmp_path
        path = tmp_path / bitline.KIT_NETLIST
        path.parent.mkdir(parents=True)
        path.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n")
    with pytest.raises(BenchError):
        receiver_text(root)


def test_a_latch_has_no_bitline_bench(tmp_path):
    run = SimpleNamespace(folder=tmp_path, netlist=ROOT / "cells" / "erbank__lat1_1.cdl")
    with pytest.raises(BenchError):
        Array(run, CELLS["erbank__lat1_1"])


# runs

class Recorder:
    """A session that keeps the commands and answers a run with the columns of a read."""

    def __init__(self, folder, data, read=300e-9):
        self.folder, self.data, self.read, self.sent = folder, data, read, []

    def run(self, commands):
        self.sent.append(commands)
        tran = next(command for command in commands if command.startswith("tran"))
        stop = float(tran.split()[2])
        name, *vectors = next(command for command in commands if command.startswith("wrdata")).split()[1:]
        enable = next(pwl(command) for command in commands if re.match(r"alter @v\w+_read\[pwl\]", command) and "_n_read" not in command
                      and pwl(command)[-1][1] > 0)
        rise = (enable[1][0] + enable[2][0]) / 2
        time, enable_volts, volts = waveform(self.read, self.data, rise=rise, stop=stop)
        rows = [" ".join(["time", *vectors])] + [f"{t:.12g} {e:.9g} {v:.9g} 0" for t, e, v in zip(time, enable_volts, volts)]
        (self.folder / name).write_text("\n".join(rows) + "\n")
        return []


def recorded(tmp_path, cell, data, read=300e-9):
    array_ = Array.__new__(Array)
    array_.cell, array_.folder, array_.transients = cell, tmp_path, 0
    array_.session = Recorder(tmp_path, data, read)
    return array_


def pwl(command):
    values = [float(word) for word in command.split("[ ")[1].split(" ]")[0].split()]
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("data", [0, 1])
def test_a_read_drives_the_enable_pair_and_presets_as_a_real_array_would(tmp_path, data):
    array_ = recorded(tmp_path, RFBIT2R, data)
    read, level, _ = array_.read(SUPPLY, 100e-9, RFBIT2R.ports[1], data)
    assert read == pytest.approx(300e-9, rel=1e-3) and level == pytest.approx(0, abs=1e-9)
    coarse, fine = array_.session.sent
    assert float(coarse[-3].split()[-1]) == pytest.approx(STEP * PHASE)
    assert float(fine[-3].split()[-1]) == pytest.approx(300e-9 / FINE, rel=0.05)
    commands = {command.split()[1]: command for command in coarse if command.startswith("alter")}
    assert f"alter vd_read dc = {data * SUPPLY:.9g}" in coarse and f"alter vd_idle dc = {(1 - data) * SUPPLY:.9g}" in coarse
    for name, other in (("rbl0", RFBIT2R.ports[0]), ("rbl1", RFBIT2R.ports[1])):
        assert commands[f"v{name}_preset"] == f"alter v{name}_preset dc = {(1 - data) * SUPPLY:.9g}"
        release = pwl(commands[f"@v{name}_release[pwl]"])
        enable, complement = pwl(commands[f"@v{other.enable.lower()}_read[pwl]"]), pwl(commands[f"@v{other.enable_n.lower()}_read[pwl]"])
        assert [time for time, _ in enable] == [time for time, _ in complement]
        assert all(a + b == pytest.approx(SUPPLY) for (_, a), (_, b) in zip(enable, complement))
        if name == "rbl1":
            assert release[-1][1] == 0 and max(volts for _, volts in enable) == SUPPLY
            assert max(time for time, volts in release if volts == 1) < min(time for time, volts in enable if volts > 0)
        else:
            assert all(volts == 1 for _, volts in release) and all(volts == 0 for _, volts in enable)
    write, write_n = pwl(commands["@vwwl[pwl]"]), pwl(commands["@vwwl_n[pwl]"])
    assert write[0][1] == SUPPLY and write[-1][1] == 0 and all(a + b == pytest.approx(SUPPLY) for (_, a), (_, b) in zip(write, write_n))


def test_a_read_without_a_fine_share_runs_once(tmp_path):
    array_ = recorded(tmp_path, RFBIT, 1)
    read, _, _ = array_.read(SUPPLY, 100e-9, RFBIT.ports[0], 1, fine=None)
    assert len(array_.session.sent) == 1 and read == pytest.approx(300e-9, rel=0.01)


def test_a_read_that_never_passes_runs_no_fine_run(tmp_path):
    array_ = recorded(tmp_path, RFBIT, 1, read=41e-6)
    read, level, _ = array_.read(SUPPLY, 100e-9, RFBIT.ports[0], 1)
    assert read is None and level > 0.1 and len(array_.session.sent) == 1
