# PMOS gate contacts too close to the diffusion

## What failed

A test row of PMOS units drawn with the NMOS spacing of its gate contacts failed Magic's full rules with 63 errors of "poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)". The KLayout deck passed it.

## Cause

A poly licon must keep 0.19 um from any diffusion, and its implant must also keep clear of the p+ implant that surrounds a PMOS diffusion. Together these put a poly licon 0.235 um from p+ diffusion, against 0.19 um from n+ diffusion.

## Fix

`layout/devices.py` keeps the spacing for each kind (`CONTACT_TO_DIFF`). The gaps of a PMOS unit row, which hold the gate contacts, are 0.64 um wide against 0.55 um for NMOS, and the contacts beside a single device or a dummy keep the same spacing.
