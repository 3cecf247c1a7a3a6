# Start-up testbench rang from step to step

## What failed

The `startup` testbench at ss_cold gave `settle_us` of 17 and 39 us. The unit copy of `nbias` alternated between 197 nA and 183 nA on every 10 ns time step.

## Cause

The trapezoidal rule rings on the bias lines' capacitive loop over the long, coarse-stepped run, and the ringing never decayed.

## Fix

The testbench uses Gear integration (`.option method=gear`). The ringing is gone, and what remained was a real kick on `nbias` (see the note on the start-up kick).
