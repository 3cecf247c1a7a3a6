# Comparator output stage draws current at rest

## What failed

The rest supply current of the comparator at tt was 2.28 uA, of which 0.56 uA flowed through the output inverter's PMOS (rest-point scratch deck at tt). A later version with a CMOS inverter after the level shifter drew 47 nA through a `l=0.15` PMOS whose gate was at `vdda` at ff_hot.

## Cause

The output inverter was driven from `drive`, which rests one follower Vgs above `sum`, only 0.5 V below `vdda` at tt and about 0.85 V below it at ff_hot. A short PMOS turns on there. The minimum-length PMOS of the second version leaks at 1.98 V and 80 C even with zero gate drive.

## Fix

An NMOS level shifter with a two-unit PMOS pull-up from `pbias` now turns `drive` into the full-swing `level`, and two CMOS inverters follow it. Every inverter device is at least 0.25 um long. The inverters draw no measurable current at rest at any corner.
