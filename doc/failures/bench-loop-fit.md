# CSA phase margin read from a fitted feedback admittance

## What failed

The first `loop` testbench recovered the CSA's loop gain from its closed-loop transimpedance, with the feedback admittance fitted from 200 kHz to 2 MHz. Once the comparator's slew limiter hung on `vout`, it printed 66 to 106 deg (106 deg at ff_hot), while a double injection at the input device's gate gave 61.0 to 65.1 deg on the same circuit.

## Cause

The fit takes every admittance between `vout` and `in` in that band as Cf and its leak. The limiter's input adds an admittance on `vout` there, so the fitted Cf and the recovered loop gain were wrong, and the error grew with the limiter's bias at ff_hot.

## Fix

The `loop` testbench breaks each loop at the gate of the device that closes it and takes the loop gain by Middlebrook's double injection, which holds whatever the impedances on either side of the break. It covers the CSA, the comparator's stage 2 (at codes 0, 16 and 31) and the baseline copy's follower in one command bench.
