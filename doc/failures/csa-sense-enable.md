# Enabling the slow path from the return source's gate

## What failed

Two ways of keeping the slow path idle while `vout` sits at the rail after power-up did not work. Supplying the copy's mirror through a PMOS on `source_gate` gave a DC state at ss_cold with `vout` at the rail and the copy below `vref`. Supplying the sense amplifier's mirrors through a stack of four w=0.5 l=20 PMOS starved them and put `vout` 13 mV (tt) and 24 mV (ff_hot) below `vref`; three devices left the start-up overshoot as it was.

## Cause

A disabled copy cannot follow `vout`, and the slow loop then holds the return source off, which keeps the copy disabled. The weaker enable limits the mirrors' current in normal operation too.

## Fix

There is no enable. The restore integrator's bottom plate sits on its reference diode, so `restore` starts near its working point. After a 1 us ramp `vout` leaves the rail about 20 us after the supply, as before, and then settles from up to 17 mV below `vref` (ff_hot, 4 mV left at 300 us) with the loop's time constant of about 200 us.
