# Power-up flag flipped by the CSA output

## What failed

The power-up scratch deck at ss_cold (1 us ramp) released vbl 1.6 us after the ramp began, long before `vout` came down from the rail. vbl then stayed 16 mV away from `vref`.

## Cause

The switches that take `filter_in` from `vout` were driven straight from the flag latch. When the CSA output jumped from 0 V to the rail in about 30 ns, their overlap capacitance pushed `flag_n` up by 1.5 V and flipped the weak latch.

## Fix

Two inverters buffer the flag (`precharge`, `precharge_n`), and every switch hangs on them. The latch nodes drive nothing else. The flag now holds at every corner until `hit` falls.
