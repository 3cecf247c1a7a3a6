# CSA rest offset from the Krummenacher network

## What failed

With the return source made from a stack of `pbias` units and the tail from a stack of `nbias` units, the CSA rested with `vout` 11.6 mV below `vref` (operating point, tt, no leakage). Once that was mended, it still rested 3 to 11 mV low, depending on the pair's length.

## Cause

Two effects. First, five w=2 l=4 PMOS units in series gave 50.7 nA, while five w=1 l=4 NMOS units in series gave 45.9 nA, so the source pushed 10 % more than the tail. The rest point of this network needs the source to match the tail exactly, and any difference acts as leakage. Second, the three pair units on `vout` had their drains at `vdda` (1.5 V across them) while the slow unit sat at about 0.75 V. Even at l=4 the pair devices gain about 13 % of current per volt of drain voltage, and the rest point needs the vout units and the slow unit to carry equal currents.

## Fix

The return source is now a PMOS mirror fed by a replica of the tail (same four `nbias` units in series), so only NMOS stacks are compared. The vout units' drains go to `vdda` through a diode-connected NMOS (`XMlevel`), which holds them near the slow unit's drain. The rest offset is now -1.0 mV at tt, -2.4 mV at ss_cold, +0.05 mV at ss_hot and -0.2 mV at ff_hot.
