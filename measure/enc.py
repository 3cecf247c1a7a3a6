"""Equivalent noise charge from a .noise spectrum."""

import numpy as np
from scipy.integrate import trapezoid

from . import ELECTRON, MeasurementError


def rms(frequency, density):
    """Root of the integral of an amplitude density (units per root hertz) over frequency."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasurementError("a spectrum needs two or more points, with a density for each")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the spectrum's frequencies must be positive and rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("a noise density is negative or not finite")
    return float(np.sqrt(trapezoid(density ** 2, frequency)))


def peak_gain(time, signal, charge, injection):
    """Peak of the signal above its baseline before the injection, for each electron of charge."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if charge <= 0:
        raise MeasurementError("the test charge must be positive")
    before, after = time < injection, time >= injection
    if not before.any() or not after.any():
        raise MeasurementError("the record must hold time before and after the injection")
    peak = signal[after].max() - signal[before].mean()
    if peak <= 0:
        raise MeasurementError("the signal did not rise above its baseline")
    return float(peak / charge)


def enc(frequency, density, gain):
    """Noise in electrons rms: output rms noise over the peak output per electron."""
    if not gain > 0:
        raise MeasurementError(f"the gain per electron must be positive, not {gain}")
    return rms(frequency, density) / gain


def electrons(coulombs):
    return coulombs / ELECTRON
