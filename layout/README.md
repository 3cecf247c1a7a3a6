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
| `res_high_po(cell, x, y, w, l)` | Vertical `res_high_po` bar, w = 0.35 only | (x, y) is the lower left of the poly. The body marker is l long, which Magic reports as l. Returns the met1 pads of the heads, bottom first. |
| `res_high_po_bars(cell, x, y, w, l, count, pitch)` | Bars side by side with psdm and npc merged | Returns each bar's heads. |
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

## Checking a leaf

You check a leaf with the sign-off command on a scratch configuration of kind analog in `build/` that
lists the leaf alone, with its `layout` in `build/layout/` and its `schematic` in `spice/`, and the
corners tt, ss_cold and ff_hot of the locked limits. `signoff extract CONFIG LEAF` runs LVS in about
1 s and writes `build/extracted/LEAF.spice`. `signoff run CONFIG --only drc,lvs,pex -j 2` runs the kit's
KLayout deck, Magic's full rules, LVS and the extraction in about 4 s for the bias leaf. LVS merges
parallel devices and series resistors, drops dummies whose terminals are all on one net, and compares
sizes within 1 %.
