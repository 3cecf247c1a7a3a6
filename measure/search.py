"""Threshold bisection."""

from . import MeasurementError


class BracketError(MeasurementError):
    """The search's bracket does not hold the threshold."""


def bisect(fires, low, high, resolution):
    """The charge at which fires(charge) turns true, to within resolution.

    Both ends are tried first: the low end must not fire and the high end must.
    """
    if not low < high or resolution <= 0:
        raise BracketError(f"the bracket {low:g} to {high:g} with resolution {resolution:g} is not a search")
    if fires(low):
        raise BracketError(f"the channel fired already at the low end, {low:g}")
    if not fires(high):
        raise BracketError(f"the channel did not fire at the high end, {high:g}")
    return halve(fires, low, high, resolution)


def search(fires, guess, width, resolution, lowest, highest):
    """The charge at which fires(charge) turns true, to within resolution, starting from guess +- width.

    Both ends are tried first. Where the bracket does not hold the threshold, it moves end to end towards it, and
    the search fails when it would pass lowest or highest.
    """
    if not (width > 0 and resolution > 0 and lowest < highest):
        raise BracketError(f"a bracket of +-{width:g} from {lowest:g} to {highest:g} with resolution {resolution:g} is not a search")
    low, high = max(lowest, guess - width), min(highest, guess + width)
    if not low < high:
        raise BracketError(f"the guess {guess:g} lies outside {lowest:g} to {highest:g}")

    # Move down while the low end fires, or else up while the high end does not
    moved = False
    while fires(low):
        if low <= lowest:
            raise BracketError(f"the channel fired already at the low end, {low:g}")
        low, high, moved = max(lowest, low - 2 * width), low, True
    while not moved and not fires(high):
        if high >= highest:
            raise BracketError(f"the channel did not fire at the high end, {high:g}")
        low, high = high, min(highest, high + 2 * width)
    return halve(fires, low, high, resolution)


def halve(fires, low, high, resolution):
    """Bisection between a low end that does not fire and a high end that does, both already tried."""
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)
