# First checks of the comparator leaf

## What failed

The first runs of `signoff run` with drc, lvs and pex on a configuration that lists `comparator` alone, and of `signoff extract` on it, failed in this order while the leaf was drawn:

| Check | Item | Where |
|---|---|---|
| drc | nwell.1, nwell.2a, hvi.5 | the PMOS groups each in a well of their own |
| drc | nsdm.1, psdm.1 | slivers between the turned columns, between the stage 2 devices and between the logic columns |
| drc | licon.1, licon.3 | the left tap column drawn over the bottom tap, so that their licon arrays overlapped |
| drc | licon.9 + psdm.5a (Magic) | the columns' bottom gate contacts 0.23 um from the p+ tap, against 0.235 um |
| drc | poly.2, licon.8a | XMkick's l = 0.15 band too thin for its licon, and too close to XMamplifier's band |
| drc | npc.2 | gate pads of one logic column 0.255 um apart |
| drc | ct.2 | mcons of neighbouring filter bias units, 0.345 um apart on one bus |
| drc | capm.2b (KLayout) | the met3 joining the two MIMs' bottom plates stopped at the smaller plate's edge |
| lvs | `load` merged with `vdda` | the met2 pad of the via onto the stage 1 mirror touched the vdda trunk |
| lvs | XMlimit_off's source alone | its stub missed the stage 2 tap, which started to its right |
| lvs | "reaches the rest of its net only through the well or substrate" | the stage 2 tap had no metal path to vssa |

## Cause

Each group was first drawn with its own enclosures and contacts, as a leaf with fewer groups allows. Two of the faults were shorts or opens that the rule decks can't see: a via stack's met2 pad beside another net's trunk is one shape to DRC, and a tap joined to its rail only through the substrate is one node to Magic.

## Fix

One n-well covers every PMOS group, with a well tap row under each one that is more than 15 um from the top rail, and one n implant covers the stage 1 columns and the stage 2 row. The tap column starts above the bottom tap and the columns start at y = 1.05 um. `side_contact` now draws a pad around the licon of a band under 0.27 um, and XMkick stands 0.55 um from XMamplifier. The logic draws one npc over pads closer than its spacing, and the filter bias buses take one mcon for two neighbouring units. The met3 between the bottom plates reaches 1.3 um beyond the smaller plate on each side. The via onto the mirror moved off the vdda trunk, the stage 2 tap was drawn further left and tied to the bottom rail by a met2 trunk. Both decks then passed with no error and LVS matched.
