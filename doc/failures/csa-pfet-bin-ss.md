# CSA return source fails to load at ss

## What failed

Every run at the ss corner stopped before the operating point with "Fatal: Pclm = -0.00102272 is not positive" for the return source devices (`pfet_01v8` w=0.42 l=20).

## Cause

At ss the kit's bin for that width and length (`pshort_model.41`) has a negative channel-length modulation parameter, which BSIM4 refuses. The same bin is accepted at tt and ff, and w=0.42 l=16 fails in the same way.

## Fix

The return source and its diode use w=0.5 l=20, three in series, which loads at every corner. Check a new PMOS size at ss before you use it.
