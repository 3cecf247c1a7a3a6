# Long single devices are outside the kit's model bins

## What failed

A characterization deck for the `vref` diode used `sky130_fd_pr__nfet_01v8` with w=0.42 l=40 and l=60. ngspice stopped before the operating point with "could not find a valid modelname" on the inner device of the kit's subcircuit.

## Cause

The continuous `nfet_01v8` and `pfet_01v8` models in the combined library are binned only up to L = 20.2 um, and from W = 0.42 um upward. Any longer or narrower device has no model.

## Fix

Every device in the bias block is at most l=20 and at least w=0.42. Where a longer channel is wanted, units are placed in series with their gates tied: the start-up pull-up is two w=0.42 l=20 devices, and each threshold-current string is three w=1 l=4 units. A string of s units copies about 0.93/s of the unit current for s of 3 or more.
