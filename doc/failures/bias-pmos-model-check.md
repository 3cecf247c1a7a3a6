# Start-up pull-up outside the PMOS model's valid range at ss

## What failed

The `startup` testbench at ss_cold, run by hand in ngspice without the sign-off's start-up file, stopped with "Fatal error: detected during BSIM4v5.5.0 parameter checking" for the start-up pull-up `XMsu2` of the bias (`pshort_model.41`). The sign-off's runs set `ng_nomodcheck`, so they went on with a negative Pclm and no warning.

## Cause

The kit's `pfet_01v8` bin for w=0.42 and l=20 gives a negative Pclm in the ss corner, at -40 C and at 80 C. The same length at w=0.5 and the same width at l=10 pass the check.

## Fix

Both pull-up bars are now w=0.5 l=20. The start-up still trips well below the running `nbias`.
