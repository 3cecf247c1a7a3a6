# Threshold at code 16 below its window

## What failed

The first `threshold` run at tt gave 1242 e at code 16 (window 1400 to 1600 e), 378 e at code 0 and 2052 e at code 31, so the trim step was 54 e. The sink was I_th from six DAC units on `iref` plus the code, with I_lsb = iref / 14.

## Cause

The sink currents had been taken from the comparator alone, driven by an ideal pulse that returns at 1 mV/ns. The real CSA returns along the Krummenacher pair's exponential decay, so a near-threshold pulse stays above the static level longer and the transient threshold is lower for the same sink.

## Fix

The sink was rebuilt from the channel's own threshold runs. I_th comes from the bias block's `ith` (see the note on temperature drift), and the DAC is a pure binary DAC on `iref`. When stage 1 later went to 2 uA for time-walk, every sink doubled with it: two `ith` strings (156 nA) and a 7-unit reference diode (I_lsb = 14.3 nA). The threshold at code 16 is now 1528 e with a 53 e step.
