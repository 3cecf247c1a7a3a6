# Comparator time-walk over 30 ns

## What failed

The timewalk bench gave 31.0 ns at tt, 40.2 ns at ss_cold and 33.4 ns at ss_hot (limit 30 ns). At tt, the firing delay was 56.6 ns at 1700 e and 25.7 ns at 20000 e.

## Cause

At 1700 e the net current into `sum` is only about 30 nA. Stage 2 discharged `drive` with 250 nA of pull-up, so `sum` had to rise some 35 mV before `drive` fell to the level shifter's trip point, and the level shifter took another 6 ns.

## Fix

Stage 2 runs at 500 nA and the level shifter has three units of pull-up. The walk is now 27.4 ns at tt, 34.3 ns at ss_cold, 29.2 ns at ss_hot and 20.1 ns at ff_hot, so ss_cold still fails. The ENC estimated at `drive` rose from 117 e to 132 e at tt, because the faster stage 2 passes more noise. Note that extra load on `vout` costs walk directly, and that a built-in offset current at `sum` that does not track the sink moves the threshold at the slow corners and raised the walk at ss_hot to 53 ns.
