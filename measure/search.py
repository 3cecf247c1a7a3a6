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
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if fires(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)
