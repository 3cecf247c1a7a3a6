# Extracted comparator slower than its schematic

## What failed

With the comparator's layout in a scratch copy of `signoff/punzel.toml` (its `layout` key set), the timewalk bench gave 37.2 ns at ss_cold (limit 30 ns), against 21.7 ns on the schematic, and the hit bench at tt gave 9 counts (limit 3 to 8, 8 on the schematic). `hit` rose 32.2 ns after the injection at 6000 e, against 20.2 ns. In the merged channel the same layout gave 21.7, 43.6, 32.9 and 16.7 ns at tt, ss_cold, ss_hot and ff_hot (schematic 17.0, 24.8, 23.7 and 12.5 ns).

## Cause

Wire capacitance on the nodes that a few hundred nA drive. Removing the extracted wire capacitors of one net at a time from the netlist showed the cost at ss_cold: `level` (7.9 fF) and `drive` (12.1 fF) together 7.3 ns of walk, `decision` (6.7 fF) 5.6 ns and `vout` (8.1 fF) 6.8 ns. The stage 1 pair stood at the bottom of a 16 um column while its mirror and stage 2 stood above the columns, so `decision`, `load` and `vout` ran 9 to 29 um.

Two device effects added to it. Magic gives a transistor whose source and drain are on one net (XMkick, and every dummy tied to its gate) the whole net's junction area and perimeter on its source, while the other devices keep their own, so that net's junction is counted twice: 3.27 um2 and 27.7 um too much on `decision`. The amplifier's gate (w=2 l=0.5, 4.4 fF) was also most of the decision node's own capacitance.

## Fix

The stage 1 pair is now one diffusion of four w=2 fingers in ABBA order right under its mirror, with `decision` on the shared middle drain and a 1.2 um li1 run up to the copy units. The cascode, the amplifier, the follower, the clamp and XMhysteresis_on stand in a cluster left of the pair on a met1 decision bus, and `vout` comes down the top edge onto the pair's input pad with XMlimit beside it. The circuit changed with the drawing:

| Device | Before | After | Why |
|---|---|---|---|
| XMamplifier | w=2 l=0.5 | w=2 l=0.15 | a quarter of the gate on `decision`, Vgs within 30 mV |
| XMinput, XMbaseline, XMcascode, XMfollower | separate drains | fingers sharing their drain on `decision` | half the junction |
| XMkick | MOS capacitor from `level` to `decision` | removed | its junction was counted twice, and `hysteresis` gives the slow crossing its pulse |
| XCdrive | 4 by 4 um | 2.5 by 2.5 um | the lighter decision node leaves the margin for it |

The extracted comparator now carries 3.1 fF of wire on `decision` (6.3 fF before), 3.2 fF on `load` (6.7), 5.5 fF on `drive` (9.0), 4.5 fF on `vout` (7.7) and 6.6 fF on `level` (4.8), with 2.0 um2 of junction on `decision` (6.9).

Attempts, time-walk at tt / ss_cold / ss_hot / ff_hot in the channel:

| Attempt | Walk (ns) | Stage 2 margin, worst | Hit at tt |
|---|---|---|---|
| Old layout, extracted | 21.7 / 43.6 / 32.9 / 16.7 | not measured | 9 |
| Old circuit, schematic with the old wire loads as capacitors | 20.5 / 35.9 / 33.1 / 15.7 | 49.7 deg | |
| New circuit with XCdrive 3 by 3 um, schematic with estimated loads (2.5, 3, 4, 3 and 4 fF) | 16.0 / 22.7 / 21.2 / 12.6 | 59.3 deg | 8 |
| New drawing, XCdrive 3 by 3 um, extracted | 15.9 / 24.8 / 20.9 / 11.9 | 63.8 deg | 7 |
| New drawing, XCdrive 2.5 by 2.5 um, extracted | 15.3 / 23.2 / 19.8 / 12.4 | 62.1 deg | 7 |

Other levers, tried on the extracted netlist at ss_cold, each moved the walk at 100 e above that corner's own threshold by 1 ns or less: a third drive unit (22.2 ns against 23.0 ns, 250 nA more), a fourth level unit (23.4 ns), XMlevel_n at l=1 (23.0 ns), half the wire on `decision` (22.1 ns) or on `vout` (22.4 ns). The local row at w=1 l=2 cut a third of the long sources' current on the same line (filter reference 7.5 to 4.9 nA, hysteresis 15 to 9.8 nA), so it was not taken. In a schematic variant without XMkick and with other sizes, the operating point at ss, 27 C, 1.8 V and code 15 failed and the transient fallback left `vout` at 0 V; the final circuit converges at every point the benches use.
