# Trim range did not cover the process shift

## What failed

The first channel's threshold at code 16 (27 C, 1.8 V) was 1857 e at the ss process and 1248 e at ff, code 0 at ss was 872 e and code 31 at ff 1858 e, against an untuned sigma of 305 e at tt (design review R-3). Lowering `iref` alone cannot move code 0, which carries no DAC current (P-1).

A first range setting that scaled I_th and I_lsb by 5 / (4 + range) (1.25, 1, 0.83 and 0.71) still missed at ss. The `settings` scratch run at ss gave 2412 e at code 16 with setting 0, so the two settings nearest the needed ratio of 0.78 put code 16 about 11 % above or 4 % below 1500 e, and the lower one left under 3 sigma above 1500 e.

## Cause

A flat sink moves the threshold by 3.55 e/nA at tt, 4.56 e/nA at ss and 2.71 e/nA at ff (ideal sinks on the nominal channel, 27 C, 1.8 V), with about 130 e at zero sink. The range must therefore scale by about 0.78 at ss and 1.3 at ff. To leave 3 sigma either side of 1500 e, code 0 must sit near 1500 e less 3 sigma, so I_th can be only about a fifth of the sink at code 16. The first channel had 40 %.

## Fix

Both `range` bits now scale I_th and I_lsb by one ratio, 4 / (3 + range): 1.33, 1, 0.8 and 0.67. In `tdac` they connect one or two more units to the reference diode, and in `bias` they add one or two levels to the threshold ladder, so both currents go as 1 / (3 + range). The ratio of I_th to I_lsb stays within 1.5 % over the four settings at every process and temperature. At the nominal setting I_th is 50 nA and I_lsb 21.5 nA, and the DAC units have 12 um2 of gate, half the first channel's (DNL 0.32 LSB, worst of 30 samples at ss_cold). `make range-table` measures the code-16 threshold of the nominal channel at each setting and process and writes the setting nearest 1500 e (ss 2, tt 1, ff 0) into `benches/range_table.spice`, which every bench reads.

With the range table in place, the nominal channel's code 0 and code 31 lie at 303 e and 2745 e at tt, 285 e and 2726 e at ss, and 346 e and 2893 e at ff. Against the untuned sigma of 30 samples (346 e, 398 e and 307 e) that is 3.46 and 3.60 sigma at tt, 3.05 and 3.08 at ss, and 3.76 and 4.54 at ff, and all 60 samples of the `coverage` bench tune to between 1451 e and 1547 e.
