# Extracted comparator slower than its schematic

## What failed

With the comparator's layout in a scratch copy of `signoff/punzel.toml` (its `layout` key set), the timewalk bench gave 37.2 ns at ss_cold (limit 30 ns), against 21.7 ns on the schematic, and the hit bench at tt gave 9 counts (limit 3 to 8, 8 on the schematic). `hit` rose 32.2 ns after the injection at 6000 e, against 20.2 ns.

## Cause

Wire capacitance on the nodes that a few hundred nA drive. Removing the extracted wire capacitors of one net at a time from the netlist showed the cost at ss_cold: `level` (7.9 fF) and `drive` (12.1 fF) together 7.3 ns of walk, `decision` (6.7 fF) 5.6 ns and `vout` (8.1 fF) 6.8 ns. The level shifter's NMOS, its keeper and inverter 1 sat in the logic band at the far right, so `level` and `drive` each crossed the leaf twice, and XCdrive's top plate was tied to `drive` there too.

Two device effects added to it. The stage 1 mirror's dummies were tied to `load`, which adds their junctions to that node. Magic also gives a transistor whose source and drain are on one net (XMkick, and every dummy tied to its gate) the whole net's junction area and perimeter on its source, while the other devices keep their own, so that net's junction is counted twice: 3.27 um2 and 27.7 um too much on `decision`. A two-transistor test cell shows the same.

## Fix

XMlevel_n stands in the stage 2 row beside XMhysteresis_on, the keeper and inverter 1 stand first in the logic band above the level trunk, and XCdrive lies over the local PMOS row beside the drive trunk. The mirror's dummies have gates of their own on vdda. The five fast nets run on met2 0.14 um wide. `level` fell to 4.8 fF and `drive` to 9.0 fF, and `hit` rose 28.8 ns after the injection at tt.

This is not enough. At a fixed code (10) the extracted comparator fires at 1700, 6000 and 20000 e after 43.1, 28.4 and 25.1 ns at tt (schematic 28.9, 19.9 and 17.6 ns) and after 91.7, 37.8 and 33.7 ns at ss_cold (schematic 43.0, 26.4 and 23.4 ns). With XMkick's double-counted junction removed by hand, ss_cold gives 78.8, 37.0 and 33.0 ns. What remains is `decision` (6.3 fF), `load` (6.7 fF) and `vout` (7.7 fF): the stage 1 pair stands at the bottom of a 16 um column, while its mirror and stage 2 stand above the columns, so those nets run 9 to 29 um.
