import dataclasses

import numpy as np

from . import BenchError

# the input of a swept curve may stray this share of a step from its grid
SLACK = 1e-3


class NoGain(BenchError):
    """A curve whose gain never reaches unity, so it has no noise margin to read."""


@dataclasses.dataclass(frozen=True)
class Transfer:
    """The unity-gain reading of one DC transfer curve. sense is 1 where the output follows the input and 0 where it
    takes its complement; VOL and VOH are the output at whichever unity-gain point gives that level."""

    label: str
    sense: int
    vil: float
    vih: float
    vol: float
    voh: float

    @property
    def nml(self):
        return self.vil - self.vol

    @property
    def nmh(self):
        return self.voh - self.vih

    @property
    def volts(self):
        return min(self.nml, self.nmh)


def unity_gain(vin, vout, step):
    """(lower, upper) input volts at which |dVout/dVin| passes 1, the gain rising through 1 at the lower and falling
    through it at the upper. The gain of each step is placed at its middle and taken as straight between middles. The
    input must rise in steps of at most step, and the gain must cross unity exactly twice."""
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 4:
        raise BenchError(f"a transfer curve needs at least four points of input and output alike, and has the shapes {vin.shape} and {vout.shape}")
    if not (np.isfinite(vin).all() and np.isfinite(vout).all()):
        raise BenchError("a transfer curve holds a value that is not finite")
    steps = np.diff(vin)
    if (steps <= 0).any():
        raise BenchError("the input of a transfer curve does not rise at every point")
    if steps.max() > step * (1 + SLACK):
        raise BenchError(f"a transfer curve has a gap of {steps.max():.4g} V, wider than its step of {step:.4g} V")
    middles = (vin[1:] + vin[:-1]) / 2
    gain = np.abs(np.diff(vout)) / steps
    steep = gain >= 1
    if not steep.any():
        raise NoGain(f"the gain of a transfer curve peaks at {gain.max():.3g}, below unity")
    changes = np.flatnonzero(steep[1:] != steep[:-1])
    if len(changes) != 2 or steep[0] or steep[-1]:
        raise BenchError(f"the gain of a transfer curve crosses unity {len(changes)} times, and starts {'above' if steep[0] else 'below'} "
                         f"and ends {'above' if steep[-1] else 'below'} it, where a logic gate crosses it once each way inside the sweep")
    points = []
    for k in changes:
        share = (1 - gain[k]) / (gain[k + 1] - gain[k])
        points.append(float(middles[k] + share * (middles[k + 1] - middles[k])))
    return points[0], points[1]


def steep_span(vin, outputs, threshold):
    """(first, last) input volts of the stretch of a coarse sweep over which any output moves by at least threshold
    times the input, widened by one coarse step at each side and kept inside the sweep. A curve that is straight
    between coarse points can hide where its gain passes unity, so the finer sweep must cover this span."""
    vin = np.asarray(vin, float)
    if vin.ndim != 1 or len(vin) < 2 or not np.isfinite(vin).all() or (np.diff(vin) <= 0).any():
        raise BenchError("a coarse sweep needs at least two finite inputs that rise at every point")
    steep = np.zeros(len(vin) - 1, bool)
    for vout in outputs:
        vout = np.asarray(vout, float)
        if vout.shape != vin.shape or not np.isfinite(vout).all():
            raise BenchError("an output of a coarse sweep does not match its input, or holds a value that is not finite")
        steep |= np.abs(np.diff(vout)) >= threshold * np.diff(vin)
    if not steep.any():
        raise NoGain(f"no output of a coarse sweep moves by {threshold:g} times its input over any step")
    where = np.flatnonzero(steep)
    return float(vin[max(where[0] - 1, 0)]), float(vin[min(where[-1] + 2, len(vin) - 1)])


def flat_ends(vin, outputs, threshold):
    """Whether every output moves by less than threshold times the input over the first and the last step."""
    vin = np.asarray(vin, float)
    if vin.ndim != 1 or len(vin) < 2:
        raise BenchError("a sweep needs at least two points to have ends")
    for vout in outputs:
        vout = np.asarray(vout, float)
        if vout.shape != vin.shape:
            raise BenchError("an output of a sweep does not match its input")
        for k in (0, -2):
            if not abs(vout[k + 1] - vout[k]) < threshold * (vin[k + 1] - vin[k]):
                return False
    return True


def read_curve(vin, vout, sense, step, label=""):
    """The Transfer of a curve whose output follows its input (sense 1) or takes its complement (sense 0)."""
    if sense not in (0, 1):
        raise BenchError(f"a curve's sense is 1 or 0, not {sense!r}")
    lower, upper = unity_gain(vin, vout, step)
    at_lower, at_upper = (float(value) for value in np.interp([lower, upper], vin, vout))
    vol, voh = (at_lower, at_upper) if sense else (at_upper, at_lower)
    if voh <= vol:
        raise BenchError(f"{label or 'a curve'} moves against its function: the output is {at_lower:.4g} V at the lower unity-gain point and {at_upper:.4g} V at the upper")
    return Transfer(label, sense, lower, upper, vol, voh)


def worst(curves):
    """The curve with the smallest margin, the first of equals."""
    if not curves:
        raise BenchError("there are no transfer curves to judge")
    return min(curves, key=lambda curve: curve.volts)
