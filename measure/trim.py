"""Trim code choice by measurement."""

import numpy as np

from . import MeasurementError

TARGET = 1500.0
MIDDLE = 16
LAST = 31
# codes tried after the first estimate, before the search gives up
MOVES = 6
# half-widths of the first brackets: a sample about the nominal map, and a code about its prediction
SPREAD = 150.0
NEAR = 40.0


class ClippedCode(MeasurementError):
    """The codes tried reach an end of the range without bracketing the target."""

    def __init__(self, code, threshold):
        super().__init__(f"clipped code {code}: its threshold {threshold:.0f} e does not reach the target")
        self.code, self.threshold = code, threshold


def code_map(points):
    """Thresholds at all 32 codes, interpolated from a few measured codes that include 0 and 31."""
    codes = sorted(points)
    if not codes or codes[0] != 0 or codes[-1] != LAST:
        raise MeasurementError(f"a code map needs codes 0 and {LAST}, not {codes}")
    values = [points[code] for code in codes]
    if not all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"the code map {dict(zip(codes, values))} does not rise with the code")
    return list(np.interp(np.arange(LAST + 1), codes, values))


def tune(threshold, target=TARGET, middle=MIDDLE, nominal=None, fires=None):
    """The code whose measured threshold lies nearest the target, and that threshold.

    Without nominal, threshold(code, guess) measures the threshold at one code, starting near guess where it is not
    None. The slope comes from the middle code and the end of the range towards the target, and codes are then tried
    until two neighbours bracket the target.

    With nominal, the nominal channel's thresholds at all 32 codes, threshold(code, guess, width) starts from
    guess +- width. The sample's offset from the nominal channel at the middle code predicts the code, and each
    code measured corrects the offset. Where fires(code, charge) is given, a neighbour is first tried once at the
    charge that lies as far beyond the target as the code's threshold lies short of it, which settles most choices
    without a search.
    """
    if nominal is None:
        return tune_by_slope(threshold, target, middle)
    if len(nominal) != LAST + 1:
        raise MeasurementError(f"the nominal map has {len(nominal)} codes, not {LAST + 1}")

    # Predict the code from the sample's offset at the middle code
    found = {middle: threshold(middle, nominal[middle], SPREAD)}
    offset = found[middle] - nominal[middle]
    code = min(range(LAST + 1), key=lambda each: abs(nominal[each] + offset - target))

    for _ in range(MOVES):
        if code not in found:
            found[code] = threshold(code, nominal[code] + offset, NEAR)
        offset = found[code] - nominal[code]
        neighbour = code + 1 if found[code] <= target else code - 1
        if not 0 <= neighbour <= LAST:
            raise ClippedCode(code, found[code])

        # Try the neighbour once at the charge as far on the other side of the target
        if neighbour not in found and fires is not None:
            if fires(neighbour, 2 * target - found[code]) == (neighbour < code):
                return code, found[code]
        if neighbour not in found:
            found[neighbour] = threshold(neighbour, nominal[neighbour] + offset, NEAR)
        low, high = sorted((code, neighbour))
        if found[low] <= target < found[high]:
            best = min((low, high), key=lambda each: abs(found[each] - target))
            return best, found[best]
        code = neighbour
    raise MeasurementError(f"no two neighbouring codes bracket {target:g} e after {MOVES} moves")


def tune_by_slope(threshold, target, middle):
    """tune without a nominal map: the slope from the middle code and the far end."""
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
