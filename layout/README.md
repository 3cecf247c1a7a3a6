# Layout scripts

Each leaf of the channel is drawn by one Python script on klayout.db, straight from the kit's layers,
because the sky130A PCell library has no Python modules here. A script places the devices with the
functions of `devices.py` and wires them with rectangles whose coordinates are written out by hand.
`make layout` runs every script with `$PYTHON_EXE`, a Python that has the klayout module, and writes
`build/layout/LEAF.gds`. No GDS is committed.

Matched devices are drawn as unit rows. A unit is a vertical diffusion w wide, crossed by a horizontal
gate band l tall that all units of the row share. Every gap between two units is the same width and holds
the gate contacts, so each unit has the same neighbours. A dummy at each end of a row has its gate, source
and drain tied together on li1, and LVS drops it once the tie reaches a rail. A dummy may instead share the
row's gate band, with its source and drain tied to the band: LVS drops any transistor whose gate, source
and drain are on one net, so such a row needs no contacts in its gaps and packs at the diffusion spacing.
A common-centroid group is one row in symmetric order: the bias mirror is four XMn2 units, XMn1, four
XMn2 units. A row can be drawn turned by 90 degrees, so that its units stack upwards in a column.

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
| `mos(cell, kind, x, y, w, l, gates=1, contacts=None, orient="R0", lengths=None)` | `nfet` or `pfet` with `gates` gates in series on one diffusion, its implant, and its n-well for a `pfet` | (x, y) is the lower left of the diffusion after `orient` (R0, R90, R180, R270, MX, MY). At R0 the gates are vertical poly bars and w runs up. Each diffusion region is 0.29 um long. A region whose `contacts` entry is true gets a li1 strip as tall as w, and `Mos.terminals` lists them in order (left to right at R0, bottom to top at R90). `Mos.gates` are the poly bars, 0.13 um past the diffusion, for the caller to join. With `lengths`, each gate has its own length (a chain of transistors in series). |
| `gate_head(cell, device, side=1)` | Poly bar joining every gate of an R0 device above it (side 1) or below it (-1), with a licon beyond each outer gate | Returns the two li1 pads. Source and drain strips may cross the bar on li1 between the pads. |
| `unit_row(cell, kind, x, y, w, l, units, gates=1, contacts=None, dummies=False, strip=True, gap=None, gap_contacts=True)` | Units at R90 side by side under shared gate bands | (x, y) is the lower left of the first diffusion, a dummy's if there are dummies. Gaps are 0.55 um (nfet) or 0.64 um (pfet). `Row.units[i].terminals` run bottom to top, `Row.gate_contacts` are the li1 columns in the gaps, `Row.gate` is a met1 strip at the middle band's centre, and `Row.dummies` are the li1 ties of the dummies. With `gap_contacts=False` the gaps stay empty down to the diffusion spacing (`gap=0.27`), and the caller contacts the band at an end with `side_contact`. |
| `tied_row(cell, kind, x, y, w, l, units, gap=0.27)` | Units at R90 at narrow gaps, with a dummy at each end on the gate band | (x, y) is the lower left of the first dummy. Each dummy's source and drain are tied to a band contact beyond it, so the dummy sits on the gate net and LVS drops it. Returns a `Row` of the inner units whose `gate_contacts` are the two ties. Use it where the gate net can take the dummies' junctions (a bias line), not on a fast node. |
| `split_row(cell, kind, x, y, w, l, order, dummies=True)` | Units at R90, one for each letter of `order` (for example `"ABBA"`), one gate net a letter | Neighbours of one letter share their band and a contact in the gap between them. A single unit between other letters must stand at an end, with its contact beside the dummy. Every gap is 0.755 um (nfet) or 0.8 um (pfet), wide enough for that contact next to a dummy's own gate. `SplitRow.contacts` gives each letter's contact columns. |
| `turned(cell, orient, x, y, draw)` | A group drawn by `draw(scratch)` in a scratch cell and copied in turned by `orient` | The lower left of the group's diffusion lands on (x, y). Returns what `draw` returned with every box moved, so the wiring can use it as usual. At R270 a row's first unit is at the top and its first terminal on the left. |
| `band_contact(cell, band, left, right)` | Column of licons on a horizontal gate band between two x | Returns the li1. |
| `diode(cell, row, index, terminal)` | li1 from a unit's terminal strip to the gate contact in the gap at its right (at its left for the last unit) | |
| `side_contact(cell, kind, band, edge, side)` | Poly licons on a horizontal gate band beside the diffusion edge at x = edge, outward by `side` (-1 or +1) | Returns the li1 column. A band under 0.27 um (l = 0.15 or 0.25) gets a wider poly pad beside the diffusion to enclose its licon. |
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
| Separate PMOS groups | nwell.2a, nwell.1 | Draw one n-well over every PMOS group of the leaf, with its well taps |
| npc of neighbouring gate pads (npc.2) | 0.27 um | Gate pads of a logic column closer than that: join their npc, keeping it 0.09 um from diffusion licons (licon.4) |
| Joined MIM bottom plates (capm.2b) | 1.2 um | Two MIMs on one vssa plate closer than 1.48 um: the met3 between them must also cover about 1.1 um beyond the smaller plate's corners |
| A source that reaches its net only through the substrate | LVS refuses it | Every substrate and well tap row needs a metal path to its rail |
| Pads of a via stack | | A met2 pad beside another net's trunk shorts them; DRC sees one shape, only LVS finds it |
| res_high_po bar pitch | 0.65 um passes both decks | The bias resistor's sixteen bars stack 10.1 um tall |
| LVS drops a dummy only when every terminal is on one net (the bulk apart) | | A dummy under a signal's gate band ties its source and drain to that signal |
| A cut centred on a 2.5 nm point (ct.1_b) | drawn 0.175 um wide | Snap a cut's centre to the 5 nm grid before drawing it, as the CSA leaf's `via` and `mcon` do |
| npc of contacts at different heights on neighbouring rows (npc.2, npc.1) | 0.27 um | Closing the gap leaves a diagonal sliver: fill the box around the pieces |
| A transistor's drain in Magic's netlist | the right-hand region at R0, the upper one at R90 | The loop bench breaks the CSA loop at the devices with gate `in` and drain `fold`, so every finger of XMin has fold on its right |

## Wire load on fast nodes

In the comparator, stage 1's nodes (`decision`, `load`) carry the threshold's overdrive current, and the
level shifter's output (`level`) and stage 2's output (`drive`) are driven by a few hundred nA. The decision
node matters most: with the follower carrying only the code 0 sink, its capacitance sets the stage 2 loop's
second pole, and each femtofarad on it raises the threshold at ss_cold by about 13 e, which comes off the
1700 e hit's overdrive in the time-walk. Keep the devices on such a node next to each other and route them
first. Magic reports the wire load as coupling capacitors in `build/extracted/LEAF.spice`, which you can
total by net.

Magic charges about 0.08 fF per um of wire to the substrate, whatever the metal and width: a lone 23 um
line gave 1.77 fF on met4 0.3 um wide and 1.96 fF on met1 0.14 um wide. A long fast net costs its length,
so shorten it before you move it to a higher metal. A lone 2 by 2 um MIM gets 0.39 fF between its plates,
beside the perimeter term that the kit's model already holds (cpmimc, 0.19 fF per um), so a small
feedback capacitor comes out about 4 % larger than drawn.

Magic also gives a transistor whose source and drain are on one net (a MOS capacitor, or a dummy tied to
its gate net) the whole net's junction area and perimeter on its source, while the other transistors on
the net keep their own, so that net's junction is counted twice in the extracted netlist. Keep dummies on
a rail where the gate net is a fast node.

## Comparator leaf

The comparator is 28.3 by 32.4 um (915 um2, bounding box with the implants). Its fast core stands in the
upper left, under the local PMOS row:

- The stage 1 pair is one diffusion of four w=2 fingers in ABBA order (XMinput outside, XMbaseline
  inside), right under the stage 1 mirror. Its B gates are joined above the diffusion to a pad at the right
  end (`vbl`), its A gates below it to a pad at the left end (`vout`). `decision` leaves the shared middle
  drain on li1 straight up to the two copy units, `load` leaves the outer drains up to the diode units.
- The cascode and the amplifier stand left of the pair below a met1 decision bus, XMhysteresis_on, XMclamp
  and XMfollower above it, XMlevel_n beside the amplifier, all on their own tap row. The cascode and the
  follower are two fingers around one drain on `decision`. XMhysteresis_off stands above the follower in
  the local row's n-well.
- XMlimit stands under the `vout` pad. The limiter bias (XMlimit_replica and XMlimit_off in series, with
  XMlimit_diode and XMlimit_copy above them) and the hold switches stand right of the filter switches.

The tail column stands at the lower left. The filter pair column has dummies of w=0.42, so that it ends
under the core. The filter bias units, the filter mirror, the six l = 20 sources and the logic band keep
their places. XCbaseline lies over x 5.9 to 27.9 um, y 0.5 to 23.5 um with its bottom plate on the bottom
rail, and XCdrive (2.5 by 2.5 um) over the local row at the upper left with its bottom plate on the logic
tap's rail. Every port is on met2 at an edge, except the met1 rails.

| Port | Edge, metal | Position (um) |
|---|---|---|
| `vout` | top, met2 | x = 6.135 |
| `sum` | bottom, met2 | x = 2.075 |
| `hit` | right, met2 | y = 31.24 |
| `nbias`, `vref`, `pbias`, `startup` | left, met2 | y = 0.775, 16.1, 24.5, 27.2 |
| `vssa` | bottom rail, met1 (also the logic tap's rail at the top) | y = 0.205 |
| `vdda` | met1 rail under the logic band | y = 28.335 |

`pbias` is a port of the schematic that no device uses, so its pin is a short met2 stub.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules (`signoff run CONFIG --only drc,lvs,pex -j 2`) | 0 errors |
| LVS (`signoff extract CONFIG comparator`) | match, sizes within 1 % |
| Bounding box | 28.3 by 32.4 um, 915 um2 |

| Net | Wire, extracted | Junction |
|---|---|---|
| `decision` | 3.1 fF | 2.0 um2 |
| `load` | 3.2 fF | 1.5 um2 |
| `drive` | 5.5 fF, beside XCdrive's 14 fF | 2.0 um2 |
| `level` | 6.6 fF | 2.0 um2 |
| `vout` | 4.5 fF | 0.1 um2 |

The results below come from `signoff sim` on a scratch copy of `signoff/punzel.toml` in which the
comparator's `layout` key is set, so the comparator is its extracted netlist and the other leaves are
schematics. The schematic column is `signoff/punzel.toml` itself. The loop bench finds a loop's device by
its drain or source net, and Magic lists a transistor's source and drain in either order, so the bench
stops on the extracted netlist. Its extracted figures come from a copy of that netlist with every
transistor turned to its schematic's orientation, listed as the comparator's `schematic`.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| Time-walk, tt / ss_cold / ss_hot / ff_hot | at most 30 ns | 13.1 / 22.1 / 20.2 / 11.0 ns | 15.3 / 23.2 / 19.8 / 12.4 ns |
| ToT count of a 6000 e hit at tt | 3 to 8 | 7 | 7 |
| ToT count of a 6000 e hit, other corners | 1 to 14 | 5 to 9 | 6 to 9 |
| Stage 2 margin, worst of codes 0, 16 and 31 | at least 60 deg | 61.1 deg (tt) | 62.1 deg (ss_cold) |
| Follower margin, worst | at least 60 deg | 82.5 deg | 80.2 deg |
| Amplifier loop margin, worst | at least 60 deg | 60.9 deg | 63.4 deg |
| Idle current at tt | at most 10 uA | 9.049 uA | 9.049 uA |
| Threshold at code 16, tt | 1400 to 1600 e | 1418 e | 1504 e |
| ENC, worst | at most 200 e | 148 e (ss_hot) | 145 e (ss_hot) |
| Power-up, count difference | 0 | 0 | 0 |

The slow-crossing bench gives one pulse at tt and ff_hot in both views. At ss_cold and ss_hot (both at
80 C in that bench) `hit` stays high for 104 us (schematic) and 110 us (extracted) after the leakage stops,
while `vbl` follows `vout` to its new level, and the bench wants it low over the last 50 us of its 150 us
record, so that row gives no value there.

The extracted thresholds lie 86 e (tt) to 125 e (ss_cold) above the schematic's, most of it from the
wiring of `decision` and `vout`. At ss the tuning chooses code 15 (1468 e at 27 C and 1.8 V) and the 1700 e
hit has only 70 to 80 e of overdrive at ss_cold, as the failure note on the comparator's supply
dependence explains.

## Charge amplifier leaf

The CSA is 27.2 by 29.65 um (807 um2, bounding box with the wells). The l = 20 PMOS stand as one block
of vertical units on the left: the return source and its diode as S1 D1 D2 S2 S3 D3 between dummies on
`source_gate`, the four restore feed units, and XMcbrep under XMcbtop on one diffusion. XMsource1's drain
is the block's lower left corner, so `in` reaches it, XMin and XMreturn within 5 um of the left edge. The
fold source runs along the bottom as eight w = 2 fingers on one diffusion between a dummy gate at each end,
each fold region serving two fingers, with XMcas at its right end beside the `vout` port. Between the vssa
rail and the block sit XMin (two fingers under XCf), the pair row and XMlevel above it. The pair row holds
XMreturn, XMpair1 to 3 and XMbalance in common-centroid order (vref, vout, vout, vout, vref), then
XMsense_vref and XMsense_vout, between dummies. The right column holds, from the bottom, the nbias row of
XMtail1 to 4, XMcbsink1 and 2 and XMload1 and 2, the nbias row of the ten sense tail and eight rest units,
the sense sinks with XMsense_sink in the middle, the restore sink row, a substrate tap, and the PMOS sense
loads with XMsense_vout_copy in the middle beside XMsense_vref_load and XMsense_vref_copy. Every unit row
has a dummy at each end except the restore sink row, the restore feed and the XMsense_vref pair.

XCrestore lies over x 4.1 to 26.1 um, y 6.8 to 28.8 um, with `restore_ref` on its met3 bottom plate, so
that the plate shields `restore` from everything under it. `restore` leaves the top plate on met4 to the
left of the capm at y = 21.5 um and runs on met1 to its three devices, away from `in` and `vout`.
`restore_ref` reaches the bottom plate through two met3 tongues beside the capm, one under its lower edge
at the feed's end and one at the right edge beside the restore sink row. XCf lies over XMin with `in` on
its bottom plate. `vout` leaves XCf's top plate on a met4 line at y = 3.9 um, which drops to the pair, the
sense unit, XMload and XMcas and ends on met2 at the right edge.

| Port | Edge, metal | Position (um) |
|---|---|---|
| `in` | left, met2 | y = 5.965 |
| `vout` | right, met2 | y = 2.05 |
| `pbias`, `vref`, `nbias` | bottom, met2 | x = 7.535, 9.83, 23.95 |
| `vssa` | met1 rail across the leaf | y = 4.055 |
| `vdda` | met1 rails at the bottom and top, joined inside | y = 0.205, 29.085 |

met5 is free over the whole leaf. met3 and met4 are free only below y = 3.4 um, apart from the `vout`
stack at x = 25.5 um, and in the strip left of x = 3.5 um above XCf, apart from the `restore` exit at
y = 21.5 um. Any met3 you add there must keep 1.34 um from both capm edges.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules (`signoff run CONFIG --only drc,lvs,pex -j 2`) | 0 errors |
| LVS (`signoff extract CONFIG csa`) | match, 79 transistors and 2 MIMs, sizes within 1 % |
| Bounding box | 27.2 by 29.65 um, 807 um2 |

The leaf misses the 25 by 28 um aimed at. The eleven w = 0.5 l = 20 PMOS take a block of 12.1 by 20.6 um,
and the eighteen w = 0.42 l = 8 NMOS of the sense tail and rest stacks a row of 14.5 by 8.6 um, so these
two groups alone take 375 um2.

The extracted wire load is 3.0 fF on `in` (0.49 fF of it to `vout`), 6.4 fF on `vout` and 6.0 fF on
`fold`. With the CSA's `layout` key in a scratch copy of `signoff/punzel.toml` and the other leaves as
schematics, the channel gave:

| Bench, figure | Corner | Schematic | Extracted |
|---|---|---|---|
| `noise`, ENC | tt / ss_cold / ss_hot | 123.6 / 119.3 / 143.6 e | 128.4 / 123.9 / 147.6 e |
| `noise`, gain at the decision node | tt / ss_cold / ss_hot | 36.2 / 27.0 / 36.2 uV/e | 33.9 / 25.7 / 34.6 uV/e |
| `loop`, phase margin | tt / ss_cold | 62.4 / 61.1 deg | 67.4 / 66.2 deg |
| `loop`, amplifier unity gain | tt / ss_cold | 30.8 / 26.3 MHz | 25.5 / 21.7 MHz |
| `leakage`, baseline shift at 80 C | tt / ss_cold | 0.675 / 0.673 mV | 0.672 / 0.669 mV |
| `leakage`, rest offset | tt / ss_cold | -0.60 / -0.78 mV | -0.58 / -0.75 mV |
| `hit`, ToT counts | tt / ss_cold | 8 / 10 | 8 / 11 |
| `timewalk`, walk | tt / ss_cold | 17.0 / 24.8 ns | 19.5 / 35.5 ns |
| `timewalk`, code and threshold at 27 C | tt / ss_cold | 17, 1514 e / 16, 1475 e | 16, 1525 e / 16, 1531 e |
| `recovery`, pulses of the small hit after a large one | tt / ss_cold | 1 / 1 | 1 / 1 |
| `recovery`, undershoot | tt / ss_cold | 20.9 / 24.0 e | 20.1 / 25.3 e |
| `recovery`, baseline pile-up | tt / ss_cold | 0.384 / 0.429 mV | 0.395 / 0.423 mV |

The gain falls by 5 % mostly through the 0.49 fF between `in` and `vout`, which raises every trim code's
threshold in electrons. At ss_cold code 16 then lands at 1531 e instead of 1475 e, and the walk of a
1700 e hit misses its 30 ns limit. At a fixed code the extraction costs about 3 ns of walk at ss_cold, most
of it from `vout`'s wire.

## Leaves

| Leaf | Outline | Area | Ports |
|---|---|---|---|
| `bias` | 24.98 by 35.0 um | 874 um2 | `vssa` and `vdda` on met1 rails (bottom of the devices and top), `startup`, `nbias`, `ith`, `vref`, `pbias` on met2 at the right edge (y = 19.9, 21.3, 24.3, 25.3, 30.99 um), `range0` and `range1` on met2 at the bottom edge (x = 1.14, 2.54 um) |
| `comparator` | 28.3 by 32.4 um | 915 um2 | see the comparator leaf above |
| `csa` | 27.2 by 29.65 um | 807 um2 | see the charge amplifier leaf above |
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
KLayout deck, Magic's full rules, LVS and the extraction in about 4 s for the bias leaf. It leaves its
netlist in `build/signoff/CONFIG/netlists/`, and only `signoff extract` renews
`build/extracted/LEAF.spice`. LVS merges parallel devices and series resistors, drops dummies whose
terminals are all on one net, and compares sizes within 1 %.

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
