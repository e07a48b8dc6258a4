import math
import sys
from pathlib import Path

import numpy as np
import pytest

from erbank.benches.netlist import Subckt
from erbank.characterise.measure import CharacterisationError

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "runs"))
import wwl_skew  # noqa: E402

CheckError = wwl_skew.CheckError
VECTORS = ["v(wwl_0)", "v(wwl_n_0)"]
GOOD = """ time            v(wwl_0)        v(wwl_n_0)
 0.00000000e+00  5.00000000e-01  0.00000000e+00
 5.00000000e-07  2.50000000e-01  1.00000000e-01
 1.00000000e-06  0.00000000e+00  5.00000000e-01
"""


class Written:
    """A stand-in for an ngspice session that writes the given text as its wrdata file, or nothing."""

    def __init__(self, folder, text):
        self.folder, self.text = folder, text

    def run(self, commands):
        name = next(command.split()[1] for command in commands if command.startswith("wrdata"))
        if self.text is not None:
            (self.folder / name).write_text(self.text)
        return []


def test_a_run_is_read_by_name(tmp_path):
    waves = wwl_skew.transient(Written(tmp_path, GOOD), "run.txt", {}, 1e-6, 1e-8, VECTORS)
    assert waves["v(wwl_n_0)"][1] == pytest.approx(0.1)
    assert not (tmp_path / "run.txt").exists()


@pytest.mark.parametrize("text", [None, "", GOOD.replace("v(wwl_n_0)", "v(wwl_n_1)"), GOOD.replace("1.00000000e-01", "1.0000000Oe-01"),
                                  GOOD.replace(" 1.00000000e-01", ""), GOOD.replace("1.00000000e-01", "nan"),
                                  GOOD.replace("1.00000000e-06", "9.00000000e-07"), GOOD.split("\n")[0]])
def test_a_missing_or_garbled_run_fails(tmp_path, text):
    with pytest.raises(CharacterisationError):
        wwl_skew.transient(Written(tmp_path, text), "run.txt", {}, 1e-6, 1e-8, VECTORS)


def edges(delay, wwl_ramp=100e-9, wwl_n_ramp=200e-9, rising=False, end=0.0):
    """WWL as a straight edge whose middle is at 1 us, and WWL_N as the opposite edge delay later, ending end (a
    share of the supply) short of its rail."""
    time = np.linspace(0, 4e-6, 40001)
    share = np.clip((time - 1e-6) / wwl_ramp + 0.5, 0, 1)
    wwl = 0.5 * (share if rising else 1 - share)
    share_n = np.clip((time - 1e-6 - delay) / wwl_n_ramp + 0.5, 0, 1 - end)
    wwl_n = 0.5 * (1 - share_n if rising else share_n)
    return time, wwl, wwl_n


@pytest.mark.parametrize("rising", [False, True])
def test_the_skew_is_wwl_n_less_wwl_at_half_the_supply(rising):
    skew, wwl_slew, wwl_n_slew = wwl_skew.skew(*edges(300e-9, rising=rising), rising, 0.0, 4e-6)
    assert skew == pytest.approx(300e-9, abs=1e-10)
    assert wwl_slew == pytest.approx(60e-9, abs=1e-10) and wwl_n_slew == pytest.approx(120e-9, abs=1e-10)


def test_a_negative_skew_is_kept():
    assert wwl_skew.skew(*edges(-50e-9), False, 0.0, 4e-6)[0] == pytest.approx(-50e-9, abs=1e-10)


def test_a_crossing_that_never_happens_fails():
    time, wwl, _ = edges(300e-9)
    with pytest.raises(CharacterisationError):
        wwl_skew.skew(time, wwl, np.zeros_like(time), False, 0.0, 4e-6)
    with pytest.raises(CheckError):
        wwl_skew.crossing(time, wwl, True, 0.0, 4e-6)


def test_a_crossing_outside_the_window_is_not_counted():
    time, wwl, wwl_n = edges(300e-9)
    with pytest.raises(CharacterisationError):
        wwl_skew.skew(time, wwl, wwl_n, False, 0.0, 1.2e-6)


def test_a_word_line_that_crosses_twice_fails():
    time, wwl, wwl_n = edges(300e-9)
    wwl_n = wwl_n + 0.5 * ((time > 0.5e-6) & (time < 0.6e-6))
    with pytest.raises(CheckError):
        wwl_skew.skew(time, wwl, np.clip(wwl_n, 0, 0.5), False, 0.0, 4e-6)


@pytest.mark.parametrize("end, passes", [(0.019, True), (0.021, False)])
def test_a_word_line_must_settle_within_two_percent(end, passes):
    arguments = (*edges(300e-9, end=end), False, 0.0, 4e-6)
    if passes:
        wwl_skew.skew(*arguments)
    else:
        with pytest.raises(CharacterisationError):
            wwl_skew.skew(*arguments)


def test_the_line_holds_the_whole_met1_run():
    lines = wwl_skew.line("wwl")
    ohms, farads = wwl_skew.wire()
    resistors = [float(line.split()[3]) for line in lines if line.startswith("r")]
    capacitors = [float(line.split()[3]) for line in lines if line.startswith("c")]
    assert len(resistors) == 31 and len(capacitors) == 32
    assert sum(resistors) == pytest.approx(ohms * 161.92, rel=1e-5)
    assert sum(capacitors) == pytest.approx(farads * 161.92, rel=1e-5)
    assert ohms == pytest.approx(0.125 / 0.14) and farads == pytest.approx((25.78 * 0.14 + 2 * 40.57) * 1e-18)


def test_every_bit_is_placed_on_its_taps():
    subckt = Subckt("erbank__rfbit_1", ("D", "WWL", "WWL_N", "RWL", "RWL_N", "VGND", "VNB", "VPB", "VPWR", "RBL"), ())
    lines = wwl_skew.word(subckt, lambda k: "d_far" if k == 31 else "d")
    bits = [line.split() for line in lines if line.startswith("xbit")]
    assert len(bits) == 32
    assert bits[31][1:11] == ["d_far", "wwl_31", "wwl_n_31", "0", "vpwr", "0", "0", "vpwr", "vpwr", "rbl_31"]
    assert bits[0][1] == "d"


def test_a_bit_with_an_unknown_port_fails():
    subckt = Subckt("erbank__rfbit_1", ("D", "WWL", "WWL_N", "KEY", "VGND", "VNB", "VPB", "VPWR", "RBL"), ())
    with pytest.raises(CheckError):
        wwl_skew.word(subckt, lambda k: "d")


def test_the_driver_has_four_fingers_a_stage():
    lines = wwl_skew.driver()
    assert sum(line.split()[1:3] == ["wwl_0", "in"] for line in lines) == 8
    assert sum(line.split()[1:3] == ["wwl_n_0", "wwl_0"] for line in lines) == 8


def ramps(farads, leakage=2e-12):
    rest, ramp, supply = wwl_skew.REST, wwl_skew.RAMP, wwl_skew.SUPPLY
    time = np.linspace(0, 3 * rest + 2 * ramp, 20001)
    volts = np.interp(time, [0, rest, rest + ramp, 2 * rest + ramp, 2 * rest + 2 * ramp, 3 * rest + 2 * ramp], [0, 0, supply, supply, 0, 0])
    current = -(farads * np.gradient(volts, time) + leakage * volts / supply)
    return time, volts, current


def test_the_charge_gives_the_capacitance_without_the_leakage():
    assert wwl_skew.charge(*ramps(1.2e-15)) == pytest.approx(1.2e-15, rel=1e-3)


def test_a_charge_run_short_of_both_ramps_fails():
    time, volts, current = ramps(1.2e-15)
    keep = time < 2 * wwl_skew.REST + wwl_skew.RAMP
    with pytest.raises(CheckError):
        wwl_skew.charge(time[keep], volts[keep], current[keep])


def test_a_ramp_that_does_not_swing_fails():
    time, volts, current = ramps(1.2e-15)
    with pytest.raises(CheckError):
        wwl_skew.charge(time, volts / 2, current)


def test_the_hand_figure():
    bare, with_edge = wwl_skew.by_hand(54e-15, 80e-9, 120e-9)
    assert bare == pytest.approx(54e-15 * 0.25 / 80e-9)
    assert with_edge == pytest.approx(bare + 100e-9)


@pytest.mark.parametrize("capacitance, current, slew", [(0.0, 1e-9, 1e-9), (1e-15, -1e-9, 1e-9), (1e-15, 1e-9, math.nan), (math.inf, 1e-9, 1e-9)])
def test_a_hand_figure_from_bad_terms_fails(capacitance, current, slew):
    with pytest.raises(CheckError):
        wwl_skew.by_hand(capacitance, current, slew)


@pytest.mark.parametrize("hand, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False), (2.0, False), (0.5, False),
                                          (math.nan, False), (0.0, False)])
def test_the_hand_figure_must_agree_within_the_tolerance(hand, passes):
    assert wwl_skew.agrees(1116e-9, hand * 1116e-9) == passes


def test_a_negative_skew_never_agrees():
    assert not wwl_skew.agrees(-100e-9, 100e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_the_greatest_skew_in_either_order(order):
    rows = [{"corner": "tt_025C_0v50", "skew": 270e-9}, {"corner": "ss_025C_0v50", "skew": 1127e-9}]
    assert wwl_skew.worst([rows[k] for k in order])["corner"] == "ss_025C_0v50"


def test_no_skews_or_a_garbled_one_fails():
    with pytest.raises(CheckError):
        wwl_skew.worst([])
    with pytest.raises(CharacterisationError):
        wwl_skew.worst([{"skew": 1e-9}, {"skew": math.nan}])


def test_the_csv_names_its_maker(tmp_path):
    rows = [{"corner": "ss_025C_0v50", "edge": "fall", "skew": 1.1164e-6, "wwl_slew": 612.3e-9, "wwl_n_slew": 857.4e-9}]
    wwl_skew.write_csv(tmp_path / "skew.csv", rows, "build/extracted/erbank__rfbit_1.spice")
    lines = (tmp_path / "skew.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by runs/wwl_skew.py from build/extracted/erbank__rfbit_1.spice")
    assert lines[1:] == ["corner,edge,skew_ns,wwl_slew_ns,wwl_n_slew_ns", "ss_025C_0v50,fall,1116,612.3,857.4"]


def test_a_missing_netlist_fails():
    with pytest.raises(CharacterisationError):
        wwl_skew.cell_netlist(ROOT / "build" / "extracted" / "no_such_cell.spice")
