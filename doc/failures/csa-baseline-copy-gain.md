# Proportional slow loop on a copy of vout

## What failed

A scratch CSA with the slow path driven from a slew-limited gm-C copy of `vout` (1 pF, 0.6 nA tail, about 144 us) and a proportional slow mirror undershot by 1.6 mV after a 20000 e hit at tt, although the copy itself rose only 0.2 mV.

## Cause

A proportional slow path turns a change of its input into an undershoot of A0 times that change, where A0 is the DC loop gain that the leakage shift needs (about 7 here, 3 at least for 25 mV). The copy's rise per hit falls only as 1/tau (2 n UT x ToT / tau), so the copy would need a time constant of several hundred microseconds.

## Fix

The slow path is an integrator. Its undershoot after a hit is 2 n UT x ToT times its crossover frequency, whatever its DC gain, and its crossover (about 700 Hz) is set low on its own.
