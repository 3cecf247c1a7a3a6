"""Trim code choice tests"""

import pytest

from measure import MeasurementError
from measure.search import BracketError
from measure.trim import NEAR, SPREAD, ClippedCode, code_map, tune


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


# Tuning from the nominal channel's code map

NOMINAL = [400.0 + 70.0 * code for code in range(32)]


def sample(offset, gain=1.0, calls=None):
    """A sample whose thresholds lie offset above the nominal map, with its steps scaled by gain."""
    def threshold(code, guess, width):
        if calls is not None:
            calls.append((code, guess, width))
        return 400.0 + offset + 70.0 * gain * code
    return threshold


def firing(offset, gain=1.0, calls=None):
    def fires(code, charge):
        if calls is not None:
            calls.append((code, charge))
        return charge >= 400.0 + offset + 70.0 * gain * code
    return fires


@pytest.mark.parametrize("offset, code, found", [(230.0, 12, 1470.0), (-230.0, 19, 1500.0), (260.0, 12, 1500.0),
                                                 (290.0, 12, 1530.0), (-310.0, 20, 1490.0)])
def test_the_nearest_code_is_chosen_from_the_map(offset, code, found):
    print(f"tuning a sample {offset:+g} e off the nominal map", flush=True)
    assert tune(sample(offset), nominal=NOMINAL) == (code, found)
    assert tune(sample(offset), nominal=NOMINAL, fires=firing(offset)) == (code, found)


def test_the_neighbour_nearer_than_the_prediction_is_chosen():
    # steps twice the nominal: the offset at code 16 predicts code 13, and the measured codes lead to 15
    threshold = sample(-1020.0, gain=2.0)
    assert tune(threshold, nominal=NOMINAL) == (15, 1480.0)
    assert tune(threshold, nominal=NOMINAL, fires=firing(-1020.0, gain=2.0)) == (15, 1480.0)


def test_the_first_search_is_wide_and_the_rest_narrow():
    calls = []
    tune(sample(230.0, calls=calls), nominal=NOMINAL)
    assert calls[0] == (16, NOMINAL[16], SPREAD)
    assert all(width == NEAR for _, _, width in calls[1:])
    assert calls[1][1] == pytest.approx(NOMINAL[calls[1][0]] + 230.0)


def test_one_trial_settles_a_neighbour_that_lies_further_away():
    # code 12 at 1470 e; code 13 at 1540 e lies further from 1500 e, which one trial at 1530 e shows
    searched, tried = [], []
    assert tune(sample(230.0, calls=searched), nominal=NOMINAL, fires=firing(230.0, calls=tried)) == (12, 1470.0)
    assert [code for code, _, _ in searched] == [16, 12]
    assert tried == [(13, 1530.0)]


def test_one_trial_settles_a_neighbour_below_that_lies_further_away():
    # code 12 at 1510 e; code 11 at 1440 e lies further from 1500 e, which one trial at 1490 e shows
    searched, tried = [], []
    assert tune(sample(270.0, calls=searched), nominal=NOMINAL, fires=firing(270.0, calls=tried)) == (12, 1510.0)
    assert [code for code, _, _ in searched] == [16, 12]
    assert tried == [(11, 1490.0)]


def test_a_neighbour_that_lies_nearer_is_searched():
    # half the nominal step: code 16 at 1520 e, and code 15 at 1485 e lies nearer
    searched, tried = [], []
    assert tune(sample(560.0, gain=0.5, calls=searched), nominal=NOMINAL, fires=firing(560.0, gain=0.5, calls=tried)) == (15, 1485.0)
    assert [code for code, _, _ in searched] == [16, 15]
    assert tried == [(15, 1480.0)]
    # and the same above the target: code 16 at 1480 e, and code 17 at 1515 e lies nearer
    searched, tried = [], []
    assert tune(sample(520.0, gain=0.5, calls=searched), nominal=NOMINAL, fires=firing(520.0, gain=0.5, calls=tried)) == (17, 1515.0)
    assert [code for code, _, _ in searched] == [16, 17]
    assert tried == [(17, 1520.0)]


def test_a_sample_too_high_everywhere_clips_at_code_0():
    with pytest.raises(ClippedCode) as clipped:
        tune(sample(1300.0), nominal=NOMINAL, fires=firing(1300.0))
    assert clipped.value.code == 0 and clipped.value.threshold == 1700.0


def test_a_sample_too_low_everywhere_clips_at_code_31():
    with pytest.raises(ClippedCode) as clipped:
        tune(sample(-1200.0), nominal=NOMINAL, fires=firing(-1200.0))
    assert clipped.value.code == 31


def test_a_map_of_the_wrong_length_is_refused():
    with pytest.raises(MeasurementError, match="32"):
        tune(sample(0.0), nominal=NOMINAL[:31])


def test_a_failed_search_gives_no_code_from_the_map():
    def threshold(code, guess, width):
        raise BracketError("the channel did not fire at the high end, 4500")
    with pytest.raises(BracketError):
        tune(threshold, nominal=NOMINAL)


def test_a_code_map_interpolates_between_measured_codes():
    values = code_map({0: 400.0, 16: 1600.0, 31: 2500.0})
    assert len(values) == 32
    assert values[8] == pytest.approx(1000.0)
    assert values[16] == pytest.approx(1600.0)
    assert values[26] == pytest.approx(2200.0)


@pytest.mark.parametrize("points", [{16: 1600.0, 31: 2500.0}, {0: 400.0, 16: 1600.0}, {0: 400.0, 16: 300.0, 31: 2500.0},
                                    {0: 400.0, 16: float("nan"), 31: 2500.0}, {}])
def test_a_code_map_that_misses_an_end_or_falls_is_refused(points):
    with pytest.raises(MeasurementError):
        code_map(points)
