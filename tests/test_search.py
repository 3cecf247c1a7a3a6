"""Threshold bisection tests"""

import pytest

from measure.search import BracketError, bisect, search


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


@pytest.mark.parametrize("threshold", [1234.0, 655.0, 2901.0])
def test_a_search_finds_the_threshold_from_a_guess_on_either_side(threshold):
    fires, calls = counted(threshold)
    assert search(fires, 1500.0, 150.0, 10.0, 50.0, 4500.0) == pytest.approx(threshold, abs=10.0)
    # both ends of the first bracket are tried before any bisection
    assert calls[0] == 1350.0
    assert calls[1] == (1650.0 if threshold > 1350.0 else 1050.0)


def test_a_good_guess_takes_two_ends_and_five_halvings():
    fires, calls = counted(1512.0)
    assert search(fires, 1500.0, 150.0, 10.0, 50.0, 4500.0) == pytest.approx(1512.0, abs=10.0)
    assert len(calls) == 7


def test_a_moved_bracket_reuses_its_tried_end():
    fires, calls = counted(1100.0)
    search(fires, 1500.0, 150.0, 10.0, 50.0, 4500.0)
    assert calls[:3] == [1350.0, 1050.0, 1200.0]
    assert len(calls) == len(set(calls))


def test_a_search_that_never_fires_stops_at_the_highest_charge():
    with pytest.raises(BracketError, match="high end, 4500"):
        search(lambda charge: False, 1500.0, 150.0, 10.0, 50.0, 4500.0)


def test_a_search_that_always_fires_stops_at_the_lowest_charge():
    with pytest.raises(BracketError, match="low end, 50"):
        search(lambda charge: True, 1500.0, 150.0, 10.0, 50.0, 4500.0)


def test_a_search_that_fires_below_and_not_above_is_refused():
    with pytest.raises(BracketError):
        search(lambda charge: charge < 1234.0, 1500.0, 150.0, 10.0, 50.0, 4500.0)


@pytest.mark.parametrize("arguments", [(1500.0, 0.0, 10.0, 50.0, 4500.0), (1500.0, 150.0, 0.0, 50.0, 4500.0),
                                       (1500.0, 150.0, 10.0, 4500.0, 50.0), (9000.0, 150.0, 10.0, 50.0, 4500.0)])
def test_a_search_without_a_bracket_is_refused(arguments):
    fires, _ = counted(1234.0)
    with pytest.raises(BracketError):
        search(fires, *arguments)
