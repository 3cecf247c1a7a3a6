"""Loop gain and phase margin of the CSA, from its closed-loop transimpedance."""

from pathlib import Path

import numpy as np

from . import MeasurementError
from .records import figure, read_table, run, run_folder

# band in which the loop gain is large, for fitting the feedback admittance
FIT_BAND = (2e5, 2e6)


def loop_gain(frequency, transimpedance, band=FIT_BAND):
    """T(f) of a charge amplifier whose feedback admittance is Yf = gf + j w Cf.

    The closed loop gives 1/Z = Yf (1 + 1/T). Where T is large and falls as an integrator, u/(j w), the real part
    of 1/Z is gf - w^2 Cf/u and its imaginary part is w (Cf + gf/u), which straight-line fits over the band give.
    Then T = G / (1 - G) with G = Z Yf.
    """
    frequency, transimpedance = np.asarray(frequency, float), np.asarray(transimpedance, complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 3:
        raise MeasurementError(f"the sweep has fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    omega = 2 * np.pi * frequency
    admittance = 1 / transimpedance[inside]
    slope, conductance = np.polyfit(omega[inside] ** 2, admittance.real, 1)
    capacitance = float(np.mean(admittance.imag / omega[inside]))
    # The imaginary part also holds gf/u, with u = -Cf/slope from the real part
    if slope < 0 and capacitance > 0:
        capacitance /= 1 - conductance * slope / capacitance ** 2
    if not capacitance > 0:
        raise MeasurementError(f"the fitted feedback capacitance is {capacitance:.3g} F: the response is not a charge amplifier's")
    closed = transimpedance * (conductance + 1j * omega * capacitance)
    return closed / (1 - closed), capacitance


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


def main(folder):
    frequency, columns = read_table(Path(folder) / "response.txt", ("response_real", "response_imag"))
    gain, _ = loop_gain(frequency, columns["response_real"] + 1j * columns["response_imag"])
    margin, _ = phase_margin(frequency, gain)
    print(figure("phase_margin_deg", margin))


if __name__ == "__main__":
    run(lambda: main(run_folder()))
