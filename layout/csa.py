# Charge amplifier leaf layout

import os
import sys

import klayout.db as db

import devices
from devices import (CONTACT, DBU, LAYERS, LI_ENCLOSURE, NPC_ENCLOSURE, gate_head, hwire, label, mim, mos, rect,
                     side_contact, snap, split_row, tap, tied_row, unit_row, vwire)

MET1 = 0.29
MET2 = 0.3
SIGNAL = 0.14
NARROW = 0.2

# outline
RIGHT = 27.05
TOP = 29.35

# tap rows
BOTTOM_TAP = (0.0, 0.41)
VSSA_TAP = (3.85, 4.26)
BLOCK_TAP = (7.35, 7.76)
SINK_TAP = (23.14, 23.55)
TOP_TAP = (28.88, 29.29)
BLOCK_TAP_END = 10.8

# fold source fingers and the cascode, on one row above the bottom rail
FOLD_X = 0.6
FOLD_Y = 1.05
CASCODE_GAP = 0.27

# input device and the pair row above the vssa rail
INPUT_X = 0.45
FINGER_PITCH = 1.1
INPUT_Y = 4.53
PAIR_X = 3.16
LEVEL_X = 8.9
LEVEL_Y = 6.38

# long PMOS block
BLOCK_X = 0.785
BLOCK_Y = 8.03
FEED_X = 7.855
CHAIN_X = 11.135

# right column
TAIL_X = 14.12
REST_X = 13.02
REST_Y = 9.41
SINK_X = 12.85
SINK_Y = 18.29
RESTORE_X = 22.93
LOAD_X = 12.85
LOAD_Y = 23.86
VREF_PAIR_X = 22.23

# met1 lines
FOLD_LINE_Y = 2.05
FOLD_DROP_Y = 4.68
PBIAS_LINE_Y = 3.37
CASCODE_LOW_Y = 0.73
VREF_LINE_Y = 4.5
VOUT_LINE_Y = 5.37
TAIL_LINE_Y = 6.45
CASCODE_LINE_Y = 7.1
BLOCK_SUPPLY_Y = 7.555
SENSE_TAIL_Y = 9.56
SOURCE_GATE_Y = 16.5
RR_LINE_Y = 20.3
RESTORE_LINE_Y = 21.5
SINK_LINE_Y = 22.5
SVRL_Y = 23.8
SVL_Y = 24.3
COPY_UP_Y = 26.0

# met2 trunks
IN_Y = 5.965
IN_X = 1.675
PBIAS_X = 7.535
VDDA_X = 12.72
VSSA_X = 20.475
NBIAS_X = 23.95
NBIAS_TURN_Y = 4.0
NBIAS_EDGE_X = 26.87
VOUT_PORT_Y = 2.05

# vout spine on met4 from the feedback capacitor's top plate
SPINE_Y = 3.9
SPINE_WIDTH = 0.3
DROP_Y = 4.95

# capacitors: capm lower left, width and length
FEEDBACK = (0.5, 4.6, 2, 2)
RESTORE = (4.1, 6.8, 22, 22)
RESTORE_EXIT = (2.3, RESTORE_LINE_Y)
IN_PLATE_VIA = (0.25, 5.5)
RR_LOW_VIA_Y = 6.35
RR_SIDE_X = 26.55


def middle(span):
    return (span[0] + span[1]) / 2


def mcon(cell, x, y):
    x, y = snap(x), snap(y)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def via(cell, x, y, bottom, top):
    """Via stack centred on the grid point nearest (x, y), so that every cut keeps its size."""
    devices.via(cell, snap(x), snap(y), bottom, top)


def li(cell, x1, y1, x2, y2):
    return rect(cell, "li1", x1, y1, x2, y2)


def stub(cell, terminal, y):
    """li1 from the middle of a terminal strip to height y."""
    x = terminal.center().x
    return li(cell, x - 0.085, min(y, terminal.bottom), x + 0.085, max(y, terminal.top))


def bridge(cell, first, second):
    """li1 joining two terminal strips at the same height."""
    return li(cell, min(first.left, second.left), first.bottom, max(first.right, second.right), first.top)


def line(cell, x1, x2, y, width=0.23):
    """met1 line, 0.16 um past the cuts at its ends."""
    return hwire(cell, "met1", min(x1, x2) - 0.16, max(x1, x2) + 0.16, y, width)


def column(cell, x, y1, y2, width=0.23):
    """met1 column, 0.16 um past the cuts at its ends."""
    return vwire(cell, "met1", x, min(y1, y2) - 0.16, max(y1, y2) + 0.16, width)


def trunk(cell, x, y1, y2, width=MET2):
    return vwire(cell, "met2", x, min(y1, y2) - 0.16, max(y1, y2) + 0.16, width)


def run(cell, x1, x2, y, width=MET2):
    return hwire(cell, "met2", min(x1, x2) - 0.16, max(x1, x2) + 0.16, y, width)


def centre(box):
    return box.center().x, box.center().y


# groups


def draw_fold(cell):
    """XMtop1 to 8 as fingers on one diffusion between a dummy gate at each end, and XMcas.

    Sources and drains alternate, so the four fold regions each serve two fingers.
    """
    row = mos(cell, "pfet", FOLD_X, FOLD_Y, 2, 2, gates=10)
    cascode = mos(cell, "pfet", row.diffusion.right + CASCODE_GAP, FOLD_Y, 2, 1)
    return row, cascode


def draw_input(cell):
    """XMin as two fingers, each with its drain on the right, their gates joined above.

    The fingers share no drain, so that the extraction names fold as the drain of
    both, which is how the loop bench finds the device that closes the loop.
    """
    fingers = [mos(cell, "nfet", INPUT_X + i * FINGER_PITCH, INPUT_Y, 2, 0.25) for i in range(2)]
    pads = [pad for finger in fingers for pad in gate_head(cell, finger, 1)]
    rect(cell, "poly", pads[1].right - 0.03, pads[1].bottom - 0.08, pads[2].left + 0.03, pads[1].top + 0.08)
    return fingers, pads


def draw_pair(cell):
    """XMreturn (B), XMpair1 to 3 (A), XMbalance (B), XMsense_vref (B) and XMsense_vout (A).

    The Krummenacher units stand in common-centroid order, three on vout between the
    two on vref. Sources are at the bottom and drains at the top.
    """
    return split_row(cell, "nfet", PAIR_X, INPUT_Y, 0.42, 1, "BAAABBA")


def draw_level(cell):
    """XMlevel above the pair row, its gate joined above."""
    device = mos(cell, "nfet", LEVEL_X, LEVEL_Y, 0.42, 1)
    return device, gate_head(cell, device, 1)


def draw_block(cell):
    """The l = 20 PMOS: return source and diode, restore feed and the cascode bias chain.

    The return source units (S) and diode units (D) stand as S1 D1 D2 S2 S3 D3 between
    dummies on source_gate. The feed units run from the restore_ref end. The chain
    holds XMcbrep (l = 1) under XMcbtop on one diffusion.
    """
    source = tied_row(cell, "pfet", BLOCK_X, BLOCK_Y, 0.5, 20, 6, well=False)
    feed = unit_row(cell, "pfet", FEED_X, BLOCK_Y, 0.5, 20, 4, gap=0.27, gap_contacts=False, well=False)
    feed_contact = side_contact(cell, "pfet", feed.units[0].gates[0], feed.units[0].diffusion.left, -1)
    chain = mos(cell, "pfet", CHAIN_X, BLOCK_Y - 1.29, 0.5, 20, lengths=[1, 20], contacts=[True, False, True],
                orient="R90")
    chain_contacts = [side_contact(cell, "pfet", gate, chain.diffusion.right, 1) for gate in chain.gates]
    return source, feed, feed_contact, chain, chain_contacts


def draw_tail(cell):
    """XMtail1 to 4, XMcbsink1 and 2 and XMload1 and 2 under one nbias band."""
    return tied_row(cell, "nfet", TAIL_X, INPUT_Y, 1, 4, 8)


def draw_rest(cell):
    """XMsense_tail1 to 10 and XMrest8 to 1 under one nbias band."""
    return tied_row(cell, "nfet", REST_X, REST_Y, 0.42, 8, 18)


def draw_sink(cell):
    """XMsense_sink_load1 to 8 with XMsense_sink in the middle, dummies on sense_sink."""
    return tied_row(cell, "nfet", SINK_X, SINK_Y, 0.5, 4, 9)


def draw_restore(cell):
    """XMrestore_ref1 and 2 (A) and XMrestore (B)."""
    return split_row(cell, "nfet", RESTORE_X, SINK_Y, 0.5, 2, "AAB", dummies=False)


def draw_load(cell):
    """XMsense_vout_load1 to 8 with XMsense_vout_copy in the middle, dummies on the gate."""
    return tied_row(cell, "pfet", LOAD_X, LOAD_Y, 0.5, 4, 9, well=False)


def draw_vref_pair(cell):
    """XMsense_vref_load and XMsense_vref_copy on one band, contacted on the left."""
    row = unit_row(cell, "pfet", VREF_PAIR_X, LOAD_Y, 2, 2, 2, gap=0.27, gap_contacts=False, well=False)
    first = row.units[0]
    return row, side_contact(cell, "pfet", first.gates[0], first.diffusion.left, -1)


# wiring


def wire_supplies(cell, groups):
    """Rails, taps, wells and the vdda and vssa trunks."""
    tap(cell, "well", 0.1, BOTTOM_TAP[0], RIGHT - 0.1, BOTTOM_TAP[1])
    hwire(cell, "met1", 0, RIGHT, middle(BOTTOM_TAP), MET1)
    label(cell, "met1", 1.0, middle(BOTTOM_TAP), "vdda")
    tap(cell, "substrate", 0.1, VSSA_TAP[0], RIGHT - 0.1, VSSA_TAP[1])
    hwire(cell, "met1", 0, RIGHT, middle(VSSA_TAP), MET1)
    label(cell, "met1", 1.0, middle(VSSA_TAP), "vssa")
    tap(cell, "well", 0.1, BLOCK_TAP[0], BLOCK_TAP_END, BLOCK_TAP[1])
    tap(cell, "substrate", SINK_X - 0.3, SINK_TAP[0], RIGHT - 0.1, SINK_TAP[1])
    tap(cell, "well", 0.1, TOP_TAP[0], RIGHT - 0.1, TOP_TAP[1])
    hwire(cell, "met1", 0, RIGHT, middle(TOP_TAP), MET1)
    for span in (BOTTOM_TAP, VSSA_TAP, TOP_TAP):
        x = 0.4
        while x < RIGHT - 0.3:
            mcon(cell, x, middle(span))
            x += 1.0

    # wells: fold row on the bottom tap, the block on its taps, the PMOS under the top tap
    rect(cell, "nwell", -0.08, -0.18, RIGHT + 0.08, FOLD_Y + 2 + 0.18)
    rect(cell, "nwell", -0.08, BLOCK_TAP[0] - 0.18, 12.0, TOP + 0.08)
    block = groups["block"]
    chain = block[3]
    rect(cell, "nwell", chain.diffusion.left - 0.18, chain.diffusion.bottom - 0.18, 12.0, BLOCK_TAP[1])
    rect(cell, "nwell", 12.0 - 0.1, SINK_TAP[1] + 0.13, RIGHT + 0.08, TOP + 0.08)

    # vdda: bottom rail to the top rail, and the block tap onto it
    trunk(cell, VDDA_X, middle(BOTTOM_TAP), middle(TOP_TAP), NARROW)
    for y in (middle(BOTTOM_TAP), middle(TOP_TAP), BLOCK_SUPPLY_Y):
        via(cell, VDDA_X, y, "met1", "met2")
    x = BLOCK_TAP_END - 0.4
    mcon(cell, x, BLOCK_SUPPLY_Y)
    line(cell, x, VDDA_X, BLOCK_SUPPLY_Y)

    # vssa: bottom rail to the sink tap, past the rest row's vssa ends
    trunk(cell, VSSA_X, middle(VSSA_TAP), middle(SINK_TAP), NARROW)
    via(cell, VSSA_X, middle(VSSA_TAP), "met1", "met2")
    via(cell, VSSA_X, middle(SINK_TAP), "li1", "met2")


def wire_fold(cell, groups, fold_x):
    """vdda, fold, pbias and the dummy gates of the fold row, and XMcas."""
    row, cascode = groups["fold"]
    regions = row.terminals
    gates = row.gates
    tap_top = BOTTOM_TAP[1] - 0.12

    # sources and the outer regions to the bottom tap, drains onto the fold line
    for i, terminal in enumerate(regions):
        if i % 2 == 0 and i not in (0, 10):
            mcon(cell, terminal.center().x, FOLD_LINE_Y)
        else:
            li(cell, terminal.left, tap_top, terminal.right, terminal.bottom)
    source = cascode.terminals[0]
    mcon(cell, source.center().x, FOLD_LINE_Y)
    line(cell, fold_x, source.center().x, FOLD_LINE_Y)

    # dummy gates: pads below, down to the tap
    for gate in (gates[0], gates[-1]):
        pad = gate_pad(cell, "pfet", gate, row.diffusion.bottom, -1)
        li(cell, pad.left, tap_top, pad.right, pad.bottom)

    # pbias: the real gates joined by a poly bar above, with a licon over each gate
    real = gates[1:-1]
    low = row.diffusion.top + 0.155
    high = row.diffusion.top + 0.485
    rect(cell, "poly", real[0].left, low, real[-1].right, high)
    for gate in real:
        rect(cell, "poly", gate.left, gate.top - 0.01, gate.right, low + 0.01)
        x = gate.center().x
        contact = row.diffusion.top + 0.235
        rect(cell, "licon", x - 0.085, contact, x + 0.085, contact + CONTACT)
        li(cell, x - 0.085, low, x + 0.085, high)
        mcon(cell, x, PBIAS_LINE_Y)
    rect(cell, "npc", real[0].center().x - 0.185, low - 0.02, real[-1].center().x + 0.185, high + 0.02)
    line(cell, real[0].center().x, real[-1].center().x, PBIAS_LINE_Y)

    # XMcas's gate pad below, for the low cascode line
    return gate_pad(cell, "pfet", cascode.gates[0], cascode.diffusion.bottom, -1)


def gate_pad(cell, kind, gate, edge, side):
    """Licon on a vertical gate bar beyond the diffusion edge at y = edge; returns the li1."""
    spacing = {"nfet": 0.19, "pfet": 0.235}[kind]
    x = gate.center().x
    near = edge + side * spacing
    far = near + side * CONTACT
    low, high = sorted((near, far))
    rect(cell, "poly", min(x - 0.135, gate.left), min(low - 0.08, edge), max(x + 0.135, gate.right),
         max(high + 0.08, edge))
    rect(cell, "licon", x - 0.085, low, x + 0.085, high)
    rect(cell, "npc", x - 0.085 - NPC_ENCLOSURE, low - NPC_ENCLOSURE, x + 0.085 + NPC_ENCLOSURE, high + NPC_ENCLOSURE)
    return li(cell, x - 0.085, low - LI_ENCLOSURE, x + 0.085, high + LI_ENCLOSURE)


def wire_input(cell, groups):
    """XMin: sources to the vssa rail, drain down to the fold line, gates on in."""
    fingers, pads = groups["input"]
    rail_top = VSSA_TAP[1] - 0.12
    for finger in fingers:
        source = finger.terminals[0]
        li(cell, source.left, rail_top, source.right, source.bottom)

    # each drain straight down to the fold line, clear of the feedback plate above
    xs = [finger.terminals[1].center().x for finger in fingers]
    for x in xs:
        via(cell, x, FOLD_DROP_Y, "li1", "met2")
        trunk(cell, x, FOLD_LINE_Y, FOLD_DROP_Y, SIGNAL)
        via(cell, x, FOLD_LINE_Y, "met1", "met2")
    return pads, xs[0]


def wire_pair(cell, groups):
    """The pair row's sources, drains and gates, and XMlevel."""
    row = groups["pair"]
    units = row.units
    level, level_pads = groups["level"]
    sources = [unit.terminals[0] for unit in units]
    drains = [unit.terminals[1] for unit in units]

    # tail on the sources of the first five, sense_tail on the last two
    bridge(cell, sources[0], sources[4])
    bridge(cell, sources[5], sources[6])

    # pair_drain on XMpair1 to 3 and XMbalance, up into XMlevel's source
    bridge(cell, drains[1], drains[4])
    level_source = level.terminals[0]
    li(cell, level_source.left, drains[4].bottom, level_source.right, level_source.top)

    # XMlevel's drain and gate to the block tap
    tap_bottom = BLOCK_TAP[0] + 0.12
    stub(cell, level.terminals[1], tap_bottom)
    for pad in level_pads:
        li(cell, pad.left, pad.top, pad.right, tap_bottom)

    # dummies to the vssa rail
    for tie in row.dummies:
        li(cell, tie.left, VSSA_TAP[1] - 0.12, tie.right, tie.bottom)

    # vref: both B contacts down to the vref line, and the trunk to the bottom edge
    for contact in row.contacts["B"]:
        li(cell, contact.left, VREF_LINE_Y - 0.085, contact.right, contact.top)
        mcon(cell, contact.center().x, VREF_LINE_Y)
    first, last = row.contacts["B"][0].center().x, row.contacts["B"][-1].center().x
    line(cell, first, last, VREF_LINE_Y)
    via(cell, last, VREF_LINE_Y, "met1", "met2")
    trunk(cell, last, 0.15, VREF_LINE_Y)
    label(cell, "met2", last, 0.15, "vref")

    # vout: the pair's A contacts joined on met1 and dropped from the spine; the sense unit's own drop
    pair_contacts = row.contacts["A"][:2]
    for contact in pair_contacts:
        mcon(cell, contact.center().x, VOUT_LINE_Y)
    x1, x2 = (c.center().x for c in pair_contacts)
    line(cell, x1, x2, VOUT_LINE_Y)
    x = (x1 + x2) / 2
    via(cell, x, DROP_Y, "met1", "met4")
    rect(cell, "met1", x - 0.16, DROP_Y, x + 0.16, VOUT_LINE_Y)
    sense = row.contacts["A"][2]
    li(cell, sense.left, DROP_Y - 0.085, sense.right, sense.top)
    via(cell, sense.center().x, DROP_Y, "li1", "met4")
    drops = [x, sense.center().x]

    # tail up through the gap after XMreturn to the tail line
    x = snap((units[0].diffusion.right + units[1].diffusion.left) / 2)
    li(cell, x - 0.085, sources[0].bottom, x + 0.085, TAIL_LINE_Y + 0.085)
    mcon(cell, x, TAIL_LINE_Y)
    tail_x = x

    # sense_tail up through the gap between the sense units; svrl and svl from the drains
    x = snap((units[5].diffusion.right + units[6].diffusion.left) / 2)
    y = drains[5].center().y
    li(cell, x - 0.085, sources[5].bottom, x + 0.085, drains[5].top)
    via(cell, x, y, "li1", "met2")
    outputs = []
    for drain in (drains[5], drains[6]):
        via(cell, drain.center().x, y, "li1", "met2")
        outputs.append(drain.center().x)
    return x, tail_x, drains[0].center(), outputs, drops


def wire_in(cell, groups, pads, return_drain):
    """in: the left edge, the feedback plate, XMin's gates, XMreturn and XMsource1."""
    source = groups["block"][0]
    first = source.units[0].terminals[0]

    # in line from the left edge to XMreturn's drain
    x, y = return_drain.x, return_drain.y
    via(cell, x, y, "li1", "met2")
    trunk(cell, x, y, IN_Y, SIGNAL)
    hwire(cell, "met2", 0.0, x + SIGNAL / 2, IN_Y, SIGNAL)
    label(cell, "met2", 0.1, IN_Y, "in")

    # feedback plate through a tongue of met3 at the left edge
    px, py = IN_PLATE_VIA
    via(cell, px, py, "met2", "met3")
    trunk(cell, px, py, IN_Y, SIGNAL)

    # XMin's gates at the second finger's left pad, and XMsource1's drain
    pad = pads[2]
    assert abs(pad.center().x - IN_X) < 0.01
    via(cell, IN_X, pad.center().y, "li1", "met2")
    trunk(cell, IN_X, IN_Y, pad.center().y, SIGNAL)
    sx, sy = centre(first)
    via(cell, sx, sy, "li1", "met2")
    trunk(cell, IN_X, pad.center().y, 7.6, SIGNAL)
    run(cell, sx, IN_X, 7.6, SIGNAL)
    trunk(cell, sx, 7.6, sy, SIGNAL)


def wire_block(cell, groups):
    """The block's stacks, the feed, the chain, and their nets."""
    source, feed, feed_contact, chain, chain_contacts = groups["block"]
    s1, d1, d2, s2, s3, d3 = source.units
    top = TOP_TAP[0] + 0.12
    bottom = BLOCK_TAP[1] - 0.12

    def lower(unit):
        return unit.terminals[0]

    def upper(unit):
        return unit.terminals[1]

    # return source: S3 from vdda, S2, S1 onto in
    stub(cell, upper(s3), top)
    bridge(cell, lower(s3), lower(s2))
    for unit in (s1, s2):
        mcon(cell, upper(unit).center().x, upper(unit).center().y)
    line(cell, upper(s1).center().x, upper(s2).center().x, upper(s1).center().y)

    # diode: D3 from vdda, D2, D1 onto source_gate at the right tie
    stub(cell, upper(d3), top)
    for unit in (d2, d3):
        mcon(cell, lower(unit).center().x, lower(unit).center().y)
    line(cell, lower(d2).center().x, lower(d3).center().x, lower(d2).center().y)
    bridge(cell, upper(d1), upper(d2))
    tie = source.gate_contacts[1]
    x, y = centre(lower(d1))
    via(cell, x, y, "li1", "met2")
    via(cell, tie.center().x, y, "li1", "met2")
    run(cell, x, tie.center().x, y, SIGNAL)

    # source_gate line from the right tie to the rest row and the restore sink
    mcon(cell, tie.center().x, SOURCE_GATE_Y)

    # feed: F1 from vdda at the block tap, F2, F3, F4 onto restore_ref
    f4, f3, f2, f1 = feed.units
    stub(cell, lower(f1), bottom)
    bridge(cell, upper(f1), upper(f2))
    bridge(cell, lower(f2), lower(f3))
    bridge(cell, upper(f3), upper(f4))
    x, y = centre(lower(f4))
    via(cell, x, y, "li1", "met2")
    trunk(cell, x, RR_LOW_VIA_Y, y, NARROW)

    # pbias from the fold row's bar up to the feed contact, and the port
    y = feed_contact.bottom + 0.3
    via(cell, PBIAS_X, y, "li1", "met2")
    via(cell, PBIAS_X, PBIAS_LINE_Y, "met1", "met2")
    trunk(cell, PBIAS_X, 0.15, y)
    label(cell, "met2", PBIAS_X, 0.15, "pbias")

    # chain: vdda at the top, both gates and the bottom on cascode
    stub(cell, chain.terminals[2], top)
    low, high = chain_contacts
    base = chain.terminals[0]
    li(cell, base.left, base.bottom, low.right, base.top)
    li(cell, low.left, base.bottom, low.right, high.top)
    mcon(cell, low.center().x, CASCODE_LINE_Y)
    return low.center().x, tie.center().x


def wire_tail(cell, groups, tail_x, cascode_x):
    """Tail stack, cascode sink and output load, and nbias."""
    row = groups["tail"]
    t1, t2, t3, t4, c1, c2, l1, l2 = row.units
    rail = VSSA_TAP[1] - 0.12

    def lower(unit):
        return unit.terminals[0]

    def upper(unit):
        return unit.terminals[1]

    # tail: T1's bottom up over its gate to the tail line
    x = lower(t1).center().x
    stub(cell, lower(t1), TAIL_LINE_Y + 0.085)
    mcon(cell, x, TAIL_LINE_Y)
    line(cell, tail_x, x, TAIL_LINE_Y)
    bridge(cell, upper(t1), upper(t2))
    bridge(cell, lower(t2), lower(t3))
    bridge(cell, upper(t3), upper(t4))
    stub(cell, lower(t4), rail)

    # cascode sink: C1's bottom up to the cascode line, C2 to vssa
    x = lower(c1).center().x
    stub(cell, lower(c1), CASCODE_LINE_Y + 0.085)
    mcon(cell, x, CASCODE_LINE_Y)
    line(cell, cascode_x, x, CASCODE_LINE_Y)
    bridge(cell, upper(c1), upper(c2))
    stub(cell, lower(c2), rail)
    cascode_drop = x

    # loads: drains at the bottom straight onto the spine, sources to the vssa trunk
    bridge(cell, lower(l1), lower(l2))
    x, y = centre(lower(l1))
    via(cell, x, y, "li1", "met4")
    load_drop = x
    bridge(cell, upper(l1), upper(l2))
    x, y = centre(upper(l2))
    mcon(cell, x, y)
    line(cell, VSSA_X, x, y)
    via(cell, VSSA_X, y, "met1", "met2")

    # nbias from the bottom edge to the right ties of both nbias rows
    tie = row.gate_contacts[1]
    rest_tie = groups["rest"].gate_contacts[1]
    trunk(cell, NBIAS_X, 0.15, NBIAS_TURN_Y)
    run(cell, NBIAS_X, NBIAS_EDGE_X, NBIAS_TURN_Y)
    y = rest_tie.center().y
    trunk(cell, NBIAS_EDGE_X, NBIAS_TURN_Y, y)
    for box in (tie, rest_tie):
        via(cell, NBIAS_EDGE_X, box.center().y, "li1", "met2")
    label(cell, "met2", NBIAS_X, 0.15, "nbias")
    return cascode_drop, load_drop


def wire_cascode(cell, groups, cascode_drop, pad):
    """cascode from XMcbsink1 down to XMcas's gate."""
    via(cell, cascode_drop, CASCODE_LINE_Y, "met1", "met2")
    trunk(cell, cascode_drop, CASCODE_LOW_Y, CASCODE_LINE_Y, NARROW)
    via(cell, cascode_drop, CASCODE_LOW_Y, "met1", "met2")
    x = pad.center().x
    mcon(cell, x, CASCODE_LOW_Y)
    line(cell, cascode_drop, x, CASCODE_LOW_Y)


def wire_vout(cell, groups):
    """XMcas's drain to the spine and to the right edge."""
    _, cascode = groups["fold"]
    drain = cascode.terminals[1]
    x = drain.center().x
    via(cell, x, VOUT_PORT_Y, "li1", "met4")
    run(cell, x, RIGHT - 0.16, VOUT_PORT_Y)
    label(cell, "met2", RIGHT - 0.15, VOUT_PORT_Y, "vout")
    return x


def wire_rest(cell, groups, sense_tail_x):
    """Sense tail stack from sense_tail to vssa, rest stack from vssa to source_gate."""
    row = groups["rest"]
    units = row.units
    sense = units[:10]
    rest = units[10:][::-1]

    def lower(unit):
        return unit.terminals[0]

    def upper(unit):
        return unit.terminals[1]

    # sense tail: S1 at the left, sense_tail on its bottom
    for i in range(9):
        first, second = sense[i], sense[i + 1]
        if i % 2 == 0:
            bridge(cell, upper(first), upper(second))
        else:
            bridge(cell, lower(first), lower(second))
    x, y = centre(lower(sense[0]))
    mcon(cell, x, y)
    trunk(cell, sense_tail_x, INPUT_Y + 1.435, SENSE_TAIL_Y, SIGNAL)
    via(cell, sense_tail_x, SENSE_TAIL_Y, "met1", "met2")
    line(cell, sense_tail_x, x, SENSE_TAIL_Y)
    column(cell, x, SENSE_TAIL_Y, y)

    # rest: R1 at the right end, source_gate on its top; R8 next to S10
    for i in range(7):
        first, second = rest[i], rest[i + 1]
        if i % 2 == 0:
            bridge(cell, lower(first), lower(second))
        else:
            bridge(cell, upper(first), upper(second))

    # vssa ends of both stacks onto the vssa trunk
    for terminal in (lower(sense[9]), upper(rest[7])):
        x, y = centre(terminal)
        mcon(cell, x, y)
        line(cell, x, VSSA_X, y)
        via(cell, VSSA_X, y, "met1", "met2")

    # source_gate: R1's top down to the source_gate line
    x = upper(rest[0]).center().x
    stub(cell, upper(rest[0]), SOURCE_GATE_Y - 0.085)
    mcon(cell, x, SOURCE_GATE_Y)
    return upper(rest[0])


def wire_sink(cell, groups):
    """Sense sinks: sources to the tap, drains to the ties on each side of XMsense_sink."""
    row = groups["sink"]
    units = row.units
    left, right = row.gate_contacts
    for unit in units:
        stub(cell, unit.terminals[1], SINK_TAP[0] + 0.12)
    li(cell, left.left, units[0].terminals[0].bottom, units[3].terminals[0].right, units[0].terminals[0].top)
    li(cell, units[5].terminals[0].left, units[5].terminals[0].bottom, right.right, units[5].terminals[0].top)

    # XMsense_sink's drain up over its gate to the restore line
    copy = units[4].terminals[0]
    stub(cell, copy, RESTORE_LINE_Y + 0.085)
    return copy.center().x, right


def wire_restore(cell, groups):
    """Restore reference diodes and the restore sink."""
    row = groups["restore"]
    first, second, sink = row.units
    for unit in row.units:
        stub(cell, unit.terminals[1], SINK_TAP[0] + 0.12)

    # diodes: drains joined and tied to their gate contact, restore_ref out to the plate
    bridge(cell, first.terminals[0], second.terminals[0])
    contact = row.contacts["A"][0]
    li(cell, contact.left, first.terminals[0].bottom, contact.right, RR_LINE_Y + 0.085)
    mcon(cell, contact.center().x, RR_LINE_Y)
    line(cell, contact.center().x, RR_SIDE_X, RR_LINE_Y)
    via(cell, RR_SIDE_X, RR_LINE_Y, "met1", "met3")

    # XMrestore: drain straight down onto XMrest1's top, gate on the restore line
    drain = sink.terminals[0]
    r1_top = groups["rest"].units[17].terminals[1]
    assert abs(drain.left - r1_top.left) < 0.01
    li(cell, r1_top.left, r1_top.bottom, r1_top.right, drain.top)
    gate = row.contacts["B"][0]
    li(cell, gate.left, gate.bottom, gate.right, RESTORE_LINE_Y + 0.085)
    mcon(cell, gate.center().x, RESTORE_LINE_Y)
    return gate.center().x


def wire_load(cell, groups, restore_x):
    """Sense loads: sources to the top tap, drains to the ties on each side of the copy."""
    row = groups["load"]
    units = row.units
    left, right = row.gate_contacts
    for unit in units:
        stub(cell, unit.terminals[1], TOP_TAP[0] + 0.12)
    li(cell, left.left, units[0].terminals[0].bottom, units[3].terminals[0].right, units[0].terminals[0].top)
    li(cell, units[5].terminals[0].left, units[5].terminals[0].bottom, right.right, units[5].terminals[0].top)

    # XMsense_vout_copy's drain up over its gate, then down on met2 to the restore line
    copy = units[4].terminals[0]
    x = copy.center().x
    assert abs(x - restore_x) < 0.01
    stub(cell, copy, COPY_UP_Y + 0.085)
    via(cell, x, COPY_UP_Y, "li1", "met2")
    trunk(cell, x, RESTORE_LINE_Y, COPY_UP_Y, SIGNAL)
    via(cell, x, RESTORE_LINE_Y, "li1", "met2")

    # svl on the left tie
    mcon(cell, left.center().x, SVL_Y)
    return left.center().x


def wire_vref_pair(cell, groups, sink_tie):
    """XMsense_vref_load as a diode onto svrl, XMsense_vref_copy onto sense_sink."""
    row, contact = groups["vref_pair"]
    diode_unit, copy_unit = row.units
    for unit in row.units:
        stub(cell, unit.terminals[1], TOP_TAP[0] + 0.12)
    drain = diode_unit.terminals[0]
    li(cell, contact.left, drain.bottom, drain.right, drain.top)
    li(cell, contact.left, SVRL_Y - 0.085, contact.right, contact.top)
    mcon(cell, contact.center().x, SVRL_Y)

    # sense_sink down to the sink row's right tie
    x, y = centre(copy_unit.terminals[0])
    via(cell, x, y, "li1", "met2")
    trunk(cell, x, SINK_LINE_Y, y, SIGNAL)
    tie_x = sink_tie.center().x
    run(cell, tie_x, x, SINK_LINE_Y, SIGNAL)
    via(cell, tie_x, SINK_LINE_Y, "li1", "met2")
    return contact.center().x


def wire_sense_outputs(cell, outputs, svrl_x, svl_x):
    """svrl and svl from the sense pair's drains up to the top rows."""
    svrl, svl = outputs
    for x, y, end in ((svrl, SVRL_Y, svrl_x), (svl, SVL_Y, svl_x)):
        trunk(cell, x, INPUT_Y + 1.435, y, SIGNAL)
        via(cell, x, y, "met1", "met2")
        line(cell, x, end, y)


def wire_plates(cell, groups, restore_x, spine_end, drops):
    """The capacitors' plates: vout spine, restore exit, restore_ref tongue."""
    top, bottom = mim(cell, *FEEDBACK)
    restore_top, restore_bottom = mim(cell, *RESTORE)

    # vout spine on met4 from the feedback top plate to XMcas
    x = spine_end
    half = SPINE_WIDTH / 2
    rect(cell, "met4", top.right - 0.3, SPINE_Y - half, x + half, SPINE_Y + half)
    rect(cell, "met4", x - half, VOUT_PORT_Y - 0.25, x + half, SPINE_Y + half)
    rect(cell, "met4", top.right - 0.3, SPINE_Y - half, top.right, top.bottom + 0.1)
    for drop in drops:
        rect(cell, "met4", drop - half, SPINE_Y - half, drop + half, DROP_Y)

    # restore from the top plate out to the left of the capm, onto the restore line
    ex, ey = RESTORE_EXIT
    rect(cell, "met4", ex - 0.25, ey - 0.25, restore_top.left + 0.5, ey + 0.25)
    via(cell, ex, ey, "met1", "met4")
    line(cell, ex, restore_x, ey)

    # restore_ref from the bottom plate down to the feed's end
    x = groups["block"][1].units[0].terminals[0].center().x
    via(cell, x, RR_LOW_VIA_Y, "met2", "met3")


def merge(cell, name, space, other=None):
    """Close every gap of a layer under its spacing rule, keeping clear of `other`."""
    layout = cell.layout()
    index = layout.layer(*LAYERS[name])
    region = db.Region(cell.shapes(index))
    grow = int(round(space / 2 / DBU)) + 1
    merged = region.sized(grow, grow, 2).sized(-grow, -grow, 2).merged()
    if other:
        merged -= db.Region(cell.shapes(layout.layer(*LAYERS[other])))
    cell.shapes(index).clear()
    cell.shapes(index).insert(merged)


def merge_npc(cell):
    """Fill the box around npc pieces closer than the kit's 0.27 um spacing."""
    index = cell.layout().layer(*LAYERS["npc"])
    region = db.Region(cell.shapes(index)).merged()
    grow = int(round(0.135 / DBU)) + 1
    result = region.dup()
    for cluster in region.sized(grow).merged().each():
        parts = region.interacting(db.Region(cluster))
        if parts.count() > 1:
            result.insert(parts.bbox())
    cell.shapes(index).clear()
    cell.shapes(index).insert(result.merged())


def draw_groups(cell):
    groups = {}
    groups["fold"] = draw_fold(cell)
    groups["input"] = draw_input(cell)
    groups["pair"] = draw_pair(cell)
    groups["level"] = draw_level(cell)
    groups["block"] = draw_block(cell)
    groups["tail"] = draw_tail(cell)
    groups["rest"] = draw_rest(cell)
    groups["sink"] = draw_sink(cell)
    groups["restore"] = draw_restore(cell)
    groups["load"] = draw_load(cell)
    groups["vref_pair"] = draw_vref_pair(cell)
    return groups


def draw_csa(layout):
    cell = layout.create_cell("csa")
    groups = draw_groups(cell)
    wire_supplies(cell, groups)

    # fast nodes first: fold, in, the pair row, vout's drops
    pads, fold_x = wire_input(cell, groups)
    cascode_pad = wire_fold(cell, groups, fold_x)
    sense_tail_x, tail_x, return_drain, sense_drains, drops = wire_pair(cell, groups)
    wire_in(cell, groups, pads, return_drain)
    spine_end = wire_vout(cell, groups)

    # bias stacks and the cascode line
    cascode_x, tie_x = wire_block(cell, groups)
    cascode_drop, load_drop = wire_tail(cell, groups, tail_x, cascode_x)
    wire_cascode(cell, groups, cascode_drop, cascode_pad)
    r1_top = wire_rest(cell, groups, sense_tail_x)
    line(cell, tie_x, r1_top.center().x, SOURCE_GATE_Y)

    # restore loop
    restore_x, sink_tie = wire_sink(cell, groups)
    restore_gate_x = wire_restore(cell, groups)
    svl_x = wire_load(cell, groups, restore_x)
    svrl_x = wire_vref_pair(cell, groups, sink_tie)
    wire_sense_outputs(cell, sense_drains, svrl_x, svl_x)

    # capacitors, then the implant and npc gaps
    wire_plates(cell, groups, restore_gate_x, spine_end, drops + [load_drop])
    merge_npc(cell)
    merge(cell, "nsdm", 0.38, "psdm")
    merge(cell, "psdm", 0.38, "nsdm")
    return cell


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/csa.gds"
    layout = db.Layout()
    layout.dbu = DBU
    draw_csa(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")
