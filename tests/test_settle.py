"""Start-up settling tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.settle import settle_time

FINAL = 250e-9


def approach(ramp_end, tau, start=0.0, length=60e-6):
    time = np.linspace(0, length, 6001)
    value = np.where(time < ramp_end, start, FINAL + (start - FINAL) * np.exp(-(time - ramp_end) / tau))
    return time, value


def test_exponential_settles_after_tau_ln20():
    time, value = approach(1e-6, 2e-6)
    assert settle_time(time, value, 1e-6, FINAL) == pytest.approx(2e-6 * np.log(20), abs=0.02e-6)


def test_overshoot_from_above():
    time, value = approach(1e-6, 3e-6, start=2 * FINAL)
    assert settle_time(time, value, 1e-6, FINAL) == pytest.approx(3e-6 * np.log(20), abs=0.02e-6)


def test_latest_excursion_counts_in_either_order():
    time, value = approach(1e-6, 0.5e-6)
    early, late = (time > 5e-6) & (time < 6e-6), (time > 20e-6) & (time < 21e-6)
    first, second = value.copy(), value.copy()
    first[early], first[late] = 2 * FINAL, 1.1 * FINAL
    second[early], second[late] = 1.1 * FINAL, 2 * FINAL
    assert settle_time(time, first, 1e-6, FINAL) == pytest.approx(20e-6, abs=0.02e-6)
    assert settle_time(time, second, 1e-6, FINAL) == pytest.approx(20e-6, abs=0.02e-6)


def test_settled_before_the_ramp_ends_gives_zero():
    time = np.linspace(0, 150e-6, 3001)
    value = FINAL * np.clip(time / 60e-6, 0, 1)
    assert settle_time(time, value, 100e-6, FINAL) == 0.0


def test_a_bias_that_never_starts_gives_no_figure():
    # a dead bias carries leakage, here 1 pA, and settles on it at once
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(MeasurementError, match="did not start"):
        settle_time(time, np.full_like(time, 1e-12), 1e-6, FINAL)


def test_a_bias_stuck_at_a_fraction_of_its_current_gives_no_figure():
    for share in (0.6, 1.4):
        time, value = approach(1e-6, 2e-6)
        with pytest.raises(MeasurementError, match="did not start"):
            settle_time(time, share * value, 1e-6, FINAL)


def test_a_bias_within_its_window_starts_in_either_direction():
    for share in (0.8, 1.2):
        time, value = approach(1e-6, 2e-6)
        assert settle_time(time, share * value, 1e-6, FINAL) == pytest.approx(2e-6 * np.log(20), abs=0.02e-6)


def test_a_dead_operating_point_gives_no_figure():
    time, value = approach(1e-6, 2e-6)
    with pytest.raises(MeasurementError, match="dead"):
        settle_time(time, 1e-12 * np.ones_like(value), 1e-6, 1.2e-12)


def test_a_current_still_moving_gives_no_figure():
    time, value = approach(1e-6, 40e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        settle_time(time, value, 1e-6, FINAL)


def test_a_record_ending_inside_the_ramp_fails():
    time = np.linspace(0, 50e-6, 101)
    with pytest.raises(MeasurementError, match="ends before"):
        settle_time(time, np.full_like(time, FINAL), 100e-6, FINAL)
