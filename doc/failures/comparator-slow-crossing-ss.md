# Slow crossing still high at the end of the record at ss

## What failed

The crossing bench at ss_cold and ss_hot (both run at 80 C) stopped with "hit is still high at the end of the record", on the schematic and on the extracted comparator alike. `hit` rose 0.4 us after the leakage stopped and fell 104 us (schematic) or 110 us (extracted) after it, while the bench wants `hit` low over the last 50 us of its 150 us record. At tt and ff_hot it gives one pulse.

## Cause

When the 10 nA of the uncompensated polarity stops, `vout` does not come back: it settles about 78 mV higher at ss_hot, and `hit` stays high until the baseline copy `vbl` has followed it to within the threshold less the hysteresis. At tt and 80 C the same crossing ends 68 us (schematic) and 74 us (extracted) after the leakage stops.

## Fix

None in this change. Either the bench's record must cover the copy's settling at ss, or the copy must be faster there, which the pile-up row (at most 1 mV after nine 20000 e hits at 75 kHz) limits.
