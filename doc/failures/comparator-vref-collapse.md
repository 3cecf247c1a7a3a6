# Operating point with vref collapsed

## What failed

The `comparator_loop` bench at ss_cold gave no follower margin: its operating point had `vref` at 0.18 V, `vout` at 0.03 V and `hit` high.

## Cause

With the power-up flag up, `filter_in` is tied to `vref`. With `vout` low, the input limiter then conducts downward with several hundred millivolts of gate drive and pulls `vref` down, and the CSA output follows `vref`. This is a second solution of the channel at rest, and it can also be met during power-up before `vout` rises.

## Fix

The limiter's gate is pulled to ground while the flag is up (`XMlimit_off`). The operating point now has the channel at rest at every corner and code.
