# Layout scripts

Each leaf of the channel is drawn by one Python script on klayout.db, straight from the kit's layers,
because the sky130A PCell library has no Python modules here. A script places the devices with the
functions of `devices.py` and wires them with rectangles whose coordinates are written out by hand.
`make layout` runs every script with `$PYTHON_EXE`, a Python that has the klayout module, and writes
`build/layout/LEAF.gds`. No GDS is committed.

Matched devices are drawn as unit rows. A unit is a vertical diffusion w wide, crossed by a horizontal
gate band l tall that all units of the row share. Every gap between two units is the same width and holds
the gate contacts, so each unit has the same neighbours. A dummy at each end of a row has its gate, source
and drain tied together on li1, and LVS drops it once the tie reaches a rail. A common-centroid group is
one row in symmetric order: the bias mirror is four XMn2 units, XMn1, four XMn2 units.

Where every unit of an array shares one gate net, the band runs unbroken across 0.27 um gaps and is
contacted beyond the dummies at both ends, which saves the 0.55 um contact gaps. The dummies then sit on
the band, so their source and drain are tied to the gate net and not to a rail: LVS drops a device only
when all its terminals share one net. The trim DAC is drawn this way, as two rows of 19 slots under
bands on `iref`, the top row being the bottom row turned about the array's centre.

Wiring follows one plan in every leaf. Terminals are li1 strips, li1 stubs run to met1 buses that run
across, and met2 trunks run up. met3 and met4 belong to the MIM capacitors, which lie over the devices.
Ports are labelled on the metal's label purpose in the leaf's top cell.

## Drawing functions

Every length is in um and every point is snapped to the 5 nm grid.

| Function | Draws | Origin, orientation and terminals |
|---|---|---|
| `mos(cell, kind, x, y, w, l, gates=1, contacts=None, orient="R0")` | `nfet` or `pfet` with `gates` gates in series on one diffusion, its implant, and its n-well for a `pfet` | (x, y) is the lower left of the diffusion after `orient` (R0, R90, R180, R270, MX, MY). At R0 the gates are vertical poly bars and w runs up. Each diffusion region is 0.29 um long. A region whose `contacts` entry is true gets a li1 strip as tall as w, and `Mos.terminals` lists them in order (left to right at R0, bottom to top at R90). `Mos.gates` are the poly bars, 0.13 um past the diffusion, for the caller to join. |
| `gate_head(cell, device, side=1)` | Poly bar joining every gate of an R0 device above it (side 1) or below it (-1), with a licon beyond each outer gate | Returns the two li1 pads. Source and drain strips may cross the bar on li1 between the pads. |
| `unit_row(cell, kind, x, y, w, l, units, gates=1, contacts=None, dummies=False, strip=True)` | Units at R90 side by side under shared gate bands | (x, y) is the lower left of the first diffusion, a dummy's if there are dummies. Gaps are 0.55 um (nfet) or 0.64 um (pfet). `Row.units[i].terminals` run bottom to top, `Row.gate_contacts` are the li1 columns in the gaps, `Row.gate` is a met1 strip at the middle band's centre, and `Row.dummies` are the li1 ties of the dummies. |
| `diode(cell, row, index, terminal)` | li1 from a unit's terminal strip to the gate contact in the gap at its right (at its left for the last unit) | |
| `side_contact(cell, kind, band, edge, side)` | Poly licons on a horizontal gate band beside the diffusion edge at x = edge, outward by `side` (-1 or +1) | Returns the li1 column. |
| `poly_contact(cell, x1, y1, x2, y2)` | Poly box with licons, npc and li1 | Returns the li1. |
| `tap(cell, kind, x1, y1, x2, y2)` | Substrate tap (`"substrate"`, p+) or well tap (`"well"`, n+ in its own n-well), contacted along its length | Returns the li1, 0.12 um inside the tap across it. |
| `via(cell, x, y, bottom, top)` | Stack of single cuts centred on (x, y) from `bottom` to `top` (li1, met1, met2, met3, met4), with a pad on each metal | From li1 the pad only covers the mcon, so the stack must land on li1 that is drawn anyway. |
| `mim(cell, x, y, w, l, margin=0.2)` | `cap_mim_m3_1` of w by l: capm from (x, y), met3 bottom plate `margin` beyond it, via3 array, met4 top plate 0.2 um inside it | Returns the met4 top plate and the met3 bottom plate. The top plate is the first terminal. |
| `res_high_po(cell, x, y, w, l, horizontal=False)` | `res_high_po` bar, w = 0.35 only, running up or to the right | (x, y) is the lower left of the poly. The body marker is l long, which Magic reports as l. Returns the met1 pads of the heads, bottom or left first. |
| `res_high_po_bars(cell, x, y, w, l, count, pitch, horizontal=False)` | Bars side by side (stacked, if horizontal) with psdm and npc merged | Returns each bar's heads. |
| `rect`, `hwire`, `vwire`, `label` | A box, a wire centred on a line, a port label on the metal's label purpose | |

## Rules to keep in mind

These are the rules that failed while the bias leaf was drawn, and the ones that shape a floor plan.

| Rule | Value | Where it bites |
|---|---|---|
| Poly licon to p+ diffusion (licon.9 + psdm.5a, Magic only) | 0.235 um | PMOS gate contacts, hence the wider PMOS gaps |
| Poly licon to n+ diffusion | 0.19 um | NMOS gaps of 0.55 um |
| nsdm, psdm width and spacing | 0.38 um | Slivers between groups: merge implants over a group |
| npc and psdm spacing over resistor bars | 0.27 um, 0.38 um | Bars closer than 0.95 um: merge them with `res_high_po_bars` |
| nwell width, spacing | 0.84 um, 1.27 um | A well band under a single tap row must be drawn wider |
| Diffusion or tap spacing | 0.27 um | Units beside a tap row |
| N+ tap within 15 um of every p+ diffusion, p+ tap within 15 um of every n+ diffusion (LU.3, LU.2) | 15 um | A long PMOS pair needs a well tap column beside it |
| Every n-well holds a tap reached by metal (nwell.4) | | A separate well needs its own tap and rail |
| via2 to capm | 0.1 um | No via2 under a MIM: its nets reach met3 outside it |
| met3 not of the bottom plate to capm | 1.34 um (Magic), 1.2 um to the plate (KLayout) | The top plate's way down is placed 1.4 um outside the capm |
| capm enclosure of via3 | 0.14 um | The via3 array starts 0.3 um inside |
| res_high_po licon | 0.19 by 2.0 um | One slotted licon a head, 2.08 um of poly beyond the body |
| res_high_po bar pitch | 0.65 um passes both decks | The bias resistor's sixteen bars stack 10.1 um tall |
| LVS drops a dummy only when every terminal is on one net (the bulk apart) | | A dummy under a signal's gate band ties its source and drain to that signal |

## Leaves

| Leaf | Outline | Area | Ports |
|---|---|---|---|
| `bias` | 24.98 by 35.0 um | 874 um2 | `vssa` and `vdda` on met1 rails (bottom of the devices and top), `startup`, `nbias`, `ith`, `vref`, `pbias` on met2 at the right edge (y = 19.9, 21.3, 24.3, 25.3, 30.99 um), `range0` and `range1` on met2 at the bottom edge (x = 1.14, 2.54 um) |
| `tdac` | 32.5 by 27.8 um | 904 um2 | `vssa` on the met1 rail under the array, `out` on met2 at the top edge (x = 27.4 um), `b4 b3 b0 b1 b2 range0 iref range1` on met2 at the bottom edge (x = 0.825, 5.625, 8.64, 9.94, 11.24, 14.72, 16.02, 17.32 um) |

Both leaves pass the KLayout deck and Magic's full rules with no error, and LVS matches them with sizes
within 1 % (46 devices in `bias`, 44 in `tdac`).

The bias leaf holds its resistor as a block of sixteen horizontal bars under the devices, with XR1 at the
top next to the mirror's degen bus and XR16 at the bottom, both leaving at the right end. The 1 pF MIM
lies over the devices. The threshold ladder is one diffusion of six gates, with the two level shorts
stacked on its `ith` end, and the range bit inverters sit at the lower left beside the pull-up's well tap.

The trim DAC's array is two rows of nineteen slots between dummies, with a channel of six drain tracks
between the rows. The reference units (w = 1.36) take the three middle columns of both rows. The weights
are spread so that each has its centroid at the array's centre, and the one slot left over, the mirror
of the weight-1 unit, is a spare tied to `iref`. The switches sit in a row under the array, each under
its own trunk, and their gates run straight down to the ports. met3 and met4 are left free over the whole
leaf for a MIM capacitor.

## Checking a leaf

You check a leaf with the sign-off command on a scratch configuration of kind analog in `build/` that
lists the leaf alone, with its `layout` in `build/layout/` and its `schematic` in `spice/`, and the
corners tt, ss_cold and ff_hot of the locked limits. `signoff extract CONFIG LEAF` runs LVS in about
1 s and writes `build/extracted/LEAF.spice`. `signoff run CONFIG --only drc,lvs,pex -j 2` runs the kit's
KLayout deck, Magic's full rules, LVS and the extraction in about 4 s for the bias leaf. LVS merges
parallel devices and series resistors, drops dummies whose terminals are all on one net, and compares
sizes within 1 %.

To simulate a bench on an extracted leaf, you give the leaf its layout in a scratch configuration of kind
analog that lists every block the bench includes, with `layout = ""` for the blocks not drawn yet, and run
`signoff sim CONFIG BENCH --corner tt,ss_cold`. The same command with `--schematic` gives the reference.
Mismatch samples of the two netlists draw differently, because the extracted devices are renumbered, so
compare them on their spread and not sample by sample.

| Leaf and bench | Corner | Schematic | Extracted |
|---|---|---|---|
| `tdac`, `dac` span, nominal | tt / ss_cold | 665.15 / 655.98 nA | 665.11 / 655.94 nA |
| `tdac`, `dac` span, 5 mismatch samples | tt / ss_cold | 654.8 to 670.3 / 643.9 to 662.0 nA | 656.6 to 680.5 / 646.0 to 673.9 nA |
| `tdac`, `dac` worst DNL of 5 samples | tt / ss_cold | 0.128 / 0.152 LSB | 0.177 / 0.209 LSB |
| `bias`, `startup` unit current | tt / ss_cold / ff_hot | 254.3 / 190.2 / 330.6 nA | 254.3 / 190.2 / 330.6 nA |
| `bias`, `startup` settling, the later of the two ramps | tt / ss_cold / ff_hot | 2.48 / 18.79 / 2.00 us | 2.63 / 18.85 / 2.13 us |
| `bias` and `tdac`, `power` | tt / ss_cold / ff_hot | 9.079 / 6.674 / 11.97 uA | 9.079 / 6.674 / 11.97 uA |
| `bias` and `tdac`, `threshold` at codes 0 / 16 / 31, bisected to 10 e | tt | 318 / 1452 / 2495 e | 326 / 1452 / 2503 e |

The channel's other blocks were schematics in these runs, and the threshold bench ran at tt alone.
