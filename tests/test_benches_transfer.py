import math

import numpy as np
import pytest

from erbank.benches import BenchError
from erbank.benches.transfer import NoGain, Transfer, flat_ends, read_curve, steep_span, unity_gain, worst

SUPPLY = 0.5
STEP = 0.1e-3


def logistic(sense, middle, width, supply=SUPPLY, step=STEP):
    """(input, output) of a tanh curve that switches at middle, and its unity-gain points in closed form: the gain
    supply / (2 width) / cosh(u)^2 is 1 where cosh(u) = sqrt(supply / (2 width))."""
    vin = np.arange(0, supply + step / 2, step)
    u = (vin - middle) / width
    vout = supply / 2 * (1 + np.tanh(u)) if sense else supply / 2 * (1 - np.tanh(u))
    reach = width * math.acosh(math.sqrt(supply / (2 * width)))
    return vin, vout, (middle - reach, middle + reach)


def output_at(sense, middle, width, vin):
    u = (vin - middle) / width
    return SUPPLY / 2 * (1 + math.tanh(u)) if sense else SUPPLY / 2 * (1 - math.tanh(u))


@pytest.mark.parametrize("sense", [0, 1])
@pytest.mark.parametrize("middle, width", [(0.25, 0.02), (0.29, 0.01), (0.21, 0.04)])
def test_the_unity_gain_points_of_a_tanh_curve(sense, middle, width):
    vin, vout, (lower, upper) = logistic(sense, middle, width)
    found = unity_gain(vin, vout, STEP)
    assert found == pytest.approx((lower, upper), abs=0.02e-3)


@pytest.mark.parametrize("middle, width", [(0.29, 0.01), (0.21, 0.04)])
def test_an_inverting_curve_reads_its_high_output_at_vil(middle, width):
    vin, vout, (lower, upper) = logistic(0, middle, width)
    curve = read_curve(vin, vout, 0, STEP, "A to Y")
    voh, vol = output_at(0, middle, width, lower), output_at(0, middle, width, upper)
    assert (curve.vil, curve.vih) == pytest.approx((lower, upper), abs=0.02e-3)
    assert (curve.vol, curve.voh) == pytest.approx((vol, voh), abs=0.05e-3)
    assert curve.nml == pytest.approx(lower - vol, abs=0.1e-3) and curve.nmh == pytest.approx(voh - upper, abs=0.1e-3)


@pytest.mark.parametrize("middle, width", [(0.29, 0.01), (0.21, 0.04)])
def test_a_following_curve_reads_its_low_output_at_vil(middle, width):
    vin, vout, (lower, upper) = logistic(1, middle, width)
    curve = read_curve(vin, vout, 1, STEP, "A to X")
    vol, voh = output_at(1, middle, width, lower), output_at(1, middle, width, upper)
    assert (curve.vol, curve.voh) == pytest.approx((vol, voh), abs=0.05e-3)
    assert curve.nml == pytest.approx(lower - vol, abs=0.1e-3) and curve.nmh == pytest.approx(voh - upper, abs=0.1e-3)


def test_an_off_centre_curve_has_unequal_margins():
    vin, vout, _ = logistic(0, 0.29, 0.01)
    curve = read_curve(vin, vout, 0, STEP)
    assert curve.nml > curve.nmh + 0.05 and curve.volts == curve.nmh


def test_a_piecewise_linear_curve_turns_at_its_corners():
    step = 1e-3
    vin = np.arange(0, 0.5 + step / 2, step)
    vout = np.interp(vin, [0, 0.2, 0.3, 0.5], [0.5, 0.46, 0.04, 0.0])
    lower, upper = unity_gain(vin, vout, step)
    assert lower == pytest.approx(0.2, abs=step) and upper == pytest.approx(0.3, abs=step)
    curve = read_curve(vin, vout, 0, step)
    assert curve.nml == pytest.approx(0.2 - 0.04, abs=2 * step) and curve.nmh == pytest.approx(0.46 - 0.3, abs=2 * step)


def margins(nml, nmh, label):
    return Transfer(label, 0, 0.2, 0.3, 0.2 - nml, 0.3 + nmh)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_the_worst_curve_is_picked_in_any_order(order):
    curves = [margins(0.20, 0.15, "a"), margins(0.12, 0.18, "b"), margins(0.16, 0.13, "c")]
    assert worst([curves[k] for k in order]).label == "b"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_of_two_curves_takes_the_lower_side_of_either(order):
    curves = [margins(0.101, 0.30, "low side"), margins(0.30, 0.099, "high side")]
    assert worst([curves[k] for k in order]).label == "high side"


def test_no_curves_have_no_worst():
    with pytest.raises(BenchError):
        worst([])


def garbled(how):
    vin, vout, _ = logistic(0, 0.25, 0.02)
    if how == "nan":
        vout[1200] = math.nan
    elif how == "gap":
        vin, vout = np.delete(vin, 2600), np.delete(vout, 2600)
    elif how == "three points":
        vin, vout = vin[[0, 2500, 5000]], vout[[0, 2500, 5000]]
    elif how == "falling input":
        vin[[2000, 2001]] = vin[[2001, 2000]]
    elif how == "repeated input":
        vin[2001] = vin[2000]
    elif how == "shapes":
        vout = vout[:-1]
    elif how == "two transitions":
        vout = np.interp(vin, [0, 0.1, 0.12, 0.3, 0.32, 0.5], [0.5, 0.49, 0.3, 0.29, 0.01, 0.0])
    elif how == "steep at the start":
        vin, vout = vin[2400:], vout[2400:]
    return vin, vout


@pytest.mark.parametrize("how", ["nan", "gap", "three points", "falling input", "repeated input", "shapes", "two transitions", "steep at the start"])
def test_a_missing_or_garbled_curve_fails(how):
    with pytest.raises(BenchError):
        unity_gain(*garbled(how), STEP)


def test_a_curve_without_gain_has_no_unity_gain_point():
    vin = np.arange(0, SUPPLY + STEP / 2, STEP)
    with pytest.raises(NoGain):
        unity_gain(vin, SUPPLY - 0.9 * vin, STEP)


def test_a_curve_that_moves_against_its_function_fails():
    vin, vout, _ = logistic(1, 0.25, 0.02)
    with pytest.raises(BenchError, match="against its function"):
        read_curve(vin, vout, 0, STEP, "A to Y")
    with pytest.raises(BenchError):
        read_curve(vin, vout, 2, STEP)


def test_the_steep_span_holds_both_unity_gain_points():
    coarse = 0.01
    for sense, middle, width in [(0, 0.29, 0.01), (1, 0.21, 0.04), (0, 0.02, 0.01)]:
        vin, vout, (lower, upper) = logistic(sense, middle, width, step=coarse)
        first, last = steep_span(vin, [vout, SUPPLY - vout], 0.5)
        assert first <= lower - coarse or first == 0.0
        assert last >= upper + coarse


def test_the_steep_span_covers_every_output():
    vin, early, _ = logistic(0, 0.20, 0.01, step=0.01)
    _, late, _ = logistic(1, 0.35, 0.01, step=0.01)
    assert steep_span(vin, [early, late], 0.5) == steep_span(vin, [late, early], 0.5)
    first, last = steep_span(vin, [early, late], 0.5)
    assert first < 0.19 and last > 0.36


def test_a_flat_coarse_sweep_has_no_steep_span():
    vin = np.linspace(0, SUPPLY, 51)
    with pytest.raises(NoGain):
        steep_span(vin, [SUPPLY - 0.4 * vin], 0.5)


@pytest.mark.parametrize("how", ["nan", "short", "falling"])
def test_a_garbled_coarse_sweep_fails(how):
    vin, vout, _ = logistic(0, 0.25, 0.02, step=0.01)
    if how == "nan":
        vout[3] = math.nan
    elif how == "short":
        vout = vout[:-1]
    else:
        vin = vin[::-1]
    with pytest.raises(BenchError):
        steep_span(vin, [vout], 0.5)


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("gain, flat", [(0.499, True), (0.501, False)])
def test_a_sweep_is_flat_at_its_ends_below_the_threshold(end, gain, flat):
    vin = np.linspace(0.2, 0.3, 11)
    vout = np.full(11, 0.5)
    steps = [(0, 1), (-2, -1)][end]
    vout[steps[1]] = vout[steps[0]] - gain * 0.01
    assert flat_ends(vin, [np.full(11, 0.0), vout], 0.5) == flat
    assert flat_ends(vin, [vout, np.full(11, 0.0)], 0.5) == flat


@pytest.mark.parametrize("how", ["short", "one point"])
def test_a_garbled_sweep_has_no_ends(how):
    vin = np.linspace(0.2, 0.3, 11) if how == "short" else np.array([0.2])
    with pytest.raises(BenchError):
        flat_ends(vin, [np.zeros(10)], 0.5)
