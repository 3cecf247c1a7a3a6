"""DAC linearity tests"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.dac import linearity

LSB = 6.25e-9


def test_ideal_dac():
    span, dnl, inl = linearity(np.arange(32) * LSB + 2e-12)
    assert span == pytest.approx(31 * LSB)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("step", [15, 3])
@pytest.mark.parametrize("error", [0.4, -0.4])
def test_worst_step_is_found_in_either_direction(step, error):
    currents = np.arange(32) * LSB
    currents[step + 1:] += error * LSB
    span, dnl, inl = linearity(currents)
    lsb = span / 31
    assert dnl == pytest.approx(abs(LSB * (1 + error) / lsb - 1), rel=1e-6)


def test_two_unequal_errors_in_both_orders():
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        currents = np.arange(32) * LSB
        currents[8:] += first * LSB
        currents[24:] += second * LSB
        _, dnl, _ = linearity(currents)
        lsb = (31 + first + second) * LSB / 31
        assert dnl == pytest.approx(max(first, second) * LSB / lsb + (LSB / lsb - 1), rel=1e-6)


def test_a_dac_sinking_less_at_full_code_is_refused():
    with pytest.raises(MeasurementError, match="span"):
        linearity(np.arange(32)[::-1] * LSB)


def test_a_short_table_is_refused():
    with pytest.raises(MeasurementError, match="32 codes"):
        linearity(np.arange(31) * LSB)
