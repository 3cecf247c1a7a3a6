# Comparator latches after a hit

## What failed

A 1700 e pulse with a 143 nA sink fired the comparator at tt, and then `hit` never fell again. `sum` stayed at 0.63 V and `drive` at 0.13 V for as long as the run lasted (the time-walk scratch deck at tt).

## Cause

A hysteresis source (one PMOS `w=0.42 l=4` on `pbias`, switched into `sum` while `hit` was high) was meant to give about 50 nA. Narrow PMOS carry far more than their W/L predicts, so it gave 156 nA. That is more than the sink, so after the pulse the net current into `sum` stayed positive and the comparator held itself on. A stacked version of about 10 nA did not latch, but its channel charge made the current build up over microseconds. The current would also have to stay below the smallest sink (the threshold current at code 0, a few tens of nA) at every corner.

## Fix

The DC hysteresis current was removed. A small gate capacitor (`XMkick`, `w=0.42 l=0.15`) from `level` back to `sum` gives a short push in the direction of each transition instead. Slow pulses that cross the static threshold over 2 us now give exactly one rising and one falling edge at tt, ss_cold and ff_hot.
