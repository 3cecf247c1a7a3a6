# Threshold drifted with temperature at a flat sink current

## What failed

With the whole threshold current taken from `iref` (a flat current), the transient threshold at code 16 on the typical process was 1232 e at 27 C, 1174 e at 80 C and 1369 e at -40 C (bisection to 20 e on the nominal channel). Trim codes are chosen once at 27 C, so a drift of this size would move a trimmed channel by 11 %.

## Cause

The transient threshold is not the static one. The CSA's Krummenacher return current and the comparator's speed both change with temperature, and a near-threshold pulse stays above the static level longer when cold. At a flat sink the threshold therefore falls with temperature.

## Fix

The threshold current I_th is taken from the bias block's `ith` sink, a copy of the constant-gm unit current, which follows absolute temperature. At code 16 it is about 40 % of the sink, which cancels most of the drift: 1467 e at 27 C, 1447 e at 80 C and 1525 e at -40 C. The trim DAC stays a pure binary DAC on `iref`.
