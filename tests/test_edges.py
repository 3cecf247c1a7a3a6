"""Firing time tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.edges import Misfire, firing_time, rising_edges

STEP = 0.1e-9
INJECTION = 300e-9


def pulse(rises, falls, length=800e-9, high=1.8):
    """A hit record, low but for the given spans, with 1 ns edges."""
    time = np.arange(0, length, STEP)
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value = np.maximum(value, high * np.clip(np.minimum((time - rise) / 1e-9, (fall - time) / 1e-9), 0, 1))
    return time, value


def test_edge_time_is_the_mid_level_crossing():
    time, value = pulse([325e-9], [400e-9])
    assert rising_edges(time, value, 0.9) == pytest.approx([325.5e-9], abs=0.02e-9)


def test_falling_edges_are_not_counted():
    time = np.arange(0, 100e-9, STEP)
    value = np.where(time < 50e-9, 1.8, 0.0)
    assert len(rising_edges(time, value, 0.9)) == 0


def test_firing_time_from_the_injection():
    time, value = pulse([325e-9], [400e-9])
    assert firing_time(time, value, INJECTION, 0.9) == pytest.approx(25.5e-9, abs=0.05e-9)


def test_no_edge_gives_none():
    time, value = pulse([], [])
    assert firing_time(time, value, INJECTION, 0.9) is None


def test_always_high_is_a_misfire():
    time = np.arange(0, 800e-9, STEP)
    with pytest.raises(Misfire, match="before the injection"):
        firing_time(time, np.full_like(time, 1.8), INJECTION, 0.9)


def test_high_in_the_quiet_time_is_a_misfire():
    time, value = pulse([150e-9], [160e-9])
    with pytest.raises(Misfire, match="before the injection"):
        firing_time(time, value, INJECTION, 0.9)


def test_firing_twice_is_a_misfire():
    time, value = pulse([320e-9, 420e-9], [360e-9, 450e-9])
    with pytest.raises(Misfire, match="2 times"):
        firing_time(time, value, INJECTION, 0.9)


def test_record_must_cover_the_quiet_time():
    time, value = pulse([325e-9], [400e-9])
    keep = time > 150e-9
    with pytest.raises(MeasurementError, match="does not cover"):
        firing_time(time[keep], value[keep], INJECTION, 0.9)


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        rising_edges([0, 1, 2], [0, 1], 0.5)
