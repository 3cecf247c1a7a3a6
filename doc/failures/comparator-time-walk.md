# Comparator time-walk over 30 ns

## What failed

The timewalk bench gave 31.0 ns at tt, 40.2 ns at ss_cold and 33.4 ns at ss_hot (limit 30 ns). At tt, the firing delay was 56.6 ns at 1700 e and 25.7 ns at 20000 e.

## Cause

At 1700 e the net current into `sum` is only about 30 nA. Stage 2 discharged `drive` with 250 nA of pull-up, so `sum` had to rise some 35 mV before `drive` fell to the level shifter's trip point, and the level shifter took another 6 ns.

## Fix

Stage 2 runs at 500 nA and the level shifter has three units of pull-up. That gave 27.4 ns at tt, 34.3 ns at ss_cold, 29.2 ns at ss_hot and 20.1 ns at ff_hot, so ss_cold still failed. At ss_cold the delay at 1700 e was 62 ns, and 51 ns even at 27 C with 280 e of overdrive, so the comparator was short of current rather than of overdrive.

Stage 1 therefore runs at 2.0 uA (eight tail units), and every sink on `sum` doubles with it, so the threshold stays where it was: the bias block's `ith` has two strings and the DAC's reference diode seven units (I_lsb = 14.3 nA). The walk is now 23.3 ns at tt, 27.9 ns at ss_cold, 25.0 ns at ss_hot and 18.9 ns at ff_hot, the threshold at code 16 is 1534 e, and the idle current at tt rose to 9.05 uA. The ENC estimated at `drive` rose from 117 e to 132 e at tt, because the faster stage 2 passes more noise. Note that extra load on `vout` costs walk directly, and that a built-in offset current at `sum` that does not track the sink moves the threshold at the slow corners and raised the walk at ss_hot to 53 ns.
