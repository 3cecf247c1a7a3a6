# Slow-crossing testbench ended inside its one pulse

## What failed

In the sign-off run after the CSA's restore integrator and the new comparator were merged, the `crossing` testbench gave no figure at the ss process and 80 C: `hit` was still high when its 150 us record ended.

## Cause

When 10 nA of the uncompensated leakage polarity stops, `vout` jumps about 78 mV above its rest level, and the restore integrator, whose loop crosses unity near 700 Hz, takes hundreds of microseconds to bring it back. The baseline copy `vbl` climbs after it at the slew limiter's 12 mV/us, and `hit` stays high until `vbl` has caught up: 69 us at tt, 39 us at ff_hot and 105 us at ss, where the record ended first.

## Fix

The record is 300 us long. `hit` now rises once about 0.4 us after the edge and falls once, 59 to 126 us later, at every corner. Note that this polarity is not compensated, as the specification leaves both polarities to later work, so the channel is blind for that time.
