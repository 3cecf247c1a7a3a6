# CSA rise time

## What failed

The first circuit rose in 21.7 ns (10 to 90 %) at 6000 e, tt, against a target of about 5 ns. The loop gain crossed unity at 9.7 MHz.

## Cause

The Krummenacher pair units (w=1 l=4) put about 13 fF of gate capacitance each on `vout`, and 16 fold source units with their overlap capacitance loaded the fold node. A single-stage loop crosses unity near gm1 Cf / (2 pi Ctot Cout), and with 50 fF at the input and 3.7 uA in the input device gm1 is only 79 uS.

## Fix

The pair units are now w=0.42 l=1, the fold source is eight w=2 l=2 units, and the input device is w=4 l=0.25 (lower input capacitance, with the noise still falling). The loop crosses unity at 28 MHz with 65.7 degrees of phase margin, and the rise is 7.6 ns at 6000 e and 9.4 ns at 20000 e (tt). The 5 ns target is still missed. Reaching it needs about twice the input current, or a lighter load on `vout` than the 20 fF assumed for the comparator.
