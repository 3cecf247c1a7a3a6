"""Threshold bisection tests"""

import pytest

from measure.search import BracketError, bisect


def counted(threshold):
    calls = []

    def fires(charge):
        calls.append(charge)
        return charge >= threshold
    return fires, calls


@pytest.mark.parametrize("threshold", [612.0, 1234.0, 2901.0])
def test_finds_the_threshold_to_the_resolution(threshold):
    fires, calls = counted(threshold)
    assert bisect(fires, 500.0, 4000.0, 10.0) == pytest.approx(threshold, abs=10.0)
    assert calls[:2] == [500.0, 4000.0]
    assert len(calls) <= 2 + 9


def test_firing_at_the_low_end_gives_no_figure():
    with pytest.raises(BracketError, match="low end"):
        bisect(lambda charge: True, 500.0, 4000.0, 10.0)


def test_never_firing_gives_no_figure():
    with pytest.raises(BracketError, match="high end"):
        bisect(lambda charge: False, 500.0, 4000.0, 10.0)


def test_a_reversed_bracket_is_refused():
    fires, _ = counted(1234.0)
    with pytest.raises(BracketError):
        bisect(fires, 4000.0, 500.0, 10.0)


def test_a_search_that_fires_below_and_not_above_is_refused():
    with pytest.raises(BracketError):
        bisect(lambda charge: charge < 1234.0, 500.0, 4000.0, 10.0)
