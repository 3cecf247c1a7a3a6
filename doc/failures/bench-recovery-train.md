# Recovery testbench train of hits

## What failed

The first train of 20000 e hits for the pile-up figure used an ngspice pulse source. With a pulse width of 0 the source held its current for the whole run and `vout` stayed at the rail. With 1 fs the hits' charge varied, and their ToT ran from 310 ns to 445 ns. Once the train was a PWL source, the last of its nine hits still raised `vbl` by 0.77 mV against 0.60 mV for the hit before. A pile-up taken from one hit's shift and a time constant from a small leakage step gave 297 us at ss_cold, 36 us at ss_hot and no value at tt and ff_hot.

## Cause

ngspice takes a zero pulse width as its default, the run's length, and the time step did not land on the 1 fs peak of each hit. The PWL times were written with six digits, which at 107 us rounds the 0.5 ns rise of a triangle away. The baseline copy `vbl` is not first order (its mirror nodes go on moving for about 10 us after a step), and the first channel's slow loop removed the leakage step within a few microseconds, so no single time constant described it.

## Fix

The train is a PWL source of nine triangles like the sensor's, its times written with twelve digits, and a test checks the shape of every triangle. The ToT now runs from 358 ns to 371 ns, and the last period's shift is within 0.5 % of the one before. The testbench takes the pile-up directly from the train, as the mean shift of `vbl` over its last period. A 2 ns time step gives the same shift as 1 ns within 1 % and costs about 50 s of one core.
