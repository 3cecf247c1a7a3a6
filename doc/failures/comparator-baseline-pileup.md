# Baseline copy piled up with its tail cut during a hit

## What failed

The pile-up scratch deck at tt (20000 e hits at 75 kHz, code 16) gave a shift of vbl of 0.61 mV after one hit and 2.5 mV of pile-up, against the plan's 1 mV. With the baseline filter's tail cut tenfold while `hit` was high, as the plan proposed, it got worse: 0.94 mV after one hit and 4.1 mV of pile-up.

## Cause

The filter's PMOS mirror gate holds about 0.5 pF on about 1 nA, so it keeps the copy at its rest current through a hit, while the output half of the pair is off. That alone puts about 0.35 fC on vbl, whatever the tail carries. The cut tail also left the pair's common source high after the hit, which starved the output half for another microsecond. A second attempt steered nine tenths of the copy into `vref` during a hit. It moved the follower's balance point by tens of millivolts while `hit` was high, and the operating point then found the channel resting with `hit` high.

## Fix

The filter no longer sees the hit. Its input `filter_in` is a slew-limited copy of `vout`: one NMOS (`XMlimit`) biased by a replica at about 1 nA passes `vout` down at once but lets `filter_in` rise by only about 12 mV/us, and around the rest point it is a 2 us low-pass with no offset. The tail is whole at all times. One 20000 e hit now moves vbl by -0.06 mV and the pile-up at 75 kHz is -0.4 mV. As a side effect `vout` no longer carries the filter pair's gates, which took 6 ns off the time-walk at ss_cold.
