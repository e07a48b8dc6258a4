import math

import numpy as np

THRESHOLDS = (0.2, 0.5, 0.8)


class CharacterisationError(Exception):
    pass


def _checked(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise CharacterisationError(f"a waveform needs matching time and value rows, got {time.shape} and {values.shape}")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise CharacterisationError("a waveform holds a value that is not a number")
    if (np.diff(time) < 0).any():
        raise CharacterisationError("a waveform's time runs backwards")
    return time, values


def _window(time, values, start, stop):
    if not start < stop:
        raise CharacterisationError(f"the window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise CharacterisationError(f"the window {start:g} to {stop:g} s lies outside the waveform's {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate([[start], time[inside], [stop]]), np.concatenate([[ends[0]], values[inside], [ends[1]]])


def crossings(time, volts, level, rising):
    """Every time at which the waveform passes the level in the given sense, interpolated linearly."""
    time, volts = _checked(time, volts)
    over = volts - level if rising else level - volts
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * -over[at] / (over[at + 1] - over[at])


def integral(time, values, start, stop):
    time, values = _window(*_checked(time, values), start, stop)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)))


def settled_mean(time, values, start, stop, tolerance=0.02, floor=0.0):
    """The time-weighted mean over the window, whose two halves must agree within tolerance (relative) plus floor (absolute)."""
    middle = (start + stop) / 2
    halves = [integral(time, values, *ends) / (ends[1] - ends[0]) for ends in ((start, middle), (middle, stop))]
    if abs(halves[0] - halves[1]) > tolerance * max(map(abs, halves)) + floor:
        raise CharacterisationError(f"the mean moves from {halves[0]:.4g} to {halves[1]:.4g} between the halves of {start:g} to {stop:g} s, so it has not settled")
    return (halves[0] + halves[1]) / 2


class NotSettled(CharacterisationError):
    pass


def _slope(time, energy, start, stop):
    return float(np.diff(np.interp([start, stop], time, energy))[0] / (stop - start))


def event_energy(time, energy, start, stop, floor, tolerance=0.05):
    """What a cumulative energy gains over the window beyond its standing rate, which is taken from the window's last
    fifth. How far that rate still moves there must change the result by less than tolerance (relative) plus floor
    (absolute)."""
    time, energy = _window(*_checked(time, energy), start, stop)
    tail = stop - (stop - start) / 5
    rates = [_slope(time, energy, *ends) for ends in ((tail, (tail + stop) / 2), ((tail + stop) / 2, stop))]
    total = energy[-1] - energy[0] - sum(rates) / 2 * (stop - start)
    doubt = abs(rates[0] - rates[1]) * (stop - start)
    if doubt > tolerance * abs(total) + floor:
        raise NotSettled(f"the standing power moves from {rates[0]:.4g} to {rates[1]:.4g} W at the end of {start:g} to {stop:g} s, "
                                    f"which puts {doubt:.3g} J in doubt against {total:.3g} J")
    return float(total)


def settled_energy(time, energy, start, stop, standing, tolerance=0.002, pieces=64):
    """(energy, end) of an event that starts at start: what a cumulative energy gains beyond the standing power up to
    the end of the window, which is where the power last strays from standing by more than tolerance (relative), found
    over pieces equal parts of start to stop. An end past the window's middle means that the window was too short."""
    time, energy = _window(*_checked(time, energy), start, stop)
    if not standing > 0:
        raise CharacterisationError(f"the standing power {standing!r} W is not positive")
    edges = np.linspace(start, stop, pieces + 1)
    power = np.diff(np.interp(edges, time, energy)) / np.diff(edges)
    astray = np.flatnonzero(np.abs(power - standing) > tolerance * standing)
    end = edges[astray[-1] + 1] if len(astray) else edges[1]
    if end > (start + stop) / 2:
        raise NotSettled(f"the supply power is still {power[astray[-1]]:.5g} W against a settled {standing:.5g} W at {end:g} s, "
                         f"past the middle of {start:g} to {stop:g} s")
    return float(np.interp(end, time, energy) - energy[0] - standing * (end - start)), float(end)


def release(time, current, window, thresholds=THRESHOLDS):
    """(delay, fall time) of a driver letting go of a held output: from the edge's middle to the last time that the
    current into the holder is above the lower threshold of its value at the window's start, and from the last time
    that it is above the upper threshold to then. Both senses count, because the enable's edge couples into the output
    through the enable devices' overlap and drives a current of the other sign while it lasts."""
    middle, start, stop = window
    time, current = _checked(time, current)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or time[0] > start or time[-1] < stop:
        raise CharacterisationError(f"the driver's current does not cover the window {start:g} to {stop:g} s")
    size = abs(current[inside][0])
    if not size > 0:
        raise CharacterisationError(f"no driver current flows into the holder at {start:g} s")
    share = np.abs(current[inside]) / size
    times = time[inside]
    if share[-1] > thresholds[0] / 2:
        raise CharacterisationError(f"the driver's current is still {100 * share[-1]:.0f} % of its value at {stop:g} s")
    ends = []
    for level in (thresholds[0], thresholds[2]):
        above = np.flatnonzero(share > level)
        if not len(above) or above[-1] + 1 >= len(share):
            raise CharacterisationError(f"the driver's current never falls below {100 * level:g} % between {start:g} and {stop:g} s")
        at = above[-1]
        ends.append(times[at] + (times[at + 1] - times[at]) * (share[at] - level) / (share[at] - share[at + 1]))
    return float(ends[0] - middle), float(ends[0] - ends[1])


def level_at(time, volts, at):
    time, volts = _checked(time, volts)
    if not time[0] <= at <= time[-1]:
        raise CharacterisationError(f"{at:g} s lies outside the waveform's {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, volts))


def edge(time, volts, rails, rising, reference, start, stop, thresholds=THRESHOLDS, settle=0.02):
    """(delay, slew) of an output edge inside the window: from the reference time to the last crossing of the middle
    threshold, and between the last crossings of the outer ones. The output must end within settle of its rail."""
    time, volts = _window(*_checked(time, volts), start, stop)
    low, high = rails
    swing = high - low
    target = high if rising else low
    if abs(volts[-1] - target) > settle * swing:
        raise CharacterisationError(f"the output ends at {volts[-1]:.4g} V, not within {100 * settle:g}% of {target:g} V")
    lower, middle, upper = (low + fraction * swing for fraction in (thresholds if rising else thresholds[::-1]))
    times = [crossings(time, volts, level, rising) for level in (lower, middle, upper)]
    if not all(len(found) for found in times):
        raise CharacterisationError(f"the output never crosses {'up' if rising else 'down'} through each threshold between {start:g} and {stop:g} s")
    return float(times[1][-1] - reference), float(times[2][-1] - times[0][-1])


def strays(time, volts, rails, expected, start):
    """How far, as a share of the swing, the output moves away from the level that it should hold from start on."""
    time, volts = _checked(time, volts)
    low, high = rails
    after = volts[time >= start]
    if not len(after):
        raise CharacterisationError(f"the waveform ends before {start:g} s")
    away = (high - after) if expected else (after - low)
    return float(max(0.0, away.max()) / (high - low))


def ends_at(time, volts, rails, expected, final=0.3):
    """Whether the output ends within final, as a share of the swing, of the expected rail."""
    time, volts = _checked(time, volts)
    return strays(time, volts, rails, expected, time[-1]) < final


def bisect(passes, passing, failing, resolution, widenings=8):
    """(passing, failing) ends of the last bracket, halved until it is no wider than resolution. An end that does not
    behave as given is moved outward by the bracket's width, which doubles it, at most widenings times in all."""
    if resolution <= 0:
        raise CharacterisationError("the resolution of a bisection must be positive")
    tries = 0
    for wanted in (True, False):
        while passes(passing if wanted else failing) != wanted:
            tries += 1
            if tries > widenings:
                raise CharacterisationError(f"no {'passing' if wanted else 'failing'} end was found for the bisection, "
                                            f"last tried at {passing if wanted else failing:.4g}")
            width = passing - failing
            passing, failing = (passing + width, failing) if wanted else (passing, failing - width)
    while abs(passing - failing) > resolution:
        middle = (passing + failing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def greatest(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise CharacterisationError(f"no greatest of {values}")
    return max(values)


def mean(values):
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise CharacterisationError(f"no mean of {values}")
    return sum(values) / len(values)
