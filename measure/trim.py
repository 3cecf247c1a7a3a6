"""Trim code arithmetic."""

from . import MeasurementError

TARGET = 1500.0


def code_for(threshold, middle_threshold, lsb, middle=16):
    """The code whose threshold lies nearest the target, from the threshold at the middle code; clipped to 0..31."""
    if not lsb > 0:
        raise MeasurementError(f"the trim step must be positive, not {lsb}")
    code = middle + round((threshold - middle_threshold) / lsb)
    return min(31, max(0, code))
