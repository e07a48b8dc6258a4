import math

import numpy as np
import pytest

from erbank.characterise.measure import (CharacterisationError, NotSettled, bisect, settled_energy, crossings, edge, ends_at, event_energy, greatest, level_at, mean,
                                         settled_mean, strays)

RAILS = (0.0, 0.5)


def ramp_wave(start, length, rising=True, stop=10.0, points=2001):
    """A straight output edge from start, length long, on a time grid from 0 to stop."""
    time = np.linspace(0.0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    return time, 0.5 * (share if rising else 1 - share)


# crossings

def test_crossing_of_a_ramp_is_interpolated():
    time, volts = ramp_wave(2.0, 4.0)
    assert crossings(time, volts, 0.25, True) == pytest.approx([4.0])
    assert len(crossings(time, volts, 0.25, False)) == 0


def test_crossings_of_a_glitch_are_all_found():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 0.3, 0.1, 0.4, 0.0])
    assert crossings(time, volts, 0.2, True) == pytest.approx([2 / 3, 7 / 3])
    assert crossings(time, volts, 0.2, False) == pytest.approx([1.5, 3.5])


@pytest.mark.parametrize("volts", [[0.0, math.nan, 0.5], [0.0, math.inf, 0.5]])
def test_a_wave_with_no_number_raises(volts):
    with pytest.raises(CharacterisationError):
        crossings([0.0, 1.0, 2.0], volts, 0.25, True)


def test_a_wave_whose_time_runs_back_raises():
    with pytest.raises(CharacterisationError):
        crossings([0.0, 2.0, 1.0], [0.0, 0.2, 0.5], 0.25, True)


def test_a_wave_of_unequal_rows_raises():
    with pytest.raises(CharacterisationError):
        crossings([0.0, 1.0, 2.0], [0.0, 0.5], 0.25, True)


# delay and slew

@pytest.mark.parametrize("rising", [True, False])
def test_delay_and_slew_of_a_straight_edge(rising):
    time, volts = ramp_wave(2.0, 4.0, rising)
    delay, slew = edge(time, volts, RAILS, rising, 1.0, 0.5, 9.5)
    assert delay == pytest.approx(3.0)
    assert slew == pytest.approx(2.4)


def test_delay_is_taken_at_the_last_crossing():
    time = np.linspace(0.0, 10.0, 10001)
    volts = np.where(time < 1.0, 0.0, 0.5) * np.clip((time - 5.0) / 2.0, 0, 1)
    volts = volts + np.where((time > 1.0) & (time < 1.5), 0.3, 0.0)
    delay, _ = edge(time, volts, RAILS, True, 0.0, 0.5, 9.5)
    assert delay == pytest.approx(6.0, abs=1e-3)


def test_an_edge_that_is_not_in_its_window_raises():
    time, volts = ramp_wave(2.0, 4.0)
    with pytest.raises(CharacterisationError):
        edge(time, volts, RAILS, False, 1.0, 0.5, 9.5)
    with pytest.raises(CharacterisationError):
        edge(time, volts, RAILS, True, 1.0, 0.5, 10.5)


@pytest.mark.parametrize("end, settled", [(0.5 * 0.981, True), (0.5 * 0.979, False)])
def test_an_output_must_end_within_two_percent_of_its_rail(end, settled):
    time, volts = ramp_wave(2.0, 4.0)
    volts = np.minimum(volts, end)
    if settled:
        edge(time, volts, RAILS, True, 1.0, 0.5, 9.5)
    else:
        with pytest.raises(CharacterisationError):
            edge(time, volts, RAILS, True, 1.0, 0.5, 9.5)


# charge, energy and leakage

def cumulative(time, values):
    return np.concatenate([[0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))])


def test_event_energy_takes_away_the_standing_power():
    time = np.linspace(0.0, 10.0, 10001)
    values = 2.0 + np.where((time > 1.0) & (time < 2.0), 3.0, 0.0)
    assert event_energy(time, cumulative(time, values), 0.5, 9.5, 1e-9) == pytest.approx(3.0, abs=0.005)


@pytest.mark.parametrize("drift, settled", [(0.047, True), (0.049, False)])
def test_event_energy_needs_a_settled_end(drift, settled):
    time = np.linspace(0.0, 10.0, 10001)
    window = (0.0, 10.0)
    tail = window[1] - (window[1] - window[0]) / 5
    # the standing power climbs over the last fifth so that drift is in doubt, against an event near 0.96
    slope = drift * 1.0 / ((window[1] - window[0]) * (window[1] - tail) / 2)
    energy = cumulative(time, np.where((time > 1.0) & (time < 2.0), 1.0, 0.0) + slope * np.clip(time - tail, 0, None))
    if settled:
        event_energy(time, energy, *window, floor=0.0)
    else:
        with pytest.raises(CharacterisationError):
            event_energy(time, energy, *window, floor=0.0)


def tailed(decay, standing=1.0, stop=100.0):
    """A unit event at time 1 with a tail of energy 2 that decays over decay, above a standing power."""
    time = np.linspace(0.0, stop, 100001)
    power = standing + np.where((time > 1.0) & (time < 1.5), 2.0, 0.0) + np.where(time > 1.0, 2.0 / decay * np.exp(-(time - 1.0) / decay), 0.0)
    return time, cumulative(time, power)


def test_settled_energy_holds_the_whole_tail():
    energy, end = settled_energy(*tailed(5.0), 0.5, 100.0, 1.0)
    assert energy == pytest.approx(3.0, rel=0.01)
    assert 20.0 < end < 50.0


@pytest.mark.parametrize("decay, settled", [(7.0, True), (9.0, False)])
def test_settled_energy_ends_before_the_window_middle(decay, settled):
    # a tail of 2 / decay * exp(-t / decay) falls to 0.2 % of the standing power 35 after the event for decay 7
    # and 43 after it for decay 9, past the middle of the window at 40.25
    if settled:
        settled_energy(*tailed(decay), 0.5, 80.0, 1.0)
    else:
        with pytest.raises(NotSettled):
            settled_energy(*tailed(decay), 0.5, 80.0, 1.0)


@pytest.mark.parametrize("standing", [0.0, -1.0, math.nan])
def test_settled_energy_needs_a_positive_standing_power(standing):
    with pytest.raises(CharacterisationError):
        settled_energy(*tailed(5.0), 0.5, 100.0, standing)


def test_settled_energy_fails_outside_the_wave():
    with pytest.raises(CharacterisationError):
        settled_energy(*tailed(5.0), 0.5, 120.0, 1.0)


def test_leakage_is_the_mean_over_the_window():
    time = np.linspace(0.0, 4.0, 4001)
    values = 1e-12 * (1 + 0.01 * np.sin(2 * np.pi * 50 * time))
    assert settled_mean(time, values, 2.0, 4.0, tolerance=0.03) == pytest.approx(1e-12, rel=1e-3)


@pytest.mark.parametrize("step, settled", [(0.029, True), (0.031, False)])
def test_leakage_must_settle_within_tolerance(step, settled):
    time = np.linspace(0.0, 4.0, 4001)
    values = np.where(time < 3.0, 1.0, 1.0 + step)
    if settled:
        assert settled_mean(time, values, 2.0, 4.0, tolerance=0.03) == pytest.approx(1 + step / 2, rel=1e-3)
    else:
        with pytest.raises(CharacterisationError):
            settled_mean(time, values, 2.0, 4.0, tolerance=0.03)


def test_level_outside_the_wave_raises():
    with pytest.raises(CharacterisationError):
        level_at([0.0, 1.0], [0.0, 0.5], 1.5)


# stored values

@pytest.mark.parametrize("end, expected", [(0.5 * 0.71, True), (0.5 * 0.69, False)])
def test_an_output_is_stored_within_thirty_percent_of_its_rail(end, expected):
    time = np.array([0.0, 1.0, 2.0])
    assert ends_at(time, np.array([0.0, 0.2, end]), RAILS, 1) is expected


@pytest.mark.parametrize("peak, share", [(0.245, 0.49), (0.255, 0.51)])
def test_a_glitch_is_its_share_of_the_swing(peak, share):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert strays(time, np.array([0.0, peak, 0.0, 0.0]), RAILS, 0, 0.5) == pytest.approx(share)
    assert strays(time, np.array([0.5, 0.5 - peak, 0.5, 0.5]), RAILS, 1, 0.5) == pytest.approx(share)


def test_a_glitch_before_the_start_is_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert strays(time, np.array([0.0, 0.4, 0.0, 0.0]), RAILS, 0, 1.5) == 0.0


# bisection

@pytest.mark.parametrize("boundary", [3.7, -2.2])
def test_bisection_brackets_the_boundary(boundary):
    passing, failing = bisect(lambda value: value >= boundary, 10.0, -10.0, 0.01)
    assert failing < boundary <= passing
    assert passing - failing <= 0.01


def test_bisection_works_with_the_passing_end_below():
    passing, failing = bisect(lambda value: value <= 1.3, -5.0, 5.0, 0.01)
    assert passing <= 1.3 < failing


def test_bisection_widens_a_wrong_bracket():
    tried = []

    def passes(value):
        tried.append(value)
        return value >= 30.0

    passing, failing = bisect(passes, 1.0, -1.0, 0.01)
    assert failing < 30.0 <= passing
    assert max(tried) >= 30.0


@pytest.mark.parametrize("passes", [lambda value: True, lambda value: False])
def test_bisection_with_no_boundary_raises(passes):
    with pytest.raises(CharacterisationError):
        bisect(passes, 1.0, -1.0, 0.01, widenings=3)


def test_bisection_needs_a_resolution():
    with pytest.raises(CharacterisationError):
        bisect(lambda value: value > 0, 1.0, -1.0, 0.0)


# picking

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [1.0, 2.0, 3.0]])
def test_greatest_and_mean_in_any_order(values):
    assert greatest(values) == 3.0
    assert mean(values) == 2.0


@pytest.mark.parametrize("pick", [greatest, mean])
@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0]])
def test_picking_from_nothing_or_no_number_raises(pick, values):
    with pytest.raises(CharacterisationError):
        pick(values)
