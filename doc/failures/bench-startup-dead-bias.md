# Start-up testbench passed a bias that never started

## What failed

`settle_time` accepted any positive final current. A bias whose start-up never fires carries only leakage, and a record of 1 pA settled at once and gave 0 us. The recorded dead state after a 1 us ramp gave 12.8 us. Both are inside the 20 us limit of `bias_startup`.

## Cause

The measurement judged only whether the current had stopped moving, and its test of a dead bias used exactly 0 A, which the old check refused for the wrong reason.

## Fix

The testbench adds a third channel on a steady supply and prints the unit current of its operating point (`unit_current`). The final current of each ramp must lie within 30 % of it, and an operating point below 10 nA is refused as a dead bias too. The test uses a 1 pA record. With the start-up kick's gate tied to `vssa` in a scratch copy, the testbench now ends with "the mirror carries 1.72e-12 A at the end, against 2.54e-07 A at the operating point: the bias did not start" at tt.
