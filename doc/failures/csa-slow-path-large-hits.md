# CSA slow path following large hits

## What failed

The `recovery` testbench on the first channel, at every corner with the code chosen at 27 C: a 1700 e hit 1 us after the end of a 20000 e hit's ToT gave no pulse (`small_pulses` 0), and `vout` less `vbl` departed 4.9 to 6.9 mV from its rest value, 394 to 418 e. A CSA block transient also showed the return current rising 12.8 % over 400 ns inside the large hit at tt (10.3 % at ss_cold).

## Cause

The slow unit shared the Krummenacher tail with the pair. During a large hit the units on `vout` took the whole tail, so the slow unit's current, mirrored four times into the 1.2 pF slow filter, was missing for the whole ToT. The filter node fell by about 9 mV and the return source then returned too much for several microseconds. Any slow path that shares the tail loses the same charge, whatever filter follows it.

## Fix

The slow path is now a restore loop with its own tail. A sense pair compares `vout` with `vref`, and one unit of eight on each side charges a 1 pF integrator, `restore`. It drives a sink that adds to a fixed rest current in the return source's diode. The integrator's current is at most about 0.75 nA, so a 20000 e hit moves `restore` by a quarter of a millivolt and `vout` by about 0.2 mV. The loop integrates, so 10 nA of leakage at 80 C now moves the baseline by 0.7 mV at most, against 15.3 mV before. The small hit fires once at every corner, and the return current drifts 0.14 % over 400 ns (tt).
