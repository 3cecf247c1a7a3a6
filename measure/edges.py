"""Comparator edges and firing times."""

import numpy as np

from . import MeasurementError


class Misfire(MeasurementError):
    """hit was high before the injection, or rose more than once after it."""


def rising_edges(time, value, level):
    """Times at which value crosses level upwards, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) != len(value) or len(time) < 2:
        raise MeasurementError("a waveform needs two or more points, with a time for each")
    above = value >= level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    share = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + share * (time[starts + 1] - time[starts])


def firing_time(time, hit, injection, level, quiet=200e-9):
    """Delay from the injection to the one rising edge of hit, or None where hit never rose.

    hit must be low over the quiet time before the injection, and rise at most once after it.
    """
    time, hit = np.asarray(time, float), np.asarray(hit, float)
    if time[0] > injection - quiet or time[-1] <= injection:
        raise MeasurementError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover the quiet time and the injection")
    before = (time >= injection - quiet) & (time <= injection)
    if np.any(hit[before] >= level):
        raise Misfire("hit was high before the injection")
    edges = rising_edges(time, hit, level)
    edges = edges[edges > injection]
    if len(edges) > 1:
        raise Misfire(f"hit rose {len(edges)} times after the injection")
    return float(edges[0] - injection) if len(edges) else None
