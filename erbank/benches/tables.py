import numpy as np

from . import BenchError


def check_grid(values, start, stop, count, where):
    """A DC sweep must hold every point of its grid, in order, so a dropped or garbled row fails."""
    grid = np.linspace(start, stop, count + 1)
    if len(values) != len(grid) or np.abs(values - grid).max() > 1e-3 * (stop - start) / count:
        raise BenchError(f"{where} does not hold the {count + 1} points from {start:g} to {stop:g} of its sweep")
