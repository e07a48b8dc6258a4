import math
import sys
from pathlib import Path

import numpy as np
import pytest

from erbank.benches.netlist import Subckt, read_subckt
from erbank.characterise.measure import CharacterisationError
from erbank.characterise.spice import ramp

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "runs"
DRIVERS = CASES / "drivers"
LIBERTY = CASES / "drivers.lib"
sys.path.insert(0, str(ROOT / "runs"))
import word_skew  # noqa: E402

CheckError = word_skew.CheckError
CORNER = "tt_025C_0v50"
READ = word_skew.DRIVERS["erbank__rdsel4_1"]
WRITE = word_skew.DRIVERS["erbank__wwldrv_4"]
VECTORS = ["v(wl_0)", "v(wl_n_0)"]
GOOD = """ time            v(wl_0)         v(wl_n_0)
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
    waves = word_skew.transient(Written(tmp_path, GOOD), "run.txt", {}, 1e-6, 1e-8, VECTORS)
    assert waves["v(wl_n_0)"][1] == pytest.approx(0.1)
    assert not (tmp_path / "run.txt").exists()


@pytest.mark.parametrize("text", [None, "", GOOD.replace("v(wl_n_0)", "v(wl_n_1)"), GOOD.replace("1.00000000e-01", "1.0000000Oe-01"),
                                  GOOD.replace(" 1.00000000e-01", ""), GOOD.replace("1.00000000e-01", "nan"),
                                  GOOD.replace("1.00000000e-06", "9.00000000e-07"), GOOD.split("\n")[0]])
def test_a_missing_or_garbled_run_fails(tmp_path, text):
    with pytest.raises(CharacterisationError):
        word_skew.transient(Written(tmp_path, text), "run.txt", {}, 1e-6, 1e-8, VECTORS)


def edges(delay, output_ramp=100e-9, complement_ramp=200e-9, rising=False, end=0.0):
    """The output as a straight edge whose middle is at 1 us, and the complement as the opposite edge delay later,
    ending end (a share of the supply) short of its rail."""
    time = np.linspace(0, 4e-6, 40001)
    share = np.clip((time - 1e-6) / output_ramp + 0.5, 0, 1)
    output = 0.5 * (share if rising else 1 - share)
    share_n = np.clip((time - 1e-6 - delay) / complement_ramp + 0.5, 0, 1 - end)
    complement = 0.5 * (1 - share_n if rising else share_n)
    return time, output, complement


@pytest.mark.parametrize("rising", [False, True])
def test_the_skew_is_the_complement_less_the_output_at_half_the_supply(rising):
    skew, output_slew, complement_slew = word_skew.skew(*edges(300e-9, rising=rising), rising, 0.0, 4e-6)
    assert skew == pytest.approx(300e-9, abs=1e-10)
    assert output_slew == pytest.approx(60e-9, abs=1e-10) and complement_slew == pytest.approx(120e-9, abs=1e-10)


def test_a_negative_skew_is_kept():
    assert word_skew.skew(*edges(-50e-9), False, 0.0, 4e-6)[0] == pytest.approx(-50e-9, abs=1e-10)


def test_a_crossing_that_never_happens_fails():
    time, output, _ = edges(300e-9)
    with pytest.raises(CharacterisationError):
        word_skew.skew(time, output, np.zeros_like(time), False, 0.0, 4e-6)
    with pytest.raises(CheckError):
        word_skew.crossing(time, output, True, 0.0, 4e-6)


def test_a_crossing_outside_the_window_is_not_counted():
    time, output, complement = edges(300e-9)
    with pytest.raises(CharacterisationError):
        word_skew.skew(time, output, complement, False, 0.0, 1.2e-6)


def test_a_word_line_that_crosses_twice_fails():
    time, output, complement = edges(300e-9)
    complement = complement + 0.5 * ((time > 0.5e-6) & (time < 0.6e-6))
    with pytest.raises(CheckError):
        word_skew.skew(time, output, np.clip(complement, 0, 0.5), False, 0.0, 4e-6)


@pytest.mark.parametrize("end, passes", [(0.019, True), (0.021, False)])
def test_a_word_line_must_settle_within_two_percent(end, passes):
    arguments = (*edges(300e-9, end=end), False, 0.0, 4e-6)
    if passes:
        word_skew.skew(*arguments)
    else:
        with pytest.raises(CharacterisationError):
            word_skew.skew(*arguments)


def wrdata(time, columns):
    rows = [" time " + " ".join(columns)]
    rows += [" ".join(f"{value:.8e}" for value in values) for values in zip(time, *columns.values())]
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("follows", [True, False])
def test_each_window_is_named_by_the_output_edge(tmp_path, follows):
    stop, windows, _ = word_skew.edges("tt", 100e-9)
    time = np.linspace(0, stop, 20001)
    (first, _), (second, _) = windows["fall"], windows["rise"]
    middles = (first + 1e-6, second + 1e-6)
    low = np.clip((time - middles[0]) / 100e-9 + 0.5, 0, 1) - np.clip((time - middles[1]) / 100e-9 + 0.5, 0, 1)
    output = 0.5 * ((1 - low) if follows else low)
    late = np.clip((time - middles[0] - 40e-9) / 100e-9 + 0.5, 0, 1) - np.clip((time - middles[1] - 70e-9) / 100e-9 + 0.5, 0, 1)
    complement = 0.5 * (late if follows else 1 - late)
    columns = {"v(wl_0)": output, "v(wl_n_0)": complement, "v(wl_31)": output, "v(wl_n_31)": complement}
    found = word_skew.measure_skew(Written(tmp_path, wrdata(time, columns)), "tt", 100e-9, follows)
    first_edge, second_edge = ("fall", "rise") if follows else ("rise", "fall")
    assert found[first_edge]["far"] == pytest.approx(40e-9, abs=1e-9)
    assert found[second_edge]["far"] == pytest.approx(70e-9, abs=1e-9)


def test_the_input_starts_high_and_each_edge_lies_inside_its_window():
    stop, windows, points = word_skew.edges("ss", 1e-6)
    times, volts = zip(*points)
    assert volts[0] == 0.5 and volts[-1] == 0.5 and min(volts) == 0.0
    fall_start, fall_end, rise_start, rise_end = times[1:5]
    assert windows["fall"][0] < fall_start < fall_end < windows["fall"][1] == windows["rise"][0] < rise_start < rise_end < windows["rise"][1] == stop


def test_the_line_holds_the_whole_met1_run():
    lines = word_skew.line("wl")
    ohms, farads = word_skew.wire()
    resistors = [float(line.split()[3]) for line in lines if line.startswith("r")]
    capacitors = [float(line.split()[3]) for line in lines if line.startswith("c")]
    assert len(resistors) == 31 and len(capacitors) == 32
    assert sum(resistors) == pytest.approx(ohms * 161.92, rel=1e-5)
    assert sum(capacitors) == pytest.approx(farads * 161.92, rel=1e-5)
    assert ohms == pytest.approx(0.125 / 0.14) and farads == pytest.approx((25.78 * 0.14 + 2 * 40.57) * 1e-18)


BIT = Subckt("erbank__rfbit_1", ("D", "WWL", "WWL_N", "RWL", "RWL_N", "VGND", "VNB", "VPB", "VPWR", "RBL"), ())


def test_every_bit_of_a_write_word_is_placed_on_its_taps():
    lines = word_skew.word(BIT, WRITE, lambda k: "d_far" if k == 31 else "d")
    bits = [line.split() for line in lines if line.startswith("xbit")]
    assert len(bits) == 32
    assert bits[31][1:11] == ["d_far", "wl_31", "wl_n_31", "0", "vpwr", "0", "0", "vpwr", "vpwr", "rbl_31"]
    assert bits[0][1] == "d"


def test_every_bit_of_a_read_word_is_written_and_read_on_its_taps():
    bits = [line.split() for line in word_skew.word(BIT, READ, lambda k: "d") if line.startswith("xbit")]
    assert bits[5][1:11] == ["d", "write", "write_n", "wl_5", "wl_n_5", "0", "0", "vpwr", "vpwr", "rbl_5"]


def test_a_bit_with_an_unknown_port_fails():
    subckt = Subckt("erbank__rfbit_1", ("D", "WWL", "WWL_N", "KEY", "VGND", "VNB", "VPB", "VPWR", "RBL"), ())
    with pytest.raises(CheckError):
        word_skew.word(subckt, WRITE, lambda k: "d")


def test_the_read_select_is_strobed_by_en_with_word_0_addressed():
    subckt = word_skew.driver_netlist(DRIVERS / "erbank__rdsel4_1.spice", READ)
    words = word_skew.instance(READ, subckt, "xdriver", {"EN": "in", "RWL0": "wl_0", "RWL0_N": "wl_n_0"}).split()
    nets = dict(zip(subckt.ports, words[1:-1]))
    assert nets["EN"] == "in" and nets["A0"] == nets["A1"] == "0" and nets["RWL0_N"] == "wl_n_0"
    assert nets["RWL3_N"] == "idle_rwl3_n" and words[-1] == "erbank__rdsel4_1"


def test_the_write_driver_is_strobed_by_we_with_sel_high():
    subckt = word_skew.driver_netlist(DRIVERS / "erbank__wwldrv_4.spice", WRITE)
    words = word_skew.instance(WRITE, subckt, "xdriver", {"WE": "in", "WWL": "wl_0", "WWL_N": "wl_n_0"}).split()
    assert dict(zip(subckt.ports, words[1:-1])) == {"SEL": "vpwr", "WE": "in", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
                                                     "WWL": "wl_0", "WWL_N": "wl_n_0"}


@pytest.mark.parametrize("name", list(word_skew.DRIVERS))
def test_every_output_follows_its_strobe(name):
    assert word_skew.sense(word_skew.DRIVERS[name])


def test_a_strobe_that_does_not_move_the_output_fails():
    driver = word_skew.Driver("erbank__wwldrv_4", "WWL", "WWL_N", "WE", (("SEL", 0),), ("WWL", "WWL_N"))
    with pytest.raises(CheckError):
        word_skew.sense(driver)


def test_a_driver_netlist_without_the_subckt_fails(tmp_path):
    (tmp_path / "erbank__wwldrv_4.spice").write_text((DRIVERS / "erbank__wwldrv_2.spice").read_text())
    with pytest.raises(CharacterisationError):
        word_skew.driver_netlist(tmp_path / "erbank__wwldrv_4.spice", WRITE)


def test_a_driver_with_other_ports_fails(tmp_path):
    text = (DRIVERS / "erbank__wwldrv_4.spice").read_text().replace("SEL WE VGND", "SEL WE WE_N VGND", 1)
    (tmp_path / "erbank__wwldrv_4.spice").write_text(text)
    with pytest.raises(CheckError):
        word_skew.driver_netlist(tmp_path / "erbank__wwldrv_4.spice", WRITE)


def test_a_missing_bit_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        word_skew.bit_netlist(tmp_path / "no_such_cell.spice")


def test_a_bit_netlist_without_the_subckt_fails():
    with pytest.raises(CharacterisationError):
        word_skew.bit_netlist(DRIVERS / "erbank__wwldrv_4.spice")


# input edge

def test_the_centre_slew_of_the_drivers_template_is_taken():
    assert word_skew.input_slew(LIBERTY.read_text(), "erbank__wwldrv_4", CORNER) == pytest.approx(112.5e-9)


def test_a_driver_missing_from_the_liberty_has_no_slew():
    assert word_skew.input_slew(LIBERTY.read_text(), "erbank__rdsel4_1", CORNER) is None


def test_a_driver_missing_from_the_liberty_gets_the_fixed_edge():
    assert word_skew.driving_slew(str(LIBERTY).replace(CORNER, "{corner}"), "erbank__rdsel4_1", CORNER) == (100e-9, "fixed")


GARBLED = {
    "no template": ('lu_table_template ("wwldrv_4_delay")', 'lu_table_template ("wwldrv_4_constraint")'),
    "word": ('"12.5, 37.5, 112.5, 337.5, 1012"', '"12.5, 37.5, 11two.5, 337.5, 1012"'),
    "even": ('"12.5, 37.5, 112.5, 337.5, 1012"', '"12.5, 37.5, 112.5, 337.5"'),
    "negative": ('"12.5, 37.5, 112.5, 337.5, 1012"', '"12.5, 37.5, -112.5, 337.5, 1012"'),
    "variable": ('variable_1 : "input_net_transition";', 'variable_1 : "total_output_net_capacitance";'),
    "no index": ('index_1 ("12.5, 37.5, 112.5, 337.5, 1012");', ""),
    "unit": ('time_unit : "1ns";', 'time_unit : "1ps";'),
    "corner": ('default_operating_conditions : "tt_025C_0v50";', 'default_operating_conditions : "ss_025C_0v50";'),
    "unclosed": ("    }\n}\n", "    }\n"),
}


@pytest.mark.parametrize("how", GARBLED)
def test_a_liberty_without_the_template_or_garbled_fails(how):
    old, new = GARBLED[how]
    text = LIBERTY.read_text()
    assert old in text
    with pytest.raises(CheckError):
        word_skew.input_slew(text.replace(old, new, 1), "erbank__wwldrv_4", CORNER)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckError):
        word_skew.driving_slew(str(tmp_path / "erbank__{corner}.lib"), "erbank__wwldrv_4", CORNER)


# hand calculation

def test_the_complement_inverter_is_switched_off():
    subckt = read_subckt(DRIVERS / "erbank__rdsel4_1.spice", "erbank__rdsel4_1")
    off, fingers = word_skew.switched_off(subckt, READ)
    assert [kind for kind, _ in fingers] == ["n", "n", "p", "p"]
    assert off.ports[-2:] == ("OFF_N", "OFF_P") and off.name == "erbank__rdsel4_1__off"
    moved = [line.split() for line in off.body if "RWL0_N" in line.split()[1:4:2]]
    assert [words[2] for words in moved] == ["OFF_N", "OFF_N", "OFF_P", "OFF_P"]
    assert sum(line.split()[2] == "RWL1" for line in off.body) == 4


def test_a_complement_driven_from_another_net_fails():
    subckt = read_subckt(DRIVERS / "erbank__rdsel4_1.spice", "erbank__rdsel4_1")
    body = tuple(line.replace(" RWL0 VPWR", " RWL1 VPWR") if line.startswith("X") and line.split()[1] == "RWL0_N" else line for line in subckt.body)
    with pytest.raises(CheckError):
        word_skew.switched_off(Subckt(subckt.name, subckt.ports, body), READ)


def test_a_complement_without_p_fingers_fails():
    subckt = read_subckt(DRIVERS / "erbank__rdsel4_1.spice", "erbank__rdsel4_1")
    body = tuple(line for line in subckt.body if not (line.split()[1] == "RWL0_N" and "pfet" in line))
    with pytest.raises(CheckError):
        word_skew.switched_off(Subckt(subckt.name, subckt.ports, body), READ)


def test_a_driver_that_is_not_flat_fails():
    subckt = read_subckt(DRIVERS / "erbank__rdsel4_1.spice", "erbank__rdsel4_1")
    body = (*subckt.body, "xinv RWL0_N RWL0 VGND VPWR inverter")
    with pytest.raises(CheckError):
        word_skew.switched_off(Subckt(subckt.name, subckt.ports, body), READ)


def test_each_finger_is_copied_at_full_drive():
    fingers = [("n", "X1 RWL0_N RWL0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15".split()),
               ("p", "X2 RWL0_N RWL0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15".split())]
    assert word_skew.on_fingers(fingers) == ["xon0 on_n vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15",
                                             "xon1 on_p 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15", "von_n on_n 0 0.5", "von_p on_p 0 0"]


def ramps(farads, leakage=2e-12):
    rest, length, supply = word_skew.REST, word_skew.RAMP, word_skew.SUPPLY
    time = np.linspace(0, 3 * rest + 2 * length, 20001)
    volts = np.interp(time, [0, rest, rest + length, 2 * rest + length, 2 * rest + 2 * length, 3 * rest + 2 * length], [0, 0, supply, supply, 0, 0])
    current = -(farads * np.gradient(volts, time) + leakage * volts / supply)
    return time, volts, current


def test_the_charge_gives_the_capacitance_without_the_leakage():
    assert word_skew.charge(*ramps(1.2e-15)) == pytest.approx(1.2e-15, rel=1e-3)


def test_a_charge_run_short_of_both_ramps_fails():
    time, volts, current = ramps(1.2e-15)
    keep = time < 2 * word_skew.REST + word_skew.RAMP
    with pytest.raises(CheckError):
        word_skew.charge(time[keep], volts[keep], current[keep])


def test_a_ramp_that_does_not_swing_fails():
    time, volts, current = ramps(1.2e-15)
    with pytest.raises(CheckError):
        word_skew.charge(time, volts / 2, current)


def test_the_hand_figure():
    bare, with_edge = word_skew.by_hand(54e-15, 80e-9, 120e-9)
    assert bare == pytest.approx(54e-15 * 0.25 / 80e-9)
    assert with_edge == pytest.approx(bare + 100e-9)


@pytest.mark.parametrize("farads, current, slew", [(0.0, 1e-9, 1e-9), (1e-15, -1e-9, 1e-9), (1e-15, 1e-9, math.nan), (math.inf, 1e-9, 1e-9)])
def test_a_hand_figure_from_bad_terms_fails(farads, current, slew):
    with pytest.raises(CheckError):
        word_skew.by_hand(farads, current, slew)


@pytest.mark.parametrize("hand, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False), (2.0, False), (0.5, False),
                                          (math.nan, False), (0.0, False)])
def test_the_hand_figure_must_agree_within_the_tolerance(hand, passes):
    assert word_skew.agrees(1116e-9, hand * 1116e-9) == passes


def test_a_negative_skew_never_agrees():
    assert not word_skew.agrees(-100e-9, 100e-9)


@pytest.mark.parametrize("edge_name, kind", [("rise", "n"), ("fall", "p")])
def test_the_complement_falls_through_the_n_fingers_as_the_output_rises(edge_name, kind):
    assert word_skew.device_of(edge_name) == kind


def test_an_unknown_edge_has_no_device():
    with pytest.raises(CheckError):
        word_skew.device_of("high")


def result(skews, n=90e-9, p=40e-9):
    """One corner's measured figures, the skews of the rising and falling output at bit 31 given, with a 400 ns
    output slew at bit 0."""
    load = {"bit": 1e-15, "cell": 0.8e-15, "n": n, "p": p}
    return {"skews": {edge_name: {"far": skew, "near_slew": 400e-9} for edge_name, skew in zip(word_skew.EDGES, skews)}, "load": load,
            "fingers": {"n": 2, "p": 2}}


def exact(share_rise=1.0, share_fall=1.0):
    """Skews at the given shares of the hand figures of 90 nA n and 40 nA p fingers."""
    total = 32e-15 + 0.8e-15 + word_skew.wire()[1] * word_skew.LENGTH_UM
    by_hand = {kind: total * 0.25 / current + ramp(400e-9) / 2 for kind, current in (("n", 90e-9), ("p", 40e-9))}
    return by_hand["n"] / share_rise, by_hand["p"] / share_fall


@pytest.mark.parametrize("share, agrees", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_the_hand_rows_agree_just_inside_the_tolerance(share, agrees):
    rows = word_skew.hand_rows({CORNER: result(exact(share, share))})
    assert [row["agrees"] for row in rows] == [agrees, agrees]


def test_a_swapped_edge_fails():
    rise, fall = exact()
    assert all(row["agrees"] for row in word_skew.hand_rows({CORNER: result((rise, fall))}))
    assert not any(row["agrees"] for row in word_skew.hand_rows({CORNER: result((fall, rise))}))


def test_the_other_edges_device_fails():
    rows = word_skew.hand_rows({CORNER: result(exact())})
    assert all(row["agrees"] for row in rows) and not any(row["swap_agrees"] for row in rows)
    swapped = word_skew.hand_rows({CORNER: result(exact(), n=40e-9, p=90e-9)})
    assert not any(row["agrees"] for row in swapped)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_the_greatest_skew_in_either_order(order):
    rows = [{"corner": "tt_025C_0v50", "skew": 270e-9}, {"corner": "ss_025C_0v50", "skew": 1127e-9}]
    assert word_skew.worst([rows[k] for k in order])["corner"] == "ss_025C_0v50"


def test_no_skews_or_a_garbled_one_fails():
    with pytest.raises(CheckError):
        word_skew.worst([])
    with pytest.raises(CharacterisationError):
        word_skew.worst([{"skew": 1e-9}, {"skew": math.nan}])


def test_the_csv_names_its_maker_and_holds_one_row_an_edge(tmp_path):
    rows = [{"cell": "erbank__rdsel4_1", "output": "RWL0", "complement": "RWL0_N", "corner": "ss_025C_0v50", "edge": "fall", "skew": 2.1641e-6,
             "output_slew": 1361.2e-9, "complement_slew": 1454.4e-9}]
    word_skew.write_csv(tmp_path / "skew.csv", rows, "build/extracted/erbank__rdsel4_1.spice")
    lines = (tmp_path / "skew.csv").read_text().splitlines()
    assert lines[0] == "# generated by runs/word_skew.py from build/extracted/erbank__rdsel4_1.spice"
    assert lines[1:] == ["cell,output,complement,corner,edge,skew_ns,output_slew_ns,complement_slew_ns",
                         "erbank__rdsel4_1,RWL0,RWL0_N,ss_025C_0v50,fall,2164,1361,1454"]
