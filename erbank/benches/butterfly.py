import numpy as np

from . import BenchError

# ngspice's own convergence noise on a flat stretch of a curve, in volts
FOLD = 1e-6


def _diagonals(points, name):
    """(where each point lies across the diagonals, as y - x, in rising order, and its x)."""
    points = np.asarray(points, float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 3:
        raise BenchError(f"the {name} curve needs at least three (x, y) points, and has the shape {points.shape}")
    if not np.isfinite(points).all():
        raise BenchError(f"the {name} curve holds a value that is not finite")
    across = points[:, 1] - points[:, 0]
    steps = np.diff(across)
    if not ((steps < FOLD).all() or (steps > -FOLD).all()):
        raise BenchError(f"the {name} curve folds back across the diagonals, so it is not an inverter's transfer curve")
    order = np.argsort(across, kind="stable")
    across, x = across[order], points[order, 0]
    keep = np.concatenate([[True], np.diff(across) > 0])
    return across[keep], x[keep]


def lobes(transfer, mirrored):
    """(upper left, lower right): the sides of the largest squares in the two lobes of the butterfly of y = f(x), given
    as points of transfer, and x = g(y), given as points of mirrored, both in the (x, y) plane and falling. Each
    square's diagonal lies on a line y = x + c with one corner on each curve (Seevinck's rotated axes), so its side is
    the gap in x between the curves along that line. Both curves are straight between points, so the gap is greatest
    on a line through a point of one of them. A lobe that has closed gives a side of zero or less."""
    across_a, x_a = _diagonals(transfer, "transfer")
    across_b, x_b = _diagonals(mirrored, "mirrored")
    low, high = max(across_a[0], across_b[0]), min(across_a[-1], across_b[-1])
    if low >= high:
        raise BenchError("the two curves share no diagonal, so they form no butterfly")
    lines = np.union1d(across_a, across_b)
    lines = lines[(lines >= low) & (lines <= high)]
    gap = np.interp(lines, across_a, x_a) - np.interp(lines, across_b, x_b)
    return float(gap.max()), float((-gap).max())
