# Channel fired again after each hit

## What failed

The first run of the `hit` testbench at tt (6000 e, code 16) gave no count: `hit` rose six times after the injection, about every 92 ns.

## Cause

The comparator's level shifter and stage 2 took their PMOS pull-ups from the shared `pbias` line. Their drains swing rail to rail, and as each pull-up left saturation its gate capacitance moved `pbias` by about 10 mV. `vref` is made from a PMOS copy on `pbias`, so it moved by 20 mV, and the CSA output, which follows `vref`, moved with it. When `hit` fell, the CSA output jumped by 50 mV and fired the comparator again.

## Fix

The comparator makes its own PMOS bias line (`local_pbias`) from one `nbias` unit and a PMOS diode, and its stage-2 and level-shifter pull-ups mirror that line. `pbias` now stays within 1 mV through a hit, and `hit` rises once.
