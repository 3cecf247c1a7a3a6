# CSA noise from the slow mirror at the input

## What failed

In the first working circuit, the slow mirror's NMOS output sank 38 nA from `in` and the return source put 46 nA into it. The output noise at tt (1 kHz to 1 GHz) was 3.71 mV, about 195 e with the pulse gain of 19 uV/e then measured, which is near the 200 e limit. The slow mirror output alone gave 2.4 mV.

## Cause

Every DC current that flows at `in` adds its shot or channel noise to the parallel noise, and the parallel noise sees the Krummenacher decay time, not the shaping. At these currents a `nfet_01v8` cannot be driven into strong inversion within the kit's maximum length of 20 um, so making the slow device longer (up to three in series) lowered its noise by less than 15 %.

## Fix

The slow path no longer reaches `in`. Four copies of the slow unit's current are returned to the gate node of the return source, which is a tail replica. The source then carries the tail current less the slow current, about one unit current (11 nA), and its gate node with 1.2 pF is the slow filter. Only the return source and the return unit (about 11 nA each) flow at `in`. The output noise fell to 2.19 mV (127 e) at tt and 2.43 mV (140 e) at ss_hot.
