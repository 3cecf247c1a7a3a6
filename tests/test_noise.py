"""Small-signal gain tests"""

import pytest

from measure import MeasurementError
from measure.noise import small_signal_gain


def test_agreeing_gains_give_the_larger_pulse_gain():
    assert small_signal_gain(35e-6, 34.3e-6) == 35e-6
    assert small_signal_gain(35e-6, 35.7e-6) == 35e-6


@pytest.mark.parametrize("large, small", [(35e-6, 32e-6), (32e-6, 35e-6)])
def test_a_compressed_or_expanded_gain_is_refused_in_either_order(large, small):
    with pytest.raises(MeasurementError, match="not small-signal"):
        small_signal_gain(large, small)


def test_a_charge_read_twice_too_small_is_caught():
    # one pulse read with half its charge doubles its gain
    with pytest.raises(MeasurementError):
        small_signal_gain(70e-6, 35e-6)
