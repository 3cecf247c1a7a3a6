"""Slow crossing tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.crossing import pulses
from measure.edges import Misfire

EDGE = 20e-6
HIGH = 1.8


def record(spans, length=150e-6, step=10e-9):
    """A hit record, low but for the given spans, with 1 ns edges."""
    time = np.arange(0, length, step)
    value = np.zeros_like(time)
    for rise, fall in spans:
        value = np.maximum(value, HIGH * np.clip(np.minimum((time - rise) / 1e-9, (fall - time) / 1e-9), 0, 1))
    return time, value


def test_one_pulse_counts_one():
    assert pulses(*record([(20.4e-6, 26.6e-6)]), EDGE, 0.9) == 1


def test_a_chattering_fall_counts_every_pulse():
    assert pulses(*record([(20.4e-6, 26.47e-6), (26.52e-6, 26.63e-6), (26.7e-6, 26.8e-6)]), EDGE, 0.9) == 3


def test_no_pulse_counts_zero():
    assert pulses(*record([]), EDGE, 0.9) == 0


def test_a_short_glitch_counts():
    assert pulses(*record([(20.4e-6, 26.6e-6), (40e-6, 40.05e-6)]), EDGE, 0.9) == 2


def test_high_before_the_edge_is_a_misfire():
    with pytest.raises(Misfire, match="before the edge"):
        pulses(*record([(15e-6, 26.6e-6)]), EDGE, 0.9)


def test_hit_held_high_gives_no_figure():
    with pytest.raises(MeasurementError, match="still high"):
        pulses(*record([(20.4e-6, 200e-6)]), EDGE, 0.9)


def test_a_pulse_late_in_the_record_gives_no_figure():
    with pytest.raises(MeasurementError, match="still high"):
        pulses(*record([(20.4e-6, 26.6e-6), (120e-6, 121e-6)]), EDGE, 0.9)


def test_a_short_record_fails():
    time, value = record([(20.4e-6, 26.6e-6)], length=60e-6)
    with pytest.raises(MeasurementError, match="does not cover"):
        pulses(time, value, EDGE, 0.9)


def test_unequal_lengths_fail():
    time, value = record([(20.4e-6, 26.6e-6)])
    with pytest.raises(MeasurementError):
        pulses(time, value[:-5], EDGE, 0.9)
