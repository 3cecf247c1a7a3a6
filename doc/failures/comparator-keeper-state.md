# Comparator rests with hit high at ff_hot

## What failed

The operating point at ff_hot had `hit` high with no input and 28 uA drawn from `vdda` (rest-point scratch deck at ff_hot).

## Cause

The keeper PMOS on `level` (`w=0.42 l=0.35`, gate on `level_n`) was stronger than the level-shifter NMOS, whose gate rests at only 1.13 V at ff_hot. That made a second stable state, in which the keeper holds `level` high against the NMOS. The operating point solver landed in it.

## Fix

The keeper is now `l=4`, weak enough that the level-shifter NMOS always wins when `drive` is high. The rest point has `hit` low at every corner.
