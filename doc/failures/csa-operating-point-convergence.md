# CSA operating point with a nanoamp copy in the slow loop

## What failed

With the gm-C copy of `vout` inside the slow loop, `op` at ss_cold fell back to a transient operating point in 3 of 45 points of corner, supply and temperature, and left `vout` at the rail with the copy near `vref`. The leakage testbench would then have read a rest offset of 780 mV.

## Cause

Gmin stepping pulled the copy node, driven by 0.3 nA a device, towards ground. The slow loop then turned the return source off and `vout` went to the rail, and the solver could not follow the jump back once gmin was small.

## Fix

The return source now carries a fixed rest current (eight w=0.42 l=8 units on `nbias`), which no state of the slow loop can remove, so `vout` cannot sit at the rail in a DC solution. The restore integrator is the loop's only high-impedance node. All 45 points converge without the transient fallback.
