from . import BenchError
from .vmin import PHASE

# halvings of the bracket, and doublings of its top while no pulse writes
HALVINGS = 10
DOUBLINGS = 3
# the first top of the bracket and the settle window after GATE falls, in input slews, and the largest time step as
# a share of the slew; the shortest pulse moves by 1.3 % from a step of a fifth of the slew to one of a fiftieth
TOP = 8
SETTLE = 20
STEP = 1 / 50


def shortest_pulse(writes, top, halvings=HALVINGS, doublings=DOUBLINGS):
    """(the shortest width at which writes(width) holds, as the passing end of the last bracket, the bracket's width).
    A pulse of no width must fail, and the top doubles until it passes."""
    if writes(0.0):
        raise BenchError("the cell is written with no GATE pulse at all")
    low = 0.0
    for _ in range(doublings + 1):
        if writes(top):
            break
        low, top = top, 2 * top
    else:
        raise BenchError(f"no GATE pulse up to {low:g} s writes both levels")
    high = top
    for _ in range(halvings):
        middle = (low + high) / 2
        if writes(middle):
            high = middle
        else:
            low = middle
    return high, high - low


def pulse(fixture, supply, slew):
    """(shortest pulse that writes both levels, resolution) at the supply, with edges of the slew, each write meeting
    a latch that has held for one phase of the proof block, as in the vmin bench."""
    tried = []

    def writes(width):
        outcome = fixture.write(supply, width, slew, SETTLE * slew, STEP * slew, PHASE)
        tried.append((width, outcome))
        return all(outcome)

    found = shortest_pulse(writes, TOP * slew)
    return found, tried
