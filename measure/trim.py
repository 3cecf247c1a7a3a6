"""Trim code choice by measurement."""

from . import MeasurementError

TARGET = 1500.0
MIDDLE = 16
LAST = 31
# codes tried after the first estimate, before the search gives up
MOVES = 6


class ClippedCode(MeasurementError):
    """The codes tried reach an end of the range without bracketing the target."""

    def __init__(self, code, threshold):
        super().__init__(f"clipped code {code}: its threshold {threshold:.0f} e does not reach the target")
        self.code, self.threshold = code, threshold


def tune(threshold, target=TARGET, middle=MIDDLE):
    """The code whose measured threshold lies nearest the target, and that threshold.

    threshold(code, guess) measures the threshold at one code, starting near guess where it is not None. The slope
    comes from the middle code and the end of the range towards the target, and codes are then tried until two
    neighbours bracket the target.
    """
    found = {middle: threshold(middle, None)}
    far = 0 if found[middle] > target else LAST
    found[far] = threshold(far, None)
    slope = (found[middle] - found[far]) / (middle - far)
    if not slope > 0:
        raise MeasurementError(f"the threshold falls from code {min(far, middle)} to code {max(far, middle)}")
    code = min(LAST, max(0, round(middle + (target - found[middle]) / slope)))

    for _ in range(MOVES):
        if code not in found:
            found[code] = threshold(code, found[middle] + (code - middle) * slope)
        neighbour = code + 1 if found[code] <= target else code - 1
        if not 0 <= neighbour <= LAST:
            raise ClippedCode(code, found[code])
        if neighbour not in found:
            found[neighbour] = threshold(neighbour, found[code] + (neighbour - code) * slope)
        low, high = sorted((code, neighbour))
        if found[low] <= target < found[high]:
            best = min((low, high), key=lambda each: abs(found[each] - target))
            return best, found[best]
        code = neighbour
    raise MeasurementError(f"no two neighbouring codes bracket {target:g} e after {MOVES} moves")
