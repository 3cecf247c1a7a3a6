"""Phase margin of a loop gain."""

import numpy as np

from . import MeasurementError


def phase_margin(frequency, gain):
    """180 degrees plus the phase of the loop gain where its magnitude last falls through one."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.log(np.abs(gain))
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if not len(falls) or np.any(magnitude[falls[-1] + 1:] >= 0):
        raise MeasurementError("the loop gain never falls through one for good")
    index = falls[-1]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    # the loop gain is taken with its inversion removed, so it starts near 0 degrees
    return float(180 + crossing - 360 * np.round(crossing / 360)), float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
