import numpy as np
import pytest

from erbank.benches import BenchError
from erbank.benches.circuit import held
from erbank.benches.vmin import holds, lowest_supply, supplies
from erbank.benches.write import HALVINGS, shortest_pulse


class Fake:
    """A cell that is written by a pulse of at least the threshold, and counts the pulses tried."""

    def __init__(self, threshold):
        self.threshold, self.tried = threshold, []

    def __call__(self, width):
        self.tried.append(width)
        return width >= self.threshold


@pytest.mark.parametrize("threshold", [1.0e-6, 0.5e-6, 3.3e-6, 7.9e-6])
def test_the_bisection_ends_between_a_pulse_that_fails_and_one_that_writes(threshold):
    fake = Fake(threshold)
    width, resolution = shortest_pulse(fake, 4e-6)
    assert threshold <= width <= threshold + resolution
    assert any(threshold - resolution <= tried < threshold for tried in fake.tried)
    assert any(threshold <= tried <= threshold + resolution for tried in fake.tried)
    assert len(fake.tried) <= HALVINGS + 5


def test_the_bisection_stops_after_a_fixed_count():
    fake = Fake(1.0e-6)
    _, resolution = shortest_pulse(fake, 4e-6)
    assert len(fake.tried) == 2 + HALVINGS and resolution == pytest.approx(4e-6 / 2 ** HALVINGS)


@pytest.mark.parametrize("threshold", [0.0, 1.0])
def test_a_cell_written_with_no_pulse_or_never_fails(threshold):
    with pytest.raises(BenchError):
        shortest_pulse(Fake(threshold), 4e-6)


@pytest.mark.parametrize("level, passes", [(0.0499, True), (0.0501, False), (0.4501, True), (0.4499, False)])
def test_a_written_node_must_stay_within_a_tenth_of_its_rail(level, passes):
    time = np.linspace(0, 1e-6, 11)
    target = 0.0 if level < 0.25 else 0.5
    volts = np.full(11, target)
    volts[7] = level
    assert held(time, volts, target, 0.5, 0.5e-6, 1e-6) == passes
    assert held(time, volts, target, 0.5, 0.0, 0.6e-6)


@pytest.mark.parametrize("share, passes", [(0.2001, True), (0.1999, False)])
def test_the_hold_margin_must_be_a_fifth_of_the_supply(share, passes):
    assert holds(share * 0.35, 0.35) == passes


def test_the_range_runs_from_250_mv_in_25_mv_steps_to_the_corner_or_500_mv():
    assert supplies(0.5) == pytest.approx(np.arange(0.250, 0.5001, 0.025))
    assert supplies(0.45)[-1] == pytest.approx(0.5)
    assert supplies(0.6)[-1] == pytest.approx(0.6)


def margin_cell(crossing):
    """A cell whose hold margin reaches a fifth of the supply at the crossing and grows above it."""
    return lambda supply: holds(0.3 * supply - 0.1 * crossing, supply)


@pytest.mark.parametrize("crossing, lowest", [(0.3249, 0.325), (0.3251, 0.350), (0.2999, 0.300), (0.3001, 0.325)])
def test_the_minimum_supply_just_above_and_below_a_cells_limit(crossing, lowest):
    assert lowest_supply(margin_cell(crossing), supplies(0.5)) == (pytest.approx(lowest), False)


def test_a_supply_that_fails_above_one_that_passes_sets_the_minimum():
    tried = []

    def passes(supply):
        tried.append(supply)
        return supply > 0.36 or supply < 0.31

    assert lowest_supply(passes, supplies(0.5)) == (pytest.approx(0.375), False)
    assert min(tried) == pytest.approx(0.35)


def test_a_pass_at_the_bottom_of_the_range_is_reported():
    assert lowest_supply(lambda supply: True, supplies(0.5)) == (pytest.approx(0.25), True)


def test_a_cell_that_fails_at_the_top_has_no_minimum():
    with pytest.raises(BenchError):
        lowest_supply(lambda supply: supply < 0.4, supplies(0.5))


def test_the_top_doubles_until_a_pulse_writes():
    fake = Fake(11e-6)
    width, resolution = shortest_pulse(fake, 4e-6)
    assert 11e-6 <= width <= 11e-6 + resolution and resolution == pytest.approx(8e-6 / 2 ** HALVINGS)
    assert fake.tried[:4] == [0.0, 4e-6, 8e-6, 16e-6]
