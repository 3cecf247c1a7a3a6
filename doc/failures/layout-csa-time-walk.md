# Time-walk at ss_cold with the extracted CSA

## What failed

With the CSA's layout in a scratch copy of `signoff/punzel.toml` and the other leaves as schematics, the timewalk bench gave 35.5 ns at ss_cold (limit 30 ns), against 24.8 ns on the schematic. The trim chose code 16 at 1531 e, where the schematic has code 16 at 1475 e.

## Cause

Two effects, measured with a scratch bench that fires the channel at fixed codes, each code's threshold taken at 27 C and 1.8 V:

| ss_cold | Code 15 | Code 16 |
|---|---|---|
| Schematic | 1410 e, 21.3 ns | 1480 e, 24.8 ns |
| Extracted CSA | 1465 e, 27.7 ns | 1535 e, 35.5 ns |

First, the extracted gain is 4.8 % lower at ss_cold (25.7 against 27.0 uV/e at the decision node), so every code's threshold rises by about 55 e. Most of it is 0.49 fF between `in` and `vout`, and 0.39 fF of that is what Magic puts between the plates of a lone 2 by 2 um MIM. The kit's model already holds a perimeter term for the plates (cpmimc, 0.19 fF/um, about 1.5 fF on XCf), so this fringe is probably counted twice. The schematic with 0.49 fF added across XCf alone chose code 16 at 1531 e and gave 30.4 ns. The trim step at ss is about 70 e, and code 15 and code 16 now lie 35 e either side of 1500 e, so which one the trim picks decides the row.

Second, the wire load slows the loop. The extracted CSA has 6.4 fF of wire on `vout` (a 23.6 um met4 line from XCf to the port costs 1.8 fF alone), 3.0 fF on `in` and 6.0 fF on `fold`, and the amplifier crosses unity at 25.5 MHz instead of 30.8 MHz (tt). In the schematic at code 16, 6 fF added on `vout` cost 2.7 ns and 3 fF on `in` 0.6 ns.

## Attempts

1. First drawing, with the output loads' drains at the top of the nbias row and a 0.4 um met4 line at y = 5.0 um: `vout` 7.2 fF. The trim chose code 15 at 1464 e, and the walk was 28.0 ns.
2. The loads' drains dropped straight onto a 0.3 um line, and XMin's fingers drawn apart for the loop bench: `vout` 6.4 fF. Code 16 at 1531 e, 35.5 ns.
3. The met4 line moved to y = 3.9 um, away from XCrestore's plates, and XMin's drains taken down on separate trunks: `vout` 6.4 fF, `in` 3.0 fF. Code 16 at 1531 e, 35.5 ns.

## Fix

None in the layout. The `vout` line must cross the leaf from XCf, next to `in` at the left edge, to the port at the right edge, and Magic charges about 0.08 fF per um of wire whatever the metal and width. The row stays missed on the extracted CSA until the double count of the MIM fringe is settled in the extraction and the trim step or the front end's speed at ss_cold leaves more margin than one code.
