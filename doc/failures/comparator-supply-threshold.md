# Comparator threshold rises at low supply

## What failed

The time-walk at ss_cold swung by several nanoseconds between netlists that differed by a few femtofarads. With half the wire of the decision node removed from the extracted comparator, the tuning chose the next code up (1531 e at 27 C and 1.8 V instead of 1473 e) and the walk at ss_cold went from 24.8 ns to 30.4 ns. The old layout's 43.6 ns at ss_cold also came with a code tuned to 1505 e.

## Cause

The 1700 e hit has little overdrive at ss_cold. At ss and code 15 the threshold of the extracted channel is 1477 e at 27 C and 1.8 V, 1576 e at 1.62 V and 1627 e at -40 C and 1.62 V. With the comparator alone held at 1.8 V and the rest of the channel at 1.62 V it is 1500 e, so about 80 e of the supply shift is the comparator's. The stage 1 mirror's copy sees vdda less the decision node across it, while its diode sees its own Vsg, and the pair's two drains differ the same way. The decision node rests one amplifier Vgs above ground whatever the supply, so at 1.62 V the copy and the input device deliver less current than at 1.8 V and stage 1 needs more input to reach the sink. The trim step at ss is about 76 e, so the tuned threshold at 27 C can land up to 38 e above 1500 e.

## Fix

None in this revision. A cascode on the mirror has no headroom at 1.62 V: its diode already takes 1.2 V of the supply at ss_cold. A PMOS amplifier, which would hold the decision node one Vsg below vdda and so track the mirror, fired large hits only after they ended, because the clamp returns stage 1's excess into drive faster than a 500 nA sink can pull drive down.

With the extracted comparator, codes 15 and 16 sit at 1468 e and 1543 e at ss, 27 C and 1.8 V, so the tuning chooses code 15 and the walk at ss_cold is 23.2 ns. Code 16 reaches 1694 e at ss_cold (threshold bench), within 10 e of the 1700 e hit. If the channel's thresholds at 27 C fall by 6 e or more, for example with a faster CSA, the tuning chooses code 16 and the walk at ss_cold goes far over its 30 ns limit. If they rise, code 15 stays and each electron comes off the 1700 e hit's overdrive at ss_cold, which is 70 to 80 e now.
