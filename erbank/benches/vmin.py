from . import BenchError

LOWEST = 0.250
STEP = 0.025
TOP = 0.500
# hold margin as a share of each supply; the proof block's phase, which is the write pulse, the settle window and the
# hold before each write, also of write_CELL; and the largest time step of those writes
HOLD_SHARE = 0.20
PHASE = 40e-6
PHASE_STEP = PHASE / 200


def supplies(top):
    count = round((max(top, TOP) - LOWEST) / STEP)
    return [round(LOWEST + k * STEP, 6) for k in range(count + 1)]


def holds(margin, supply):
    return margin >= HOLD_SHARE * supply


def lowest_supply(passes, candidates):
    """(the lowest supply from which every higher one passes, whether the bottom of the range passed). The search runs
    down from the top and stops at the first supply that fails, since a pass below it counts for nothing."""
    ordered = sorted(candidates, reverse=True)
    if not passes(ordered[0]):
        raise BenchError(f"the cell fails at {ordered[0]:g} V, the top of the range, so it has no minimum supply in it")
    lowest = ordered[0]
    for supply in ordered[1:]:
        if not passes(supply):
            return lowest, False
        lowest = supply
    return lowest, True
