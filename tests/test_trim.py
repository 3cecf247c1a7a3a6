"""Trim code tests"""

import pytest

from measure import MeasurementError
from measure.trim import code_for


def test_code_moves_towards_the_target():
    assert code_for(1500, 1620, 40) == 13
    assert code_for(1500, 1380, 40) == 19
    assert code_for(1500, 1500, 40) == 16


def test_codes_clip_at_the_ends():
    assert code_for(1500, 3000, 40) == 0
    assert code_for(1500, 200, 40) == 31


def test_a_step_of_no_size_is_refused():
    for lsb in (0, -40):
        with pytest.raises(MeasurementError):
            code_for(1500, 1600, lsb)
