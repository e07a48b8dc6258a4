import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("snm_check", ROOT / "runs" / "snm_check.py")
snm_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm_check)


@pytest.mark.parametrize("noise, passes", [(37.6 * 1.049, True), (37.6 * 1.051, False), (37.6 * 0.951, True), (37.6 * 0.949, False),
                                           (37.6 / 2, False), (math.nan, False)])
def test_the_methods_must_agree_within_the_tolerance(noise, passes):
    assert snm_check.judge(noise, 37.6) == passes


@pytest.mark.parametrize("rows", [[(0, 0.18, 0.19), (1, 0.20, 0.21)], [(0, 0.21, 0.20), (1, 0.19, 0.18)]])
def test_the_margin_is_the_smallest_flip_in_either_order(rows):
    assert snm_check.margin_pct(rows, 0.5) == pytest.approx(36.0)


def triangle(zero, one, supply=0.5, points=2001):
    """A run in which x leaves 0 when the noise reaches zero on its way up and leaves the supply when it reaches -one
    on its way down."""
    time = np.linspace(0, 2 * snm_check.RAMP, points)
    noise = np.interp(time, [0, snm_check.RAMP, 2 * snm_check.RAMP], [-0.3, 0.3, -0.3])
    rising = time <= snm_check.RAMP
    storage = np.where(rising, np.where(noise > zero, supply, 0.0), np.where(noise < -one, 0.0, supply))
    return time, noise, storage


@pytest.mark.parametrize("zero, one", [(0.18, 0.19), (0.19, 0.18)])
def test_the_flips_are_read_in_either_order(zero, one):
    found = snm_check.flips(*triangle(zero, one), 0.5)
    assert found == pytest.approx((zero, one), abs=0.001)


def garbled_run(how):
    time, noise, storage = triangle(0.18, 0.19)
    if how == "starts high":
        storage[:5] = 0.5
    elif how == "never flips back":
        storage[time > snm_check.RAMP] = 0.5
    elif how == "chatters":
        storage[700] = 0.5 - storage[700]
    return time, noise, storage


@pytest.mark.parametrize("how", ["starts high", "never flips back", "chatters"])
def test_a_run_that_does_not_flip_once_each_way_fails(how):
    with pytest.raises(snm_check.CheckError):
        snm_check.flips(*garbled_run(how), 0.5)


RUN = " time v(noise) v(xcell.x)\n 0 -0.3 0\n 0.24 0.3 0.5\n 0.48 -0.3 0\n"


@pytest.mark.parametrize("text", [None, "", RUN.replace("v(xcell.x)", "v(xcell.y)"), RUN.replace(" 0.5\n", " O.5\n"),
                                  RUN.replace(" 0.5\n", "\n"), RUN.replace("0.48", "0.40"), RUN.replace(" 0.5\n", " nan\n")])
def test_a_missing_or_garbled_run_fails(tmp_path, text):
    path = tmp_path / "noise0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(snm_check.CheckError):
        snm_check.read_run(path)


def test_the_sources_sit_at_the_loop_inputs():
    text = snm_check.noisy_loop((ROOT / "cells" / "erbank__lat1_1.cdl").read_text())
    gates = {line.split()[0]: line.split()[2] for line in text.splitlines() if line.startswith("X")}
    assert [name for name, gate in gates.items() if gate == "x_noisy"] == ["XN7", "XP7"]
    assert [name for name, gate in gates.items() if gate == "y_noisy"] == ["XN5", "XP5"]
    assert gates["XN8"] == gates["XP8"] == "x"


@pytest.mark.parametrize("old, new", [(".SUBCKT erbank__lat1_1", ".SUBCKT erbank__lat1_2"), (".ENDS", "*"), ("XP7 y x VPWR", "XP7 y q VPWR")])
def test_a_garbled_netlist_fails(old, new):
    with pytest.raises(snm_check.CheckError):
        snm_check.noisy_loop((ROOT / "cells" / "erbank__lat1_1.cdl").read_text().replace(old, new))
