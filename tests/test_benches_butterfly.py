import numpy as np
import pytest

from erbank.benches import BenchError
from erbank.benches.butterfly import lobes
from erbank.benches.hold import Margin, worst


def steps(switch_transfer, switch_mirrored, supply=1.0):
    """Ideal curves: y falls from the supply to 0 at x = switch_transfer, and x falls from the supply to 0 at
    y = switch_mirrored, so each lobe is a rectangle."""
    transfer = [(0, supply), (switch_transfer, supply), (switch_transfer, 0), (supply, 0)]
    mirrored = [(supply, 0), (supply, switch_mirrored), (0, switch_mirrored), (0, supply)]
    return transfer, mirrored


@pytest.mark.parametrize("switches, sides", [
    ((0.3, 0.6), (0.3, 0.6)),
    ((0.7, 0.4), (0.6, 0.3)),
    ((0.45, 0.5), (0.45, 0.5)),
    ((0.5, 0.45), (0.5, 0.45)),
])
def test_rectangular_lobes_give_their_shorter_sides(switches, sides):
    assert lobes(*steps(*switches)) == pytest.approx(sides, abs=1e-12)


def test_the_order_of_the_points_does_not_matter():
    transfer, mirrored = steps(0.3, 0.6)
    assert lobes(transfer[::-1], mirrored[::-1]) == pytest.approx((0.3, 0.6))


def test_a_butterfly_with_one_lobe_closed_gives_a_negative_side():
    transfer, mirrored = steps(0.3, 0.6)
    upper_left, lower_right = lobes(transfer, [(x - 0.8, y) for x, y in mirrored])
    assert upper_left > 0 > lower_right


def logistic(value, switch, width):
    return 1 / (1 + np.exp((value - switch) / width))


def brute_force(inside):
    """The largest square in the region, from a grid of lower left corners, each grown by bisection while 24 points
    along each of its edges stay inside."""
    corners = np.linspace(0, 1, 121)
    a, b = (grid.ravel() for grid in np.meshgrid(corners, corners))
    low, high = np.zeros_like(a), np.ones_like(a)
    share = np.linspace(0, 1, 24)
    for _ in range(20):
        side = (low + high) / 2
        fits = np.ones_like(a, bool)
        for x, y in ((a[:, None] + side[:, None] * share, b[:, None]), (a[:, None] + side[:, None] * share, b[:, None] + side[:, None]),
                     (a[:, None], b[:, None] + side[:, None] * share), (a[:, None] + side[:, None], b[:, None] + side[:, None] * share)):
            fits &= inside(np.broadcast_to(x, (len(a), 24)), np.broadcast_to(y, (len(a), 24))).all(axis=1)
        fits &= inside(a[:, None], b[:, None]).all(axis=1)
        low, high = np.where(fits, side, low), np.where(fits, high, side)
    return low.max()


def test_smooth_unequal_lobes_agree_with_a_brute_force_search():
    f = lambda x: logistic(x, 0.42, 0.03)
    g = lambda y: logistic(y, 0.58, 0.05)
    sweep = np.linspace(0, 1, 4001)
    upper_left, lower_right = lobes(np.column_stack([sweep, f(sweep)]), np.column_stack([g(f(sweep)), f(sweep)]))
    expected_upper_left = brute_force(lambda x, y: (y <= f(x)) & (x >= g(y)))
    expected_lower_right = brute_force(lambda x, y: (y >= f(x)) & (x <= g(y)))
    assert abs(expected_upper_left - expected_lower_right) > 0.05
    assert upper_left == pytest.approx(expected_upper_left, abs=0.01)
    assert lower_right == pytest.approx(expected_lower_right, abs=0.01)


def garbled(how):
    transfer, mirrored = steps(0.3, 0.6)
    transfer = [list(point) for point in transfer]
    if how == "nan":
        transfer[1][1] = float("nan")
    elif how == "missing":
        transfer[2] = [0.3]
    elif how == "swapped":
        transfer[1], transfer[2] = transfer[2], transfer[1]
    elif how == "short":
        transfer = transfer[:2]
    elif how == "apart":
        mirrored = [(x + 5, y) for x, y in mirrored]
    return transfer, mirrored


@pytest.mark.parametrize("how", ["nan", "missing", "swapped", "short", "apart"])
def test_a_garbled_curve_fails(how):
    with pytest.raises((BenchError, ValueError)):
        lobes(*garbled(how))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_bit_is_the_smallest_lobe_in_either_order(order):
    found = [Margin("x0", 0, 0.20, 0.19), Margin("x1", 1, 0.18, 0.21)]
    assert worst([found[k] for k in order]).bit == "x1"
    assert worst([found[k] for k in order]).volts == 0.18
