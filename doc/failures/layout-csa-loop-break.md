# Loop bench on the extracted CSA with a shared drain

## What failed

With the CSA's layout in a scratch copy of `signoff/punzel.toml`, the loop bench stopped at tt and ss_cold with "amplifier_code16: the loop gain at 1 Hz is 1-2.26e-08j, not a negative feedback loop with gain". Its log said "amplifier: 1 gate(s) moved onto input_gate". XMin was drawn as two fingers of w = 2 on a shared fold drain.

## Cause

The bench breaks the amplifier loop at every CSA device whose gate is `in` and whose drain is `fold`. Magic names a transistor's right-hand region its drain at R0 (the upper one at R90), so the finger with fold on its left came out as `vssa in fold` and kept its gate on `in`. Half of the input device still closed the loop, and the probe saw a gain of one.

## Fix

XMin is drawn as two separate fingers, each with its source on the left and fold on the right, under one gate bar. Both gates move, and the bench gives 67.3 deg at tt and 66.2 deg at ss_cold. The fold junction is now that of the schematic (1.16 um2) and no longer half of it.
