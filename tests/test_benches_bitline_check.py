import importlib.util
import math
import os
from pathlib import Path

import numpy as np
import pytest

from erbank.benches.netlist import read_subckt

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "benches"
spec = importlib.util.spec_from_file_location("bitline_check", ROOT / "runs" / "bitline_check.py")
bitline_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bitline_check)
CheckError = bitline_check.CheckError


@pytest.mark.parametrize("by_hand, passes", [(21.28 * 1.249, True), (21.28 * 1.251, False), (21.28 * 0.751, True), (21.28 * 0.749, False),
                                             (21.28 * 2, False), (21.28 / 2, False), (math.nan, False), (0.0, False)])
def test_the_figures_must_agree_within_the_tolerance(by_hand, passes):
    assert bitline_check.judge(21.28e-15, by_hand * 1e-15) == passes


def test_a_negative_simulated_figure_fails():
    assert not bitline_check.judge(-21.28e-15, 21.28e-15)


@pytest.mark.parametrize("c0, pb, mj", [(1.2e-15, 0.7477, 0.42197), (0.3e-15, 0.1, 1e-3), (2e-15, 1.4338, 0.9274)])
def test_the_junction_average_is_the_mean_over_the_swing(c0, pb, mj):
    bias = np.linspace(0, 0.5, 200001)
    numeric = np.trapezoid(c0 / (1 + bias / pb) ** mj, bias) / 0.5
    assert bitline_check.average(c0, pb, mj, 0.5) == pytest.approx(numeric, rel=1e-6)


@pytest.mark.parametrize("c0, pb, mj, volts", [(1e-15, 0.7, 1.0, 0.5), (1e-15, 0.7, 0.4, 0.0), (1e-15, 0.0, 0.4, 0.5)])
def test_a_junction_average_out_of_range_fails(c0, pb, mj, volts):
    with pytest.raises(CheckError):
        bitline_check.average(c0, pb, mj, volts)


def test_the_overlap_average_is_the_mean_over_the_swing():
    bias = np.linspace(0, 0.5, 200001)
    numeric = np.trapezoid(2.3e-11 / np.sqrt(1 + 4 * bias / 0.6), bias) / 0.5
    assert bitline_check.overlap_average(2.3e-11, 0.6, 0.5) == pytest.approx(numeric, rel=1e-6)


def stack():
    return read_subckt(CASES / "read_stack.spice", "read_stack")


def test_the_diffusions_on_the_bitline_are_taken_from_the_side_on_it():
    found = {device["name"]: device for device in bitline_check.devices_on(stack(), "RBL")}
    assert sorted(found) == ["X0", "X2"]
    assert found["X0"]["area"] == pytest.approx(0.0588e-12) and found["X0"]["perimeter"] == pytest.approx(0.7e-6)
    assert found["X2"]["area"] == pytest.approx(0.1113e-12) and found["X2"]["perimeter"] == pytest.approx(1.37e-6)
    assert found["X2"]["w"] == pytest.approx(0.42e-6) and found["X2"]["l"] == pytest.approx(0.15e-6)


def test_the_cell_wiring_is_every_capacitor_from_the_bitline():
    assert bitline_check.wiring(stack(), "RBL") == pytest.approx(6.866e-17 + 2.443e-17 + 8.289e-17)


GARBLED = {
    "no area": ("as=0.0588 ps=0.7 w=0.42", "ps=0.7 w=0.42"),
    "word": ("as=0.0588", "as=O.0588"),
    "model": ("VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0441 pd=0.63 as=0.0588", "VNB sky130_fd_pr__nfet_05v0_nvt ad=0.0441 pd=0.63 as=0.0588"),
    "both sides": ("X0 inner_0 RWL RBL", "X0 RBL RWL RBL"),
    "capacitor": ("C0 RBL RWL 6.866e-17", "C0 RBL RWL 6.866e-l7"),
    "short": ("C1 RBL VGND 2.443e-17", "C1 RBL VGND"),
    "no bitline": (" RBL ", " RBLX "),
}


@pytest.mark.parametrize("how", GARBLED)
def test_a_garbled_netlist_fails(tmp_path, how):
    old, new = GARBLED[how]
    text = (CASES / "read_stack.spice").read_text()
    assert old in text
    (tmp_path / "garbled.spice").write_text(text.replace(old, new))
    subckt = read_subckt(tmp_path / "garbled.spice", "read_stack")
    with pytest.raises(CheckError):
        bitline_check.devices_on(subckt, "RBL")
        bitline_check.wiring(subckt, "RBL")


@pytest.mark.parametrize("word, metres", [("650000u", 0.65e-6), ("0.42", 0.42e-6), ("1e+06u", 1e-6)])
def test_lengths_are_read_in_the_kits_scale(word, metres):
    assert bitline_check.length(word) == pytest.approx(metres)


def test_a_garbled_length_fails():
    with pytest.raises(CheckError):
        bitline_check.length("0.4x2")


MODEL = """* two bins
.model demo_model.1 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7
+ wmax = 1E-6 cjs = {1.2E-03*scale_cj} ; a comment
* a comment line
+ mjs = 0.42
.model demo_model.2 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6 wmax = 3E-6 cjs = 9E-4
"""
PARAMETERS = """.param scale_cj = {base_cj/1.35E-03}
.param base_cj = {0.00135+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
.param
* a comment between continuation lines
+ other = 2 ; trailing words
+ unused = {nowhere*2}
"""


def test_the_bin_that_holds_the_device_is_read_with_its_expressions():
    known = bitline_check.parameters([PARAMETERS])
    assert known["other"] == "2"
    chosen = bitline_check.model_bin(MODEL, "demo_model", 0.42e-6, 0.15e-6, known)
    assert chosen["cjs"] == pytest.approx(1.2e-3) and chosen["mjs"] == pytest.approx(0.42)
    assert bitline_check.model_bin(MODEL, "demo_model", 1.0e-6, 0.15e-6, known)["cjs"] == pytest.approx(9e-4)


@pytest.mark.parametrize("width, length", [(0.3e-6, 0.15e-6), (0.42e-6, 0.5e-6)])
def test_a_device_that_no_bin_holds_fails(width, length):
    with pytest.raises(CheckError):
        bitline_check.model_bin(MODEL, "demo_model", width, length, {})


def test_two_bins_that_hold_the_device_fail():
    with pytest.raises(CheckError):
        bitline_check.model_bin(MODEL + MODEL.replace("demo_model.1", "demo_model.3"), "demo_model", 0.42e-6, 0.15e-6, {})


@pytest.mark.parametrize("expression", ["{nowhere*2}", "{1.2E-03*}", "{unused}"])
def test_an_expression_that_does_not_resolve_fails(expression):
    known = bitline_check.parameters([PARAMETERS])
    with pytest.raises(CheckError):
        bitline_check.evaluate(expression, known)


def test_the_kits_typical_factors_are_read():
    root = Path(os.environ["PDK_ROOT"])
    known = bitline_check.parameters((root / name).read_text() for name in bitline_check.PARAMETERS)
    assert bitline_check.evaluate(known["sw_func_nsd_pw_cj"], known) == pytest.approx(1.0)
    assert bitline_check.evaluate(known["sw_func_tox_lv_ratio"], known) == pytest.approx(1.0)
    assert bitline_check.evaluate(known["sw_func_psd_nw_cj"], known) == pytest.approx(0.0007408 / 7.3802e-4)


def test_the_receiver_gate_lies_between_its_overlaps_and_its_oxide_bound():
    root = Path(os.environ["PDK_ROOT"])
    known = bitline_check.parameters((root / name).read_text() for name in bitline_check.PARAMETERS)
    receiver = read_subckt(root / bitline_check.KIT_NETLIST, bitline_check.RECEIVER)
    farads = bitline_check.receiver_gate(receiver, (root / bitline_check.MODELS).read_text(), known)
    assert 1.5e-15 < farads < 4e-15


# simulated charge

def ramp_run(farads, leakage, sign=1, points=40001):
    edges = (10e-6, 110e-6, 120e-6, 220e-6)
    time = np.linspace(0, 230e-6, points)
    volts = np.interp(time, [0, *edges, 230e-6], [0, 0, 0.5, 0.5, 0, 0])
    slope = np.gradient(volts, time)
    # ngspice's source current is negative while it charges the line
    current = -sign * (farads * slope + leakage * volts)
    return time, volts, current, edges


@pytest.mark.parametrize("leakage", [0.0, 5e-11 / 0.5])
def test_the_capacitance_is_the_charge_up_less_the_charge_down(leakage):
    time, volts, current, edges = ramp_run(21e-15, leakage)
    assert bitline_check.capacitance(time, volts, current, edges) == pytest.approx(21e-15, rel=1e-3)


def test_a_current_of_the_wrong_sense_gives_a_figure_that_fails():
    time, volts, current, edges = ramp_run(21e-15, 0.0, sign=-1)
    assert not bitline_check.judge(bitline_check.capacitance(time, volts, current, edges), 21e-15)


def test_a_run_that_stops_before_the_ramp_down_fails():
    time, volts, current, edges = ramp_run(21e-15, 0.0)
    keep = time < 150e-6
    with pytest.raises(CheckError):
        bitline_check.capacitance(time[keep], volts[keep], current[keep], edges)


RUN = " time v(rbl_preset) i(vrbl_preset)\n 0 0 0\n 1e-05 0 0\n 0.00011 0.5 -1e-10\n"


@pytest.mark.parametrize("text", [None, "", RUN.replace("i(vrbl_preset)", "i(vrbl0_preset)"), RUN.replace(" 0.5 ", " O.5 "),
                                  RUN.replace(" -1e-10\n", "\n"), RUN.replace("0.00011", "1e-06"), RUN.replace("-1e-10", "nan")])
def test_a_missing_or_garbled_run_fails(tmp_path, text):
    path = tmp_path / "charge.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError):
        bitline_check.read_charge(path, "rbl")
