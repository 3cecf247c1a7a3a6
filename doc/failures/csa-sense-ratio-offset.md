# Sense amplifier offset from unlike ratios

## What failed

Dividing each side of the sense pair by a long copy of a short diode (w=0.5 l=16 against w=2 l=2, nominally 1 : 32) put `vout` 26 to 38 mV below `vref` at every corner.

## Cause

In weak inversion the current does not scale with W/L between such different lengths, and the PMOS and NMOS ratios came out about two times apart. The restore loop settles where the two output currents are equal, so the ratio error became an input offset.

## Fix

Each side divides by one unit out of eight identical units (w=0.5 l=4), PMOS on the `vout` side and NMOS on the `vref` side. The rest offset is now -0.3 to -0.8 mV.
