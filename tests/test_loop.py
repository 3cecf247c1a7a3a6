"""Phase margin tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.loop import phase_margin

FREQUENCY = np.logspace(3, 10, 561)


def expected_margin(unity, pole):
    """Phase margin of T = unity / (s (1 + s / pole)), by its closed form."""
    crossing = np.sqrt((-1 + np.sqrt(1 + 4 * unity ** 2 / pole ** 2)) / 2) * pole
    return 90 - np.degrees(np.arctan(crossing / pole))


def two_pole_loop(unity, pole, dc_gain=3000.0):
    s = 2j * np.pi * FREQUENCY
    return unity / ((s + unity / dc_gain) * (1 + s / pole))


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_margin_of_a_two_pole_loop(ratio):
    unity, pole = 2 * np.pi * 100e6, 2 * np.pi * 100e6 * ratio
    margin, crossing = phase_margin(FREQUENCY, two_pole_loop(unity, pole))
    assert margin == pytest.approx(expected_margin(unity, pole), abs=0.5)


def test_a_margin_half_as_large_is_told_apart():
    wide = phase_margin(FREQUENCY, two_pole_loop(2 * np.pi * 100e6, 2 * np.pi * 400e6))[0]
    narrow = phase_margin(FREQUENCY, two_pole_loop(2 * np.pi * 100e6, 2 * np.pi * 50e6))[0]
    assert wide > 70 and narrow < 45


def test_the_last_crossing_counts_in_either_order():
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    first = np.array([2, 0.5, 2, 2, 0.5, 0.5]) * np.exp(-1j * np.radians([90, 100, 110, 120, 130, 140]))
    second = np.array([2, 2, 2, 0.5, 2, 0.5]) * np.exp(-1j * np.radians([90, 100, 110, 120, 130, 140]))
    assert phase_margin(frequency, first)[1] == pytest.approx(np.exp(np.log(4e6) + 0.5 * np.log(5 / 4)), rel=1e-6)
    assert phase_margin(frequency, second)[1] == pytest.approx(np.exp(np.log(5e6) + 0.5 * np.log(6 / 5)), rel=1e-6)


def test_a_loop_that_never_falls_through_one_gives_no_figure():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 2.0 + 0j))

