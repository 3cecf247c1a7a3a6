# Power-up flag held a pixel with hit high

## What failed

Trim sample 11 at tt gave no figure: at -40 C and code 18 `hit` was already high before the injection. Its operating point had the power-up flag set, `vbl` held at `vref`, and `vout` resting 22 mV above `vref`.

## Cause

The flag held `vbl` at `vref` until the first fall of `hit` after the arming timer. `vout` rests where the Krummenacher network's mismatch puts it, and in this sample that was more than the comparator's threshold above `vref`, so `hit` stayed high and the flag never cleared. A real pixel with that mismatch would lock up the same way after power-up, and the operating point had two solutions.

## Fix

`XMflag_clear` now takes its gate from `armed` as `XMflag_armed` does, so the flag clears when the arming timer runs out, about 20 us after the bias starts, whatever `hit` does. `vbl` then follows `vout` down at once through the slew limiter. The sample's operating point has `hit` low, and `ready` gives 12 to 21 us and equal counts at every corner.
