# First checks of the CSA leaf

## What failed

The first runs of `signoff run` with drc, lvs and pex on a configuration that lists `csa` alone failed in this order while the leaf was drawn:

| Check | Item | Where |
|---|---|---|
| drc | nsdm.1, psdm.1 | slivers between the right column's rows, between the fold fingers and XMcas, and between the sense loads and the substrate tap |
| drc | npc.2, then npc.1 | band contacts of neighbouring rows at different heights, 0.17 um apart, and the sliver that closing the gap left between them |
| drc | licon.14 (Magic) | the fold row's dummy gate pads 0.185 um from the bottom well tap |
| drc | diff/tap.9 (Magic) | XMlevel 0.155 um from the well drawn around the cascode bias chain |
| drc | m2.2, via2.5 | a notch of 0.005 um between the in line and its via pad, and the via2 onto XCf's bottom plate drawn by hand |
| drc | ct.1_b | mcons 0.175 um wide where their centre fell on a 2.5 nm point |
| lvs | `vout` shorted to `vdda` | the met2 pad of the sense unit's vout drop touched the vdda trunk |

## Cause

The rows were drawn with their own implants and contacts, as before, and the slivers between them and the shapes that a rounded centre puts 5 nm off are not visible in the script. The short was the same kind that the comparator met: a via stack's met2 pad beside another net's trunk is one shape to DRC.

## Fix

The leaf closes every nsdm and psdm gap under 0.38 um and fills the box around npc pieces closer than 0.27 um, and its via and mcon helpers snap their centre to the grid first. The fold row moved up 0.05 um, the chain's well was drawn to 0.18 um around its diffusion, the via onto XCf is the standard stack, and the vdda trunk moved to x = 12.72 um. Both decks then passed with no error and LVS matched 81 devices.
