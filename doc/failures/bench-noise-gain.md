# ENC gain taken outside the small-signal range

## What failed

The `noise` testbench took the gain per electron from a 300 e test pulse at `drive`, the comparator's stage-2 output. Stage 2 is not linear over that swing, and the 300 e pulse gave 14 % more gain per electron than a 30 e pulse. The ENC was printed as 142 e at tt and 162 e at ss_hot, where the small-signal gain gives 162 e and 179 e.

## Cause

The Traff stage's gain rises with the current into `sum` as its clamp and follower leave their rest point, so a pulse a fifth of the threshold already sits on the curved part.

## Fix

The testbench injects 30 e and 15 e in two transients, and the ENC is only given when the two gains per electron agree within 5 %. At 300 e and 150 e they differ by 8 %, so the old case now gives no figure. Note that `.csparam` values are evaluated again after `alterparam`, so the testbench prints the test charges before it changes them.
