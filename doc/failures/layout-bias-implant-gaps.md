# Slivers between the bias leaf's groups

## What failed

The first DRC run of the bias leaf (`signoff run` with drc on a configuration that lists `bias` alone) failed seven items: nwell.1, difftap.3, npc.2, nsdm.1 and psdm.1 in the KLayout deck, and nwell.1 and diff/tap.3 in Magic's rules. LVS matched at the same time.

## Cause

Each group was drawn with its own minimum enclosures, so the layers between groups were left as slivers under the minimum width or spacing:

| Rule | Where | Was | Needs |
|---|---|---|---|
| nwell.1 | well band under the top well tap | 0.77 um | 0.84 um |
| difftap.3 | mirror units above the bottom substrate tap | 0.25 um | 0.27 um |
| npc.2, psdm.1 | between the resistor bars, 0.7 um apart | 0.16 um, 0.13 um | 0.27 um, 0.38 um |
| nsdm.1 | between the well tap column and the top well tap | 0.05 um | 0.38 um |
| psdm.1 | middle substrate tap against the start-up pull-up | 0.33 um | 0.38 um |

## Fix

The resistor bars are drawn by `res_high_po_bars`, which merges their psdm and npc. The well tap column now runs into the top well tap, the top well band is drawn 1.16 um tall, the mirror sits 0.29 um above the bottom tap, and the middle tap starts 0.1 um further right. Both decks then passed.
