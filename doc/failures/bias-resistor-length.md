# Bias resistor longer than the pixel

## What failed

The first drawn bias leaf (`make layout`, then `signoff run` with drc, lvs and pex on a configuration that lists `bias` alone) passed DRC and LVS, but its bounding box is 24.4 by 89.5 um (2182 um2). Its devices and the 1 pF MIM take 24.4 by 23.8 um. The rest is the loop resistor.

## Cause

The schematic has four `res_high_po` bars of w=0.35 l=84 in series, and with its two heads each bar is 88.4 um long. No side of a 50 um pixel holds it. LVS merges bars in series, so shorter bars would match, but the kit's model gives every bar its own head resistance and end length, about 1 kOhm a bar at w=0.35. Sixteen bars in the layout against four in the schematic would add about 12 kOhm (3.4 % of 338 kOhm) to the extracted loop and move Iu by as much. A bent bar would not help either, because the extraction reads each bend up to 2 w longer than drawn. Each bar is therefore drawn straight and whole, as in the schematic.

## Fix

Not fixed in the layout. The resistor must be split in the schematic and in the layout together, into shorter bars in series with the same total of 336 um. Sixteen bars of 21 um, for example, make a block 11.2 um wide and 25.2 um tall at the present 0.7 um pitch, which stands beside the devices within the leaf's height.

The schematic now has sixteen bars of w=0.35 l=20.25 in series (324 um, with the heads' resistance taken into the length). The layout draws them as horizontal bars at a 0.65 um pitch, a block 24.8 um wide and 11 um tall under the devices, and the leaf is 24.98 by 35.0 um (874 um2). It passes both DRC decks and LVS, and its extracted netlist gives the schematic's unit current at tt, ss_cold and ff_hot.
