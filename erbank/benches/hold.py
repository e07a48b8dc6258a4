import dataclasses

import numpy as np

from .butterfly import lobes
from .circuit import describe_state

# coarse sweep steps across the supply, and finer steps per coarse step where a curve is steeper than unity
COARSE = 100
REFINE = 20


@dataclasses.dataclass(frozen=True)
class Margin:
    bit: object
    level: int
    upper_left: float
    lower_right: float
    state: str = ""

    @property
    def volts(self):
        return min(self.upper_left, self.lower_right)


def steep_span(sensed, curves):
    """(first, last) sensed volts between which any curve moves faster than its sweep, or None."""
    step = np.diff(sensed)
    steep = np.zeros(len(step), bool)
    for feedback, storage in curves.values():
        steep |= (np.abs(np.diff(feedback)) > step) | (np.abs(np.diff(storage)) > step)
    if not steep.any():
        return None
    where = np.flatnonzero(steep)
    return sensed[where[0]], sensed[where[-1] + 1]


def merged(coarse, fine):
    sensed = np.concatenate([coarse[0], fine[0]])
    order = np.argsort(sensed, kind="stable")
    keep = np.concatenate([[True], np.diff(sensed[order]) > 0])
    order = order[keep]
    return sensed[order], {bit: tuple(np.concatenate([a, b])[order] for a, b in zip(coarse[1][bit], fine[1][bit])) for bit in coarse[1]}


def margins(fixture, supply):
    """[Margin] of every bit at both D levels and in every state of the read ports. The loop of each bit is cut at its
    storage node, and a sweep of the sensed node gives both halves: the loop inverter's curve, feedback node against
    the sensed node, and the clocked inverters' curve, driven node against the feedback node. A second, finer sweep
    covers the stretch where a curve is steep, since there the clocked inverters' curve gets few points."""
    found = []
    for state in fixture.states:
        for level in (0, 1):
            coarse = fixture.sweep(supply, level, 0.0, supply, COARSE, state)
            span = steep_span(*coarse)
            if span:
                count = max(1, round((span[1] - span[0]) / supply * COARSE * REFINE))
                sensed, curves = merged(coarse, fixture.sweep(supply, level, span[0], span[1], count, state))
            else:
                sensed, curves = coarse
            where = describe_state(fixture.cell, state)
            for bit, (feedback, storage) in curves.items():
                found.append(Margin(bit, level, *lobes(np.column_stack([sensed, feedback]), np.column_stack([storage, feedback])), where))
    return found


def worst(found):
    return min(found, key=lambda margin: margin.volts)


def describe(margin, supply):
    return (f"bit {margin.bit.storage}, D at {margin.level}{', ' + margin.state if margin.state else ''}: lobes {1000 * margin.upper_left:.1f} mV and {1000 * margin.lower_right:.1f} mV, "
            f"{100 * margin.volts / supply:.2f} % of {supply:g} V")
