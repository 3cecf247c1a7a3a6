# CSA fold source short of current

## What failed

The fold source was first drawn as four `pfet_01v8` devices of w=8 l=4 on `pbias`, meant to carry 16 units (4 uA). In the operating point at tt the input device carried 1.8 uA instead of 3.5 uA.

## Cause

The kit's PMOS models are binned by width. At the `pbias` gate voltage a single w=8 l=4 device carries 580 nA, not four times the 246 nA of the w=2 l=4 unit (w=4 gives 359 nA, w=5 gives 413 nA). A wider device is not a scaled copy of the unit.

## Fix

The fold source is eight separate instances of w=2 l=2 (530 nA each, 4.2 uA in all). The short length also keeps the fold node small for the loop's second pole. Copies where the ratio matters are always repeated unit instances.
