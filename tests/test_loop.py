"""Phase margin tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.loop import loop_gain, phase_margin

FREQUENCY = np.logspace(3, 10, 561)
CAPACITANCE = 9e-15
CONDUCTANCE = 2e-7


def expected_margin(unity, pole):
    """Phase margin of T = unity / (s (1 + s / pole)), by its closed form."""
    crossing = np.sqrt((-1 + np.sqrt(1 + 4 * unity ** 2 / pole ** 2)) / 2) * pole
    return 90 - np.degrees(np.arctan(crossing / pole))


def closed_loop(unity, pole, dc_gain=3000.0):
    s = 2j * np.pi * FREQUENCY
    loop = unity / ((s + unity / dc_gain) * (1 + s / pole))
    return loop / ((1 + loop) * (CONDUCTANCE + s * CAPACITANCE)), loop


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_margin_of_a_two_pole_loop(ratio):
    unity, pole = 2 * np.pi * 100e6, 2 * np.pi * 100e6 * ratio
    response, _ = closed_loop(unity, pole)
    gain, capacitance = loop_gain(FREQUENCY, response)
    margin, crossing = phase_margin(FREQUENCY, gain)
    assert capacitance == pytest.approx(CAPACITANCE, rel=0.01)
    assert margin == pytest.approx(expected_margin(unity, pole), abs=0.5)


def test_recovered_loop_gain_matches_the_one_built_in():
    response, loop = closed_loop(2 * np.pi * 100e6, 2 * np.pi * 200e6)
    gain, _ = loop_gain(FREQUENCY, response)
    band = (FREQUENCY > 1e7) & (FREQUENCY < 1e9)
    assert np.allclose(gain[band], loop[band], rtol=0.02)


def test_an_inverted_response_is_refused():
    response, _ = closed_loop(2 * np.pi * 100e6, 2 * np.pi * 200e6)
    with pytest.raises(MeasurementError, match="capacitance"):
        loop_gain(FREQUENCY, -response)


def test_the_last_crossing_counts_in_either_order():
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    first = np.array([2, 0.5, 2, 2, 0.5, 0.5]) * np.exp(-1j * np.radians([90, 100, 110, 120, 130, 140]))
    second = np.array([2, 2, 2, 0.5, 2, 0.5]) * np.exp(-1j * np.radians([90, 100, 110, 120, 130, 140]))
    assert phase_margin(frequency, first)[1] == pytest.approx(np.exp(np.log(4e6) + 0.5 * np.log(5 / 4)), rel=1e-6)
    assert phase_margin(frequency, second)[1] == pytest.approx(np.exp(np.log(5e6) + 0.5 * np.log(6 / 5)), rel=1e-6)


def test_a_loop_that_never_falls_through_one_gives_no_figure():
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 2.0 + 0j))


def test_too_few_points_in_the_fit_band():
    with pytest.raises(MeasurementError, match="fewer than three"):
        loop_gain(np.array([1e3, 1e4, 1e8]), np.ones(3, complex))
