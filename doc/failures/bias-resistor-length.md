# Bias resistor longer than the pixel

## What failed

The first drawn bias leaf (`make layout`, then `signoff run` with drc, lvs and pex on a configuration that lists `bias` alone) passed DRC and LVS, but its bounding box is 24.4 by 89.5 um (2182 um2). Its devices and the 1 pF MIM take 24.4 by 23.8 um. The rest is the loop resistor.

## Cause

The schematic has four `res_high_po` bars of w=0.35 l=84 in series, and with its two heads each bar is 88.4 um long. No side of a 50 um pixel holds it. LVS merges bars in series, so shorter bars would match, but the kit's model gives every bar its own head resistance and end length, about 1 kOhm a bar at w=0.35. Sixteen bars in the layout against four in the schematic would add about 12 kOhm (3.4 % of 338 kOhm) to the extracted loop and move Iu by as much. A bent bar would not help either, because the extraction reads each bend up to 2 w longer than drawn. Each bar is therefore drawn straight and whole, as in the schematic.

## Fix

Not fixed in the layout. The resistor must be split in the schematic and in the layout together, into shorter bars in series with the same total of 336 um. Sixteen bars of 21 um, for example, make a block 11.2 um wide and 25.2 um tall at the present 0.7 um pitch, which stands beside the devices within the leaf's height.
