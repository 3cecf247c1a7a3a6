"""Recovery of the channel after a large hit."""

import numpy as np
from scipy.integrate import trapezoid

from . import MeasurementError
from .edges import Misfire, rising_edges

def falling_edges(time, value, level):
    """Times at which value crosses level downwards, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    return rising_edges(time, -value, -level)


def large_hit(time, hit, injection, level, quiet=200e-9):
    """Rise and fall of the one pulse of hit after the injection.

    hit must be low over the quiet time before the injection and rise exactly once after it, over the whole record,
    so that a second edge anywhere later counts as a misfire of the large hit.
    """
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    if time[0] > injection - quiet or time[-1] <= injection:
        raise MeasurementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover the quiet time and the injection")
    before = (time >= injection - quiet) & (time <= injection)
    if np.any(hit[before] >= level):
        raise Misfire("hit was high before the large injection")
    rises = rising_edges(time, hit, level)
    rises = rises[rises > injection]
    if not len(rises):
        raise MeasurementError("the large hit did not fire")
    if len(rises) > 1:
        raise Misfire(f"hit rose {len(rises)} times after the large injection")
    falls = falling_edges(time, hit, level)
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise MeasurementError("hit never fell after the large hit")
    return float(rises[0]), float(falls[0])


def pulses(time, hit, start, stop, level):
    """Number of rising edges of hit from start to stop; hit must be low at start."""
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} s to {stop:.4g} s")
    if np.interp(start, time, hit) >= level:
        raise Misfire(f"hit was high at {start:.4g} s, where the window starts")
    edges = rising_edges(time, hit, level)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def rest_value(time, value, injection, quiet=200e-9):
    """Mean of value over the quiet time before the injection."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    before = (time >= injection - quiet) & (time <= injection)
    if np.count_nonzero(before) < 2:
        raise MeasurementError("the record holds too few points before the injection for a rest value")
    return float(value[before].mean())


def departure(time, value, rest, start, stop):
    """Largest departure of value from its rest value from start to stop, as a magnitude.

    An undershoot and an overshoot both move the channel's threshold, so the larger of the two counts.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds too few points")
    return float(np.max(np.abs(value[inside] - rest)))


def mean_shift(time, value, rest, start, stop):
    """Mean of value from start to stop, less its rest value."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds too few points")
    return float(trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]) - rest)

