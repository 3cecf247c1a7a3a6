"""Trim code choice tests"""

import pytest

from measure import MeasurementError
from measure.search import BracketError
from measure.trim import ClippedCode, tune


def linear(offset, step, calls=None):
    def threshold(code, guess):
        if calls is not None:
            calls.append(code)
        return offset + step * code
    return threshold


def test_nearest_code_is_chosen_below_the_target():
    # 600 + 55 c: code 16 at 1480 e, code 17 at 1535 e
    assert tune(linear(600, 55)) == (16, 1480)


def test_nearest_code_is_chosen_above_the_target():
    # 620 + 55 c: code 15 at 1445 e, code 16 at 1500 e, code 17 at 1555 e
    assert tune(linear(630, 55)) == (16, 1510)
    assert tune(linear(660, 55)) == (15, 1485)


def test_a_step_twice_the_size_moves_the_code():
    print("choosing codes at a 55 e and a 110 e step", flush=True)
    assert tune(linear(400, 55))[0] == 20
    assert tune(linear(400, 110))[0] == 10


def test_the_slope_is_measured_from_the_far_end():
    calls = []
    tune(linear(1000, 40, calls))
    assert calls[:2] == [16, 0]
    calls.clear()
    tune(linear(300, 40, calls))
    assert calls[:2] == [16, 31]


def test_uneven_steps_still_bracket_the_target():
    steps = [30] * 12 + [90] * 8 + [30] * 12

    def threshold(code, guess):
        return 800 + sum(steps[:code])
    code, found = tune(threshold)
    assert found == threshold(code, None)
    assert abs(found - 1500) <= min(abs(threshold(code - 1, None) - 1500), abs(threshold(code + 1, None) - 1500))


def test_a_threshold_too_high_everywhere_clips_at_code_0():
    with pytest.raises(ClippedCode) as clipped:
        tune(linear(1700, 50))
    assert clipped.value.code == 0 and clipped.value.threshold == 1700


def test_a_threshold_too_low_everywhere_clips_at_code_31():
    with pytest.raises(ClippedCode) as clipped:
        tune(linear(200, 30))
    assert clipped.value.code == 31


def test_a_threshold_that_falls_with_code_is_refused():
    with pytest.raises(MeasurementError, match="falls"):
        tune(linear(3000, -50))


def test_a_failed_search_gives_no_code():
    def threshold(code, guess):
        raise BracketError("the channel did not fire at the high end, 3500")
    with pytest.raises(BracketError):
        tune(threshold)
