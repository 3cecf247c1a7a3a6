# Bias line kicked when the CSA leaves the rail after power-up

## What failed

The `startup` testbench at ss_cold gave `settle_us` = 38.6 us against the 20 us limit. The bias mirror had settled within 2 us, and then a copy of `nbias` moved by 5 % for about 1 us, 39 us after a 1 us supply ramp.

## Cause

After power-up the CSA output sits at the rail until its slow Krummenacher filter has charged. When it leaves the rail, its output branch and Krummenacher devices, whose gates hang on `nbias`, push charge into the line and move it by 2.4 mV.

## Fix

`nbias` carries MIM decoupling in the bias block. With 0.5 pF the slow ramp at ss_cold still settled only after 18.9 us, so the capacitor is 1 pF (22 um by 23 um, over the bias devices). Every ramp now settles within 2.5 us at all four corners. The CSA's long stay at the rail after power-up remains, and the comparator's baseline copy takes over 100 us to catch up from 0 V, so the channel needs some 200 us after power-up before its first hit.
