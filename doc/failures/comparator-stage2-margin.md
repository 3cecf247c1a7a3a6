# Comparator stage 2 with 25 degrees of phase margin

## What failed

The first `comparator_loop` run at tt gave a stage-2 phase margin of 25 deg at code 16 and 23 deg at code 31, crossing unity at 49 MHz.

## Cause

The stage-2 amplifier drives `drive` (about 13 fF) with 11 uS, so its loop would cross unity near 100 MHz. The follower closes the loop onto the summing node with 4 to 12 uS, and that node carried 64 fF at code 16 and 107 fF at code 31, most of it the trim DAC's switched units. The second pole sat near 20 MHz.

## Fix

An NMOS cascode with its gate on `vref` now connects the sink (`sum`, the DAC and the bias block's `ith`) to the internal decision node, so the DAC's capacitance is off the loop. The sink then rests at 0.15 V to 0.3 V, where the DAC keeps 98 % of its span at ss_cold against tt. With the cascode alone the margin was 48 deg at tt. A 21 fF MIM capacitor on `drive` brings it to 64 deg at ff_hot, the worst corner. The faster decision node took another 2 ns off the time-walk, while the capacitor on `drive` lengthened a 6000 e hit at ss_cold from 7 to 8 counts. At code 0, where the follower carries only the bias block's `ith`, the margin is 55 deg at ff_hot. Code 0 is an operating point that a tuned pixel can have, so the `loop` testbench now judges stage 2 at codes 0, 16 and 31, and the capacitor is 4 um by 4 um (about 35 fF). It gives 64 deg at tt and 62 deg at ff_hot at code 0. It raised the 6000 e count at tt from 7 to 8 and the time-walk at ss_hot from 22 ns to 26 ns.
