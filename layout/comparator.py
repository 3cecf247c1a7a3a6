# Comparator leaf layout

import os
import sys

import klayout.db as db

from devices import (CONTACT, DBU, LI_ENCLOSURE, NPC_ENCLOSURE, diode, gate_bridge, gate_head, hwire, label,
                     mim, mos, rect, side_contact, split_row, tap, tied_row, turned, unit_row, via, vwire)

MET1 = 0.29
MET2 = 0.3

# the narrowest met2 for the nets whose load sets the comparator's speed
SIGNAL = 0.14

# outline
RIGHT = 28.1
TOP = 32.2

# tap rows
BOTTOM_TAP = (0.0, 0.41)
LEFT_TAP = (0.1, 0.51)
FILTER_TAP = (5.56, 5.97)
SOURCE_TAP = (6.55, 6.96)
MIRROR_TAP = (10.6, 11.01)
CLUSTER_TAP = (15.35, 15.76)
MIDDLE_TAP = (22.6, 23.01)
TOP_TAP = (28.13, 28.54)
LOGIC_TAP = (31.72, 32.13)

# tail and filter pair columns, turned so that their units stack upwards
COLUMN_Y = 1.05
TAIL_X = 0.78
FILTER_X = 8.71

# filter bias rows, the upper one half a pitch to the right
BIAS_X = 14.35
BIAS_Y = (0.68, 3.71)
BIAS_SHIFT = 0.345

# filter bias units: d filter diode, t filter tail, s limit sink and r XMarm_leak; the upper
# row is the lower one turned about the block's centre, with a limit sink for XMarm_leak
LOWER_ORDER = "dtdsdtddtddtddtdr"
UPPER_ORDER = "sdtddtddtddtdsdtd"

# filter bias buses between the rows
BIAS_BUS = {"d": 2.5, "t": 2.985, "s": 3.47}

# stage 1 pair under its mirror, both centred on x = 9.1
MIRROR = (6.0, 19.75)
PAIR = (6.375, 16.85)
VOUT_PAD = 6.135
VBL_PAD = 12.065

# decision cluster left of the pair: cascode and amplifier below the decision bus, follower,
# clamp and XMhysteresis_on above it
CASCODE = (0.15, 16.03)
AMPLIFIER = (2.6, 16.03)
LEVEL_N = (3.7, 16.35)
HYSTERESIS_ON = (0.9, 18.82)
CLAMP = (2.25, 18.82)
FOLLOWER = (3.6, 18.82)
DECISION_Y = 18.3

# XMlimit beside the pair's vout pad, XMhysteresis_off above the cluster
LIMIT = (5.55, 15.37)
HYSTERESIS_OFF = (4.1, 20.95)

# hold switches beside the filter switches, the limiter bias right of them
HOLD_X = 17.9
CHAIN = (19.4, 6.3)
LIMIT_PAIR = (19.45, 7.6)

# filter switches beside the filter pair
SWITCH_X = 14.6
SWITCH_N_Y = 6.4
SWITCH_P_Y = 9.25

# PMOS groups under the top rail
PMOS_TOP = 27.86
LOCAL_X = 0.6
MIRROR_X = 14.775
SOURCE_GAP = 0.83

# logic band: PMOS on the top rail's taps, NMOS under the logic tap
LOGIC_X = 8.765
LOGIC_P_Y = 28.81
LOGIC_N_TOP = 31.45

# met2 trunks
SUM_X = 2.075
VREF_X = 0.3
VOUT_X = VOUT_PAD
TAIL_X2 = 7.6
LOCAL_X2 = 5.215
DRIVE_X = 4.395
LEVEL_X = 13.2
VBL_X = 11.45
VDDA_X = 8.45
FILTER_IN_X = 10.7
FILTER_TAIL_X = 13.145
FILTER_LOAD_X = 15.65
LIMIT_GATE_X = 20.835
PRECHARGE_CHAIN_X = 21.23
VREF_CHAIN_X = 19.15
HOLD_IN_X = 18.11
FILTER_OUT_X = 17.45
VREF_SWITCH_X = 14.335
PRECHARGE_TRUNK_X = 25.7
PRECHARGE_N_TRUNK_X = 24.6
STARTUP_DOWN_X = 10.05
ARMED_N_X = 19.4
STARTUP_X = 18.6
VSSA_X = 22.7
TIE_X = 13.1
LEVEL_TRUNK_X = 3.91
LIMIT_X = 14.2
MIRROR_TAP_X = 21.9
SOURCE_TAP_X = 23.75
HYSTERESIS_X = 1.835

# met1 lines
NBIAS_Y = 0.775
VBL_Y = 8.94
FILTER_IN_Y = 6.5
VREF_Y = 9.55
LOCAL_Y = 13.3
TAIL_Y = 11.7
VREF_PORT_Y = 16.1
LIMIT_GATE_Y = 15.095
LIMIT_MIRROR_Y = 7.8
FILTER_LOAD_Y = 4.05
TAIL_PAIR_Y = 17.2
LOAD_Y = 19.525
HYSTERESIS_Y = 21.885
LOCAL_STRAP_Y = 22.3
DRIVE_Y = 20.245
AMPLIFIER_DRAIN_Y = 17.7
SUM_Y = 16.45
LEVEL_Y = 20.68
FILTER_OUT_Y = 10.45
PRECHARGE_UB_Y = 8.3
PRECHARGE_N_UB_Y = 10.0
STARTUP_UB_Y = 7.0
STARTUP_CROSS_Y = 16.0
FILTER_IN_TOP_Y = 15.58
HOLD_IN_TOP_Y = 10.45
ARMED_N_Y = 27.2
STARTUP_Y = 27.2
PBIAS_Y = 24.5

# capacitors: capm lower left, width and length
BASELINE = (5.9, 0.5, 22, 23)
DRIVE_CAP = (1.0, 24.4, 2.5, 2.5)
PLATE_VIAS = (9.0, 12.0, 16.0, 20.0, 26.0)
VBL_EXIT = (4.25, 8.94)
DRIVE_EXIT = (5.15, 25.65)

# logic band met1 tracks
TRACKS = (29.02, 29.55, 30.175, 30.755, 31.24)


def middle(span):
    return (span[0] + span[1]) / 2


def mcon(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def li(cell, x1, y1, x2, y2):
    return rect(cell, "li1", x1, y1, x2, y2)


def stub(cell, terminal, y):
    """li1 from the middle of a terminal strip to height y."""
    x = terminal.center().x
    return li(cell, x - 0.085, min(y, terminal.bottom), x + 0.085, max(y, terminal.top))


def reach(cell, terminal, x):
    """li1 from a terminal strip sideways to x, as tall as the strip."""
    return li(cell, min(x, terminal.left), terminal.bottom, max(x, terminal.right), terminal.top)


def line(cell, x1, x2, y):
    """met1 line, wide enough for an mcon or a via at each end."""
    return hwire(cell, "met1", min(x1, x2) - 0.16, max(x1, x2) + 0.16, y, 0.23)


def trunk(cell, x, y1, y2, width=MET2):
    return vwire(cell, "met2", x, min(y1, y2) - 0.16, max(y1, y2) + 0.16, width)


def port(cell, metal, x, y, name):
    label(cell, metal, x, y, name)


def single(cell, kind, x, y, w, l, side=1):
    """One transistor at R90, its gate contacted beside it on the left (-1) or right (1)."""
    device = mos(cell, kind, x, y, w, l, orient="R90")
    edge = device.diffusion.right if side > 0 else device.diffusion.left
    return device, side_contact(cell, kind, device.gates[0], edge, side)


def gate_pad(cell, kind, gate, edge, side):
    """Licon on a vertical gate bar beyond the diffusion edge at y = edge, above (1) or below (-1).

    The licon keeps to the source side of a short gate, so that a drain strip can pass
    on li1 beside it. Returns the li1 pad.
    """
    spacing = {"nfet": 0.19, "pfet": 0.235}[kind]
    centre = min(gate.center().x, gate.right - 0.195)
    left, right = centre - CONTACT / 2, centre + CONTACT / 2
    near = edge + side * spacing
    far = near + side * CONTACT
    low, high = sorted((near, far))
    rect(cell, "poly", min(left - 0.05, gate.left), min(low - 0.08, edge), max(right + 0.05, gate.right),
         max(high + 0.08, edge))
    rect(cell, "licon", left, low, right, high)
    rect(cell, "npc", left - NPC_ENCLOSURE, low - NPC_ENCLOSURE, right + NPC_ENCLOSURE, high + NPC_ENCLOSURE)
    return rect(cell, "li1", left, low - LI_ENCLOSURE, right, high + LI_ENCLOSURE)


def chain(cell, kind, x, y, w, lengths, pads):
    """Transistors in series on one diffusion at R0, each gate with its own pad.

    `pads` gives each gate's side, above (1) or below (-1). Returns the device and
    the pads.
    """
    device = mos(cell, kind, x, y, w, lengths[0], lengths=lengths)
    box = device.diffusion
    return device, [gate_pad(cell, kind, gate, box.top if side > 0 else box.bottom, side)
                    for gate, side in zip(device.gates, pads)]


def draw_filter_pair(cell):
    """XMfilter_input1 and 2 (A) outside XMfilter_output1 and 2 (B), with narrow dummies."""
    return turned(cell, "R90", FILTER_X, COLUMN_Y,
                  lambda scratch: split_row(scratch, "nfet", 0, 0, 2, 4, "ABBA", implant=False, dummy_width=0.42))


def draw_pair(cell):
    """XMinput (A) and XMbaseline (B) as four w=2 fingers on one diffusion in ABBA order.

    From the left the terminals are load, tail, decision, tail and load. The B gates are
    joined above the diffusion and the A gates below it, each to a pad at one end.
    """
    device = mos(cell, "nfet", PAIR[0], PAIR[1], 2, 1, gates=4)
    baseline = gate_bridge(cell, device, [1, 2], 1, VBL_PAD)
    inputs = gate_bridge(cell, device, [0, 3], -1, VOUT_PAD)
    return device, inputs, baseline


def draw_cluster(cell):
    """The stage 2 devices on the decision node, left of the pair.

    XMcascode and XMamplifier stand below the decision bus, XMhysteresis_on, XMclamp and
    XMfollower above it, each with its decision terminal or gate next to the bus.
    """
    devices = {}

    # cascode, two fingers around one drain, gates joined above
    cascode = mos(cell, "nfet", CASCODE[0], CASCODE[1], 2, 0.5, gates=2)
    devices["cascode"] = (cascode, gate_head(cell, cascode, 1))

    # amplifier, its gate run up to a pad clear of the source and drain strips
    amplifier = mos(cell, "nfet", AMPLIFIER[0], AMPLIFIER[1], 2, 0.15)
    gate = amplifier.gates[0]
    x = gate.center().x
    low = amplifier.diffusion.top + 0.27
    rect(cell, "poly", gate.left, gate.top, gate.right, low)
    rect(cell, "poly", x - CONTACT / 2 - 0.05, low - 0.08, x + CONTACT / 2 + 0.05, low + CONTACT + 0.08)
    rect(cell, "licon", x - CONTACT / 2, low, x + CONTACT / 2, low + CONTACT)
    rect(cell, "npc", x - CONTACT / 2 - NPC_ENCLOSURE, low - NPC_ENCLOSURE, x + CONTACT / 2 + NPC_ENCLOSURE,
         low + CONTACT + NPC_ENCLOSURE)
    pad = rect(cell, "li1", x - CONTACT / 2, DECISION_Y - 0.085, x + CONTACT / 2, low + CONTACT + LI_ENCLOSURE)
    devices["amplifier"] = (amplifier, pad)

    # follower, two w=1 fingers around one source, gates joined above to a pad at the left
    follower = mos(cell, "nfet", FOLLOWER[0], FOLLOWER[1], 1, 0.5, gates=2)
    devices["follower"] = (follower, gate_bridge(cell, follower, [0, 1], 1, FOLLOWER[0] - 0.35))

    # clamp: decision, gate, drive from the left; its gate runs down onto the amplifier's pad
    clamp = mos(cell, "nfet", CLAMP[0], CLAMP[1], 0.42, 0.5)
    pad = devices["amplifier"][1]
    gate = clamp.gates[0]
    rect(cell, "poly", pad.left - 0.05, pad.top - LI_ENCLOSURE, gate.right, gate.bottom)
    devices["clamp"] = (clamp, pad)

    # XMhysteresis_on: decision, gate, hysteresis from the left; gate pad above
    switch = mos(cell, "nfet", HYSTERESIS_ON[0], HYSTERESIS_ON[1], 0.42, 0.5)
    devices["hysteresis_on"] = (switch, gate_pad(cell, "nfet", switch.gates[0], switch.diffusion.top, 1))

    rect(cell, "nsdm", CASCODE[0] - 0.125, CASCODE[1] - 0.125, FOLLOWER[0] + 1.87 + 0.125,
         FOLLOWER[1] + 1 + 0.125)
    return devices


def draw_limit(cell):
    """XMlimit beside the vout pad: vout, gate and filter_in from the left, gate pad below."""
    device = mos(cell, "nfet", LIMIT[0], LIMIT[1], 0.42, 1)
    return device, gate_pad(cell, "nfet", device.gates[0], device.diffusion.bottom, -1)


def draw_chain(cell):
    """XMlimit_replica and XMlimit_off in series on one diffusion: vref, limit_gate and vssa from the left."""
    return chain(cell, "nfet", CHAIN[0], CHAIN[1], 0.42, [1, 0.5], [1, 1])


def draw_limit_mirror(cell):
    """XMlimit_diode and XMlimit_copy above the chain."""
    return unit_row(cell, "pfet", LIMIT_PAIR[0], LIMIT_PAIR[1], 0.5, 2, 2)


def draw_hold(cell):
    """XMinput_hold_n and XMinput_hold_p, a transmission gate from filter_in to vref beside the filter switches."""
    return {"n": single(cell, "nfet", HOLD_X, SWITCH_N_Y, 0.42, 0.5, 1),
            "p": single(cell, "pfet", HOLD_X, SWITCH_P_Y, 0.42, 0.5, 1)}


def draw_mirror(cell):
    """XMload (A) and XMcopy (B) as two units each in ABBA order, a dummy at each end on vdda.

    The dummies have gates of their own: tied to load, their junctions would add to the
    node that sets stage 1's speed.
    """
    return unit_row(cell, "pfet", MIRROR[0], MIRROR[1], 0.5, 2, 4, dummies=True, strip=False, well=False)


def draw_level_n(cell):
    """XMlevel_n, drive to level, in the cluster above its tap."""
    return single(cell, "nfet", LEVEL_N[0], LEVEL_N[1], 0.42, 0.5, 1)


def draw_hysteresis_off(cell):
    """XMhysteresis_off, from hysteresis to drive, above the cluster."""
    return single(cell, "pfet", HYSTERESIS_OFF[0], HYSTERESIS_OFF[1], 0.42, 0.5, 1)


def draw_tail(cell):
    """XMlocal_sink above XMtail1 to 8, a dummy at each end on nbias."""
    return turned(cell, "R270", TAIL_X, COLUMN_Y,
                  lambda scratch: tied_row(scratch, "nfet", 0, 0, 1, 4, 9, implant=False))


def draw_filter_bias(cell):
    """The 20 filter diodes, 10 filter tails, 3 limit sinks and XMarm_leak in two rows."""
    lower = tied_row(cell, "nfet", BIAS_X, BIAS_Y[0], 0.42, 1, 17)
    upper = turned(cell, "MX", BIAS_X + BIAS_SHIFT, BIAS_Y[1],
                   lambda scratch: tied_row(scratch, "nfet", 0, 0, 0.42, 1, 17))
    return lower, upper


def draw_switches(cell):
    """XMprecharge_n and XMfilter_start below XMprecharge_p and XMfilter_connect."""
    devices = {}
    devices["precharge_n"] = single(cell, "nfet", SWITCH_X, SWITCH_N_Y, 0.42, 0.5, 1)
    devices["filter_start"] = single(cell, "nfet", SWITCH_X + 1.6, SWITCH_N_Y, 0.42, 0.5, 1)
    devices["precharge_p"] = single(cell, "pfet", SWITCH_X, SWITCH_P_Y, 0.42, 0.5, 1)
    devices["filter_connect"] = single(cell, "pfet", SWITCH_X + 1.6, SWITCH_P_Y, 0.42, 0.5, 1)
    return devices


def draw_filter_mirror(cell):
    """XMfilter_load and XMfilter_copy as two units each, a dummy at each end on filter_load."""
    return tied_row(cell, "pfet", MIRROR_X, PMOS_TOP - 16.58, 1, 16, 4, well=False)


def draw_sources(cell, left):
    """XMfilter_reference4 to 1 and XMhysteresis1 and 2, long PMOS on the local line."""
    row = unit_row(cell, "pfet", left, PMOS_TOP - 20.58, 0.5, 20, 6, gap=0.27, gap_contacts=False,
                   well=False)
    band = row.units[-1].gates[0]
    return row, side_contact(cell, "pfet", band, row.units[-1].diffusion.right, 1)


def draw_local(cell):
    """XMlocal_diode, XMdrive1 and 2 and XMlevel_p1 to 3 on the local line."""
    row = unit_row(cell, "pfet", LOCAL_X, PMOS_TOP - 4.58, 2, 4, 6, gap=0.27, gap_contacts=False,
                   well=False)
    band = row.units[0].gates[0]
    return row, side_contact(cell, "pfet", band, row.units[0].diffusion.left, -1)


# logic columns: name, its NMOS as (w, gate lengths) in series, its PMOS as (w, l), and whether
# one gate runs through both; the keeper and inverter 1 come first, above the level trunk
LOGIC = [
    ("clear", [(1, [0.5, 0.5])], (0.42, 4), False),
    ("inverter1", [(0.84, [0.25])], (0.42, 0.35), True),
    ("inverter2", [(0.42, [0.35])], (1, 0.35), True),
    ("start", [(0.42, [0.5])], (0.42, 1), True),
    ("set", [(1, [0.5])], (0.42, 0.5), False),
    ("arm", [(0.42, [0.5])], (0.42, 1), True),
    ("flag_n", [(0.42, [0.5])], (0.42, 1), True),
    ("flag", [(0.42, [0.5])], (0.42, 1), True),
    ("hold", [(0.42, [0.5])], (0.42, 0.5), True),
    ("hold_n", [(0.42, [0.5])], (0.42, 0.5), True),
]


def draw_logic(cell):
    """The power-up flag, arming timer, switch buffers, level shifter and output inverters.

    In a column whose gate runs through both devices, the gates' right edges are in
    line, so that the NMOS and PMOS drains meet on one li1 strip. Returns each column's
    devices ("n", a list, and "p") and gate pads ("gate" when shared, else "n_gates"
    and "p_gate").
    """
    columns = {}
    x = LOGIC_X
    for name, nmos, pmos, shared in LOGIC:
        n_width = sum(sum(lengths) + 0.29 * (len(lengths) + 1) for _, lengths in nmos) + 0.27 * (len(nmos) - 1)
        p_width = pmos[1] + 0.58
        width = max(n_width, p_width)
        right = x + width - 0.29
        column = {"n": []}
        w, l = pmos
        column["p"] = mos(cell, "pfet", right - l - 0.29, LOGIC_P_Y, w, l, well=False)
        left = right + 0.29 - n_width
        for w, lengths in nmos:
            contacts = [True] + [False] * (len(lengths) - 1) + [True]
            device = mos(cell, "nfet", left, LOGIC_N_TOP - w, w, lengths[0], lengths=lengths, contacts=contacts)
            column["n"].append(device)
            left = device.diffusion.right + 0.27
        p = column["p"]
        if shared:
            n = column["n"][0]
            narrow = min(p.gates[0].width(), n.gates[-1].width())
            rect(cell, "poly", right - narrow, p.gates[0].top, right, n.gates[-1].bottom)
            column["gate"] = gate_pad(cell, "pfet", p.gates[0], p.diffusion.top, 1)
        else:
            column["p_gate"] = gate_pad(cell, "pfet", p.gates[0], p.diffusion.top, 1)
            column["n_gates"] = [gate_pad(cell, "nfet", gate, device.diffusion.bottom, -1)
                                 for device in column["n"] for gate in device.gates]

            # join the npc of a PMOS pad and an NMOS pad that sit closer than its spacing
            grow = NPC_ENCLOSURE
            upper = column["p_gate"]
            for pad in column["n_gates"]:
                if pad.bottom - upper.top < 0.27 + 2 * (grow - 0.08):
                    rect(cell, "npc", min(pad.left, upper.left) - grow, upper.bottom + 0.08 - grow,
                         max(pad.right, upper.right) + grow, pad.top - 0.08 + grow)
        columns[name] = column
        x += width + 0.27

    # implants over each strip
    rect(cell, "psdm", LOGIC_X - 0.125, LOGIC_P_Y - 0.125, x - 0.27 + 0.125, LOGIC_P_Y + 1.125)
    rect(cell, "nsdm", LOGIC_X - 0.125, LOGIC_N_TOP - 1.125, x - 0.27 + 0.125, LOGIC_N_TOP + 0.125)
    return columns


def wire_filter_bias(cell, groups):
    """Sources to the taps, drains onto the buses, and the end ties onto filter_bias."""
    lower, upper = groups["filter_bias"]
    drops = {kind: [] for kind in BIAS_BUS}
    for row, order, step in ((lower, LOWER_ORDER, 1), (upper, UPPER_ORDER, -1)):
        for unit, kind in zip(row.units, order):
            source, drain = unit.terminals
            stub(cell, source, BOTTOM_TAP[1] - 0.12 if step > 0 else FILTER_TAP[0] + 0.12)
            if kind == "r":
                continue
            stub(cell, drain, BIAS_BUS[kind] + step * 0.085)
            drops[kind].append(drain.center().x)

    # one mcon for neighbours in the two rows, which are closer than the mcon spacing
    for kind, xs in drops.items():
        y = BIAS_BUS[kind]
        last = None
        for x in sorted(xs):
            if last is not None and x - last < 0.36:
                li(cell, last, y - 0.085, x, y + 0.085)
                continue
            mcon(cell, x, y)
            last = x

    # buses, from the left ties to their last unit
    for kind, y in BIAS_BUS.items():
        xs = [u.terminals[1].center().x for row, order in ((lower, LOWER_ORDER), (upper, UPPER_ORDER))
              for u, k in zip(row.units, order) if k == kind]
        start = lower.gate_contacts[0].center().x if kind == "d" else LIMIT_X if kind == "s" else FILTER_TAIL_X
        line(cell, start, max(xs), y)
    y = BIAS_BUS["d"]
    low, high = lower.gate_contacts[0], upper.gate_contacts[0]
    li(cell, low.left, low.bottom, low.right, y + 0.085)
    li(cell, high.left, y - 0.085, high.right, high.top)
    li(cell, low.left, y - 0.085, high.right, y + 0.085)
    mcon(cell, low.center().x, y)

    # XMarm_leak drain up between the buses to the armed_n trunk
    arm = lower.units[LOWER_ORDER.index("r")].terminals[1]
    stub(cell, arm, BIAS_BUS["s"] + 0.085)
    via(cell, arm.center().x, BIAS_BUS["s"], "li1", "met2")
    return arm.center().x


def segment(cell, x1, x2, y):
    """met1 segment 0.29 um tall, 0.115 um past the mcons at its ends."""
    return hwire(cell, "met1", min(x1, x2) - 0.115, max(x1, x2) + 0.115, y, MET1)


def tap_to(cell, pad, y):
    """A gate pad's li1 drawn on to height y, with room for an mcon there."""
    return li(cell, pad.left, min(pad.bottom, y - 0.085), pad.right, max(pad.top, y + 0.085))


def wire_logic(cell, groups):
    """Rails, drains and the five met1 tracks of the logic band."""
    logic = groups["logic"]
    t1, t2, t3, t4, t5 = TRACKS

    # sources to the rails, shared drains
    for name, column in logic.items():
        p, n = column["p"], column["n"][0]
        stub(cell, p.terminals[0], TOP_TAP[1] - 0.12)
        stub(cell, n.terminals[-1 if name == "clear" else 0], LOGIC_TAP[0] + 0.12)
        if "gate" in column:
            drain = p.terminals[-1]
            li(cell, drain.left, drain.bottom, drain.right, n.terminals[-1].top)

    def out(name):
        return logic[name]["p"].terminals[-1].center().x

    def pad(name):
        return logic[name]["gate"]

    clear, setter = logic["clear"], logic["set"]

    # level: the level trunk onto the keeper's drain, and on li1 to inverter 1
    drain = clear["p"].terminals[-1]
    via(cell, LEVEL_X, t1, "li1", "met2")
    assert drain.left <= LEVEL_X - 0.085 + 1e-6 and LEVEL_X + 0.085 <= drain.right + 1e-6
    gate = pad("inverter1")
    li(cell, drain.left, drain.top, drain.right, gate.bottom + 0.185)
    li(cell, drain.left, gate.bottom + 0.015, gate.right, gate.bottom + 0.185)

    # level_n: the keeper, inverter 1 and inverter 2
    tap_to(cell, clear["p_gate"], t3)
    xs = [clear["p_gate"].center().x, out("inverter1"), pad("inverter2").center().x]
    for x in xs:
        mcon(cell, x, t3)
    segment(cell, min(xs), max(xs), t3)

    # armed to both clear devices
    gates = clear["n_gates"][:2]
    for gate in gates:
        tap_to(cell, gate, t4)
    xs = [gate.center().x for gate in gates] + [out("arm")]
    for x in xs:
        mcon(cell, x, t4)
    segment(cell, min(xs), max(xs), t4)

    # hit to the right edge
    x = out("inverter2")
    mcon(cell, x, t5)
    segment(cell, x, RIGHT - 0.15, t5)
    via(cell, RIGHT - 0.15, t5, "met1", "met2")
    vwire(cell, "met2", RIGHT - 0.15, t5 - 0.25, t5 + 0.25, MET2)
    port(cell, "met2", RIGHT - 0.15, t5, "hit")

    # startup: from the left edge under the band, up onto XMstart, over to XMflag_set,
    # and down to XMfilter_start
    start, gate = pad("start"), setter["n_gates"][0]
    x = start.center().x
    li(cell, start.left, t1 - 0.085, start.right, t3 + 0.085)
    line(cell, 0.3, x, STARTUP_Y)
    via(cell, 0.3, STARTUP_Y, "met1", "met2")
    vwire(cell, "met2", 0.3, STARTUP_Y - 0.25, STARTUP_Y + 0.25, MET2)
    port(cell, "met2", 0.3, STARTUP_Y, "startup")
    via(cell, x, STARTUP_Y, "met1", "met2")
    trunk(cell, x, STARTUP_Y, t1)
    via(cell, x, t1, "li1", "met2")
    for x in (start.center().x, gate.center().x):
        mcon(cell, x, t3)
    segment(cell, start.center().x, gate.center().x, t3)
    via(cell, STARTUP_DOWN_X, STARTUP_Y, "met1", "met2")
    trunk(cell, STARTUP_DOWN_X, STARTUP_CROSS_Y, STARTUP_Y)
    via(cell, STARTUP_DOWN_X, STARTUP_CROSS_Y, "met1", "met2")
    line(cell, STARTUP_DOWN_X, STARTUP_X, STARTUP_CROSS_Y)
    via(cell, STARTUP_X, STARTUP_CROSS_Y, "met1", "met2")
    trunk(cell, STARTUP_X, STARTUP_UB_Y, STARTUP_CROSS_Y)

    # startup_n to XMarm_clear
    gate = setter["p_gate"]
    tap_to(cell, gate, t1)
    for x in (out("start"), gate.center().x):
        mcon(cell, x, t1)
    segment(cell, out("start"), gate.center().x, t1)

    # armed_n: XMarm_clear's drain, the arm inverter, and XMarm_leak from below
    arm_drain = setter["p"].terminals[-1].center().x
    tap_to(cell, pad("arm"), t1)
    for x in (arm_drain, pad("arm").center().x):
        mcon(cell, x, t1)
    segment(cell, arm_drain, pad("arm").center().x, t1)
    x = groups["armed_n_x"]
    trunk(cell, x, BIAS_BUS["s"], ARMED_N_Y)
    via(cell, x, ARMED_N_Y, "met1", "met2")
    line(cell, ARMED_N_X, x, ARMED_N_Y)
    via(cell, ARMED_N_X, ARMED_N_Y, "met1", "met2")
    trunk(cell, ARMED_N_X, ARMED_N_Y, t1)
    via(cell, ARMED_N_X, t1, "met1", "met2")
    assert arm_drain < ARMED_N_X < pad("arm").center().x

    # flag_n: latch output, XMflag_set's drain, the flag inverter and the precharge buffer
    drain = setter["n"][0].terminals[-1]
    li(cell, drain.left, t3 - 0.085, drain.right, drain.top)
    for name in ("flag", "hold"):
        tap_to(cell, pad(name), t3)
    xs = [drain.center().x, out("flag_n"), pad("flag").center().x, pad("hold").center().x]
    for x in xs:
        mcon(cell, x, t3)
    segment(cell, min(xs), max(xs), t3)

    # flag: latch output, the flag_n inverter, the precharge_n buffer and XMflag_clear's drain
    drain = clear["n"][0].terminals[0]
    li(cell, drain.left, t2 - 0.085, drain.right, drain.top)
    xs = [pad("flag_n").center().x, out("flag"), pad("hold_n").center().x, drain.center().x]
    for x in xs:
        mcon(cell, x, t2)
    segment(cell, min(xs), max(xs), t2)


def merge_npc(cell):
    """Fill every npc gap under the kit's 0.27 um spacing."""
    index = cell.layout().layer(95, 20)
    region = db.Region(cell.shapes(index))
    grow = int(round(0.135 / DBU))
    merged = region.sized(grow, grow, 4).sized(-grow, -grow, 4).merged()
    cell.shapes(index).clear()
    cell.shapes(index).insert(merged)


def wire_columns(cell, groups, left_tap):
    """Sources and drains of the tail column, the filter pair's sources and dummies, and nbias."""
    tail, filter_pair = groups["tail"], groups["filter_pair"]

    # tail sources to the tap column
    for unit in tail.units:
        reach(cell, unit.terminals[0], left_tap.left)

    # tail drains of XMtail1 to 8 joined, out to the pair's sources
    drains = [unit.terminals[1] for unit in tail.units[1:]]
    x = drains[0].center().x
    li(cell, drains[0].left, min(d.bottom for d in drains), drains[0].right, max(d.top for d in drains))
    via(cell, x, TAIL_Y, "li1", "met1")
    line(cell, x, TAIL_X2, TAIL_Y)
    via(cell, TAIL_X2, TAIL_Y, "met1", "met2")
    trunk(cell, TAIL_X2, TAIL_Y, TAIL_PAIR_Y)
    via(cell, TAIL_X2, TAIL_PAIR_Y, "met1", "met2")
    device = groups["pair"][0]
    for terminal in (device.terminals[1], device.terminals[3]):
        mcon(cell, terminal.center().x, TAIL_PAIR_Y)
    line(cell, TAIL_X2, device.terminals[3].center().x, TAIL_PAIR_Y)

    # nbias from the bottom tie to the left edge
    tie = min(tail.gate_contacts, key=lambda box: box.bottom)
    mcon(cell, 1.2, NBIAS_Y)
    hwire(cell, "met1", 0.1, 1.36, NBIAS_Y, 0.23)
    via(cell, 0.3, NBIAS_Y, "met1", "met2")
    vwire(cell, "met2", 0.3, NBIAS_Y - 0.25, NBIAS_Y + 0.25, MET2)
    port(cell, "met2", 0.3, NBIAS_Y, "nbias")
    assert tie.bottom < NBIAS_Y < tie.top

    # filter pair sources joined for filter_tail, and onto the filter tail bus
    sources = [unit.terminals[0] for unit in filter_pair.units]
    li(cell, sources[0].left, sources[0].bottom, sources[0].right, sources[-1].top)
    mcon(cell, sources[0].center().x, BIAS_BUS["t"])

    # filter pair dummies to vssa: the bottom one onto the bottom tap, the top one down a trunk
    bottom, top = sorted(filter_pair.dummies, key=lambda box: box.bottom)
    li(cell, bottom.left, BOTTOM_TAP[1] - 0.12, bottom.right, bottom.bottom)
    via(cell, TIE_X, top.center().y, "li1", "met2")
    vwire(cell, "met2", TIE_X, middle(BOTTOM_TAP) - 0.16, top.center().y + 0.16, SIGNAL)
    via(cell, TIE_X, middle(BOTTOM_TAP), "met1", "met2")


def wire_filter_pair(cell, groups):
    """vbl, filter_in, filter_load and vdda of the filter pair."""
    filter_pair = groups["filter_pair"]

    # vbl: XMfilter_output1's drain onto its gate contact, then up to the stage 1 pair
    drain = filter_pair.units[1].terminals[1]
    gate = filter_pair.contacts["B"][0]
    li(cell, drain.left, drain.bottom, drain.right, gate.top)
    li(cell, drain.left, gate.bottom, gate.left, gate.top)
    li(cell, gate.left, gate.bottom, VBL_X + 0.1, gate.top)
    via(cell, VBL_X, gate.center().y, "li1", "met2")
    trunk(cell, VBL_X, gate.center().y, groups["pair"][2].center().y, SIGNAL)
    via(cell, VBL_X, VBL_Y, "met1", "met2")
    line(cell, VBL_EXIT[0], SWITCH_X + 1.81, VBL_Y)

    # filter_in: both XMfilter_input gates, up to XMlimit and across to the hold switches
    contacts = filter_pair.contacts["A"]
    for contact in contacts:
        via(cell, FILTER_IN_X, contact.center().y, "li1", "met2")
    trunk(cell, FILTER_IN_X, contacts[0].center().y, FILTER_IN_TOP_Y)
    for y in (FILTER_IN_Y, FILTER_IN_TOP_Y):
        via(cell, FILTER_IN_X, y, "met1", "met2")
    limit = groups["limit"][0]
    source = limit.terminals[1]
    mcon(cell, source.center().x, FILTER_IN_TOP_Y)
    li(cell, source.left, source.bottom, source.right, FILTER_IN_TOP_Y + 0.085)
    line(cell, source.center().x, FILTER_IN_X, FILTER_IN_TOP_Y)
    line(cell, FILTER_IN_X, HOLD_IN_X, FILTER_IN_Y)

    # filter_load from XMfilter_input1 to the filter mirror
    drain = filter_pair.units[0].terminals[1]
    mcon(cell, drain.center().x, FILTER_LOAD_Y)
    line(cell, drain.center().x, FILTER_LOAD_X, FILTER_LOAD_Y)
    via(cell, FILTER_LOAD_X, FILTER_LOAD_Y, "met1", "met2")
    dummy_drain = 11.425
    trunk(cell, FILTER_LOAD_X, FILTER_LOAD_Y, dummy_drain)
    via(cell, FILTER_LOAD_X, dummy_drain, "li1", "met2")

    # vdda for XMfilter_input2 and XMfilter_output2, up to the middle tap
    upper, lower = filter_pair.units[3].terminals[1], filter_pair.units[2].terminals[1]
    li(cell, lower.left, lower.bottom, lower.right, upper.top)
    via(cell, lower.center().x, 12.3, "li1", "met2")
    hwire(cell, "met2", VDDA_X, lower.center().x, 12.3, 0.32)
    trunk(cell, VDDA_X, 12.3, middle(MIDDLE_TAP))
    via(cell, VDDA_X, middle(MIDDLE_TAP), "li1", "met2")


def wire_pair(cell, groups):
    """decision and load between the pair and its mirror, vout and vbl onto the pair's pads."""
    device, inputs, baseline = groups["pair"]
    mirror = groups["mirror"]
    terminals = device.terminals

    # decision: the middle drain straight up onto the copy units' drains
    first, second = mirror.units[1].terminals[0], mirror.units[2].terminals[0]
    middle_drain = terminals[2]
    li(cell, middle_drain.left, middle_drain.top, middle_drain.right, first.top)
    li(cell, first.left, first.bottom, second.right, first.top)

    # load: the outer drains up and in to the load units, which are diodes
    for drain, index in ((terminals[0], 0), (terminals[4], 3)):
        strip = mirror.units[index].terminals[0]
        x = strip.center().x
        li(cell, drain.left, drain.top, drain.right, LOAD_Y + 0.085)
        li(cell, min(drain.left, x - 0.085), LOAD_Y - 0.085, max(drain.right, x + 0.085), LOAD_Y + 0.085)
        li(cell, x - 0.085, LOAD_Y - 0.085, x + 0.085, strip.top)
        diode(cell, mirror, index, 0)

    # mirror sources and dummies to the middle tap
    for unit in mirror.units:
        stub(cell, unit.terminals[1], MIDDLE_TAP[0] + 0.12)
    for tie in mirror.dummies:
        li(cell, tie.left, tie.top, tie.right, MIDDLE_TAP[0] + 0.12)

    # vout: top edge down to the A pad, with XMlimit's drain beside it
    y = inputs.center().y
    vwire(cell, "met2", VOUT_X, y - 0.16, TOP, SIGNAL)
    port(cell, "met2", VOUT_X, TOP - 0.3, "vout")
    via(cell, VOUT_X, y, "li1", "met2")
    limit = groups["limit"][0]
    drain = limit.terminals[0]
    li(cell, drain.left, drain.top, drain.right, inputs.top)
    li(cell, drain.left, inputs.bottom, inputs.left, inputs.top)

    # vbl onto the B pad
    y = baseline.center().y
    via(cell, VBL_PAD, y, "li1", "met1")
    line(cell, VBL_X, VBL_PAD, y)
    via(cell, VBL_X, y, "met1", "met2")


def wire_cluster(cell, groups):
    """The decision bus, sum, vref, drive, level, hysteresis and the supplies of the cluster."""
    cluster = groups["cluster"]
    cascode, cascode_pads = cluster["cascode"]
    amplifier, amplifier_pad = cluster["amplifier"]
    follower, bridge = cluster["follower"]
    clamp, _ = cluster["clamp"]
    switch, switch_pad = cluster["hysteresis_on"]
    shifter, shifter_gate = groups["level_n"]
    off, off_gate = groups["hysteresis_off"]
    device = groups["pair"][0]

    # decision bus from the cluster to the pair's middle drain
    y = DECISION_Y
    stub(cell, cascode.terminals[1], y + 0.085)
    for terminal in (switch.terminals[0], clamp.terminals[0], follower.terminals[1]):
        stub(cell, terminal, y - 0.085)
    xs = [cascode.terminals[1].center().x, clamp.terminals[0].center().x, amplifier_pad.center().x,
          follower.terminals[1].center().x, device.terminals[2].center().x]
    for x in xs:
        mcon(cell, x, y)
    line(cell, min(xs), max(xs), y)

    # sum from the bottom edge to the cascode's sources
    for terminal in (cascode.terminals[0], cascode.terminals[2]):
        mcon(cell, terminal.center().x, SUM_Y)
    line(cell, cascode.terminals[0].center().x, SUM_X, SUM_Y)
    via(cell, SUM_X, SUM_Y, "met1", "met2")
    vwire(cell, "met2", SUM_X, 0, SUM_Y + 0.16, MET2)
    port(cell, "met2", SUM_X, 0.3, "sum")

    # vref: left edge up to the cascode's gate, and the line across the leaf
    pad = cascode_pads[0]
    vwire(cell, "met2", VREF_X, VREF_Y - 0.16, pad.center().y + 0.16, MET2)
    port(cell, "met2", VREF_X, VREF_PORT_Y, "vref")
    via(cell, VREF_X, VREF_Y, "met1", "met2")
    via(cell, VREF_X, pad.center().y, "li1", "met2")
    line(cell, VREF_X, VREF_CHAIN_X, VREF_Y)

    # sources of the amplifier and XMlevel_n to the cluster tap
    stub(cell, amplifier.terminals[0], CLUSTER_TAP[1] - 0.12)
    stub(cell, shifter.terminals[0], CLUSTER_TAP[1] - 0.12)

    # drive: amplifier drain, clamp source, follower gates, XMlevel_n's gate, XMhysteresis_off,
    # the drive PMOS and XCdrive
    drain = amplifier.terminals[1]
    mcon(cell, drain.center().x, AMPLIFIER_DRAIN_Y)
    line(cell, drain.center().x, DRIVE_X, AMPLIFIER_DRAIN_Y)
    via(cell, DRIVE_X, AMPLIFIER_DRAIN_Y, "met1", "met2")
    source = clamp.terminals[1]
    li(cell, source.left, source.top, source.right, bridge.top)
    mcon(cell, bridge.center().x, DRIVE_Y)
    line(cell, bridge.center().x, DRIVE_X, DRIVE_Y)
    via(cell, DRIVE_X, DRIVE_Y, "met1", "met2")
    via(cell, DRIVE_X, shifter_gate.center().y, "li1", "met2")
    via(cell, DRIVE_X, off.terminals[0].center().y, "li1", "met2")
    li(cell, off.terminals[0].left, off.terminals[0].bottom, DRIVE_X + 0.085, off.terminals[0].top)
    trunk(cell, DRIVE_X, shifter_gate.center().y, DRIVE_EXIT[1], SIGNAL)

    # level: XMlevel_n's drain up a trunk to the level line, which reaches both hysteresis switches
    # and the level trunk to the local row and the logic
    drain = shifter.terminals[1]
    via(cell, LEVEL_TRUNK_X, drain.center().y, "li1", "met2")
    trunk(cell, LEVEL_TRUNK_X, drain.center().y, LEVEL_Y, SIGNAL)
    via(cell, LEVEL_TRUNK_X, LEVEL_Y, "met1", "met2")
    tap_to(cell, switch_pad, LEVEL_Y)
    mcon(cell, switch_pad.center().x, LEVEL_Y)
    li(cell, off_gate.left, LEVEL_Y - 0.085, off_gate.right, off_gate.top)
    mcon(cell, off_gate.center().x, LEVEL_Y)
    line(cell, switch_pad.center().x, LEVEL_X, LEVEL_Y)
    via(cell, LEVEL_X, LEVEL_Y, "met1", "met2")

    # hysteresis: XMhysteresis_on's source up to the hysteresis line, XMhysteresis_off's source on it
    source = switch.terminals[1]
    via(cell, HYSTERESIS_X, source.center().y, "li1", "met2")
    trunk(cell, HYSTERESIS_X, source.center().y, HYSTERESIS_Y, SIGNAL)
    via(cell, HYSTERESIS_X, HYSTERESIS_Y, "met1", "met2")
    top = off.terminals[1]
    mcon(cell, top.center().x, HYSTERESIS_Y)

    # follower drains up to the middle tap
    for terminal in (follower.terminals[0], follower.terminals[2]):
        stub(cell, terminal, MIDDLE_TAP[0] + 0.12)


def wire_limiter(cell, groups):
    """XMlimit's gate, the limiter bias and the hold switches."""
    limit, limit_pad = groups["limit"]
    chain, pads = groups["chain"]
    pair = groups["limit_mirror"]
    hold_n, hold_n_gate = groups["hold"]["n"]
    hold_p, hold_p_gate = groups["hold"]["p"]

    # limit_gate: XMlimit's gate, the replica's gate and drain and XMlimit_copy's drain
    mcon(cell, limit_pad.center().x, LIMIT_GATE_Y)
    line(cell, limit_pad.center().x, LIMIT_GATE_X, LIMIT_GATE_Y)
    via(cell, LIMIT_GATE_X, LIMIT_GATE_Y, "met1", "met2")
    t0, t1, t2 = chain.terminals
    copy = pair.units[1].terminals[0]
    li(cell, t1.left, t1.top, t1.right, copy.bottom)
    li(cell, pads[0].left, pads[0].bottom, t1.right, pads[0].top)
    y = copy.center().y
    via(cell, LIMIT_GATE_X, y, "li1", "met2")
    trunk(cell, LIMIT_GATE_X, y, LIMIT_GATE_Y, SIGNAL)

    # limit_mirror: the limit sinks' bus up and across to XMlimit_diode
    via(cell, LIMIT_X, BIAS_BUS["s"], "met1", "met2")
    trunk(cell, LIMIT_X, BIAS_BUS["s"], LIMIT_MIRROR_Y)
    via(cell, LIMIT_X, LIMIT_MIRROR_Y, "met1", "met2")
    drain = pair.units[0].terminals[0]
    li(cell, drain.center().x - 0.085, drain.bottom, drain.center().x + 0.085, LIMIT_MIRROR_Y + 0.085)
    mcon(cell, drain.center().x, LIMIT_MIRROR_Y)
    line(cell, LIMIT_X, drain.center().x, LIMIT_MIRROR_Y)
    diode(cell, pair, 0, 0)

    # sources of the limit mirror to the tap under the filter mirror, vssa for XMlimit_off
    for unit in pair.units:
        stub(cell, unit.terminals[1], MIRROR_TAP[0] + 0.12)
    stub(cell, t2, FILTER_TAP[1] - 0.12)

    # vref: the replica's source over to a trunk up to the vref line
    mcon(cell, t0.center().x, t0.center().y)
    line(cell, VREF_CHAIN_X, t0.center().x, t0.center().y)
    via(cell, VREF_CHAIN_X, t0.center().y, "met1", "met2")
    trunk(cell, VREF_CHAIN_X, t0.center().y, VREF_Y, SIGNAL)
    via(cell, VREF_CHAIN_X, VREF_Y, "met1", "met2")

    # precharge: XMlimit_off's gate up to the precharge line
    via(cell, PRECHARGE_CHAIN_X, pads[1].center().y, "li1", "met2")
    trunk(cell, PRECHARGE_CHAIN_X, pads[1].center().y, PRECHARGE_UB_Y, SIGNAL)
    via(cell, PRECHARGE_CHAIN_X, PRECHARGE_UB_Y, "met1", "met2")

    # hold switches: filter_in on the outer terminals, vref between them, gates on the buffers' lines
    low, high = hold_n.terminals[1], hold_p.terminals[0]
    x = low.center().x
    li(cell, x - 0.085, low.bottom, x + 0.085, high.top)
    mcon(cell, x, high.center().y)
    rect(cell, "met1", x - 0.145, high.center().y - 0.115, x + 0.145, VREF_Y)
    bottom, top = hold_n.terminals[0], hold_p.terminals[1]
    via(cell, HOLD_IN_X, bottom.center().y, "li1", "met2")
    stub(cell, top, HOLD_IN_TOP_Y + 0.085)
    via(cell, HOLD_IN_X, HOLD_IN_TOP_Y, "li1", "met2")
    trunk(cell, HOLD_IN_X, bottom.center().y, HOLD_IN_TOP_Y, SIGNAL)
    li(cell, hold_n_gate.left, hold_n_gate.bottom, hold_n_gate.right, PRECHARGE_UB_Y + 0.085)
    mcon(cell, hold_n_gate.center().x, PRECHARGE_UB_Y)
    li(cell, hold_p_gate.left, hold_p_gate.bottom, hold_p_gate.right, PRECHARGE_N_UB_Y + 0.085)
    mcon(cell, hold_p_gate.center().x, PRECHARGE_N_UB_Y)


def wire_pmos(cell, groups):
    """The local line, the local row's drains, the long sources, the filter mirror and the filter switches."""
    local = groups["local"]
    sources = groups["sources"]
    mirror = groups["filter_mirror"]
    switches = groups["switches"]

    # local line: XMlocal_diode onto the band contact, both up to XMlocal_sink's drain
    gate = groups["local_gate"]
    diode_drain = local.units[0].terminals[0]
    li(cell, gate.left, LOCAL_STRAP_Y - 0.085, gate.right, gate.top)
    reach(cell, diode_drain, gate.left)
    mcon(cell, gate.center().x, LOCAL_STRAP_Y)
    line(cell, gate.center().x, LOCAL_X2, LOCAL_STRAP_Y)
    via(cell, LOCAL_X2, LOCAL_STRAP_Y, "met1", "met2")
    tail = groups["tail"]
    drain = tail.units[0].terminals[1]
    via(cell, drain.center().x, LOCAL_Y, "li1", "met2")
    trunk(cell, LOCAL_X2, LOCAL_Y, LOCAL_STRAP_Y)
    contact = groups["sources_gate"]
    line(cell, LOCAL_X2, contact.center().x, LOCAL_Y)
    via(cell, contact.center().x, LOCAL_Y, "met1", "met2")
    trunk(cell, contact.center().x, LOCAL_Y, contact.center().y)
    via(cell, contact.center().x, contact.center().y, "li1", "met2")
    for unit in local.units:
        stub(cell, unit.terminals[1], TOP_TAP[0] + 0.12)

    # drive: XMdrive1 and 2 joined onto the drive trunk
    first, second = local.units[1].terminals[0], local.units[2].terminals[0]
    li(cell, first.left, first.bottom, second.right, first.top)
    via(cell, DRIVE_X, first.center().y, "li1", "met2")

    # level: XMlevel_p1 to 3 joined onto the level trunk, up to the logic
    first, last = local.units[3].terminals[0], local.units[5].terminals[0]
    li(cell, first.left, first.bottom, last.right, first.top)
    via(cell, LEVEL_X, first.center().y, "li1", "met2")
    trunk(cell, LEVEL_X, LEVEL_Y, TRACKS[0], SIGNAL)

    # long sources: reference chain from vdda at the bottom to filter_bias, hysteresis chain
    units = sources.units
    for a, b, end in ((0, 1, 1), (1, 2, 0), (2, 3, 1), (4, 5, 0)):
        first, second = units[a].terminals[end], units[b].terminals[end]
        li(cell, first.right, first.bottom, second.left, first.top)
    stub(cell, units[3].terminals[0], SOURCE_TAP[1] - 0.12)
    stub(cell, units[4].terminals[1], TOP_TAP[0] + 0.12)
    bottom = units[0].terminals[0]
    via(cell, bottom.center().x, bottom.center().y, "li1", "met2")
    trunk(cell, bottom.center().x, BIAS_BUS["d"], bottom.center().y)
    via(cell, bottom.center().x, BIAS_BUS["d"], "met1", "met2")
    top = units[5].terminals[1]
    via(cell, top.center().x, top.center().y, "li1", "met2")
    trunk(cell, top.center().x, HYSTERESIS_Y, top.center().y)
    via(cell, top.center().x, HYSTERESIS_Y, "met1", "met2")
    line(cell, HYSTERESIS_X, top.center().x, HYSTERESIS_Y)

    # filter mirror: sources up, load units onto the dummies' ties, copy units to XMfilter_connect
    for unit in mirror.units:
        stub(cell, unit.terminals[1], TOP_TAP[0] + 0.12)
    for index, side in ((0, -1), (3, 1)):
        strip = mirror.units[index].terminals[0]
        li(cell, strip.left - 0.27 if side < 0 else strip.left, strip.bottom,
           strip.right + 0.27 if side > 0 else strip.right, strip.top)
    first, second = mirror.units[1].terminals[0], mirror.units[2].terminals[0]
    li(cell, first.left, first.bottom, second.right, first.top)
    x = FILTER_OUT_X
    via(cell, x, first.center().y, "li1", "met2")
    connect, connect_gate = switches["filter_connect"]
    out = connect.terminals[1]
    li(cell, out.left, out.bottom, out.right, FILTER_OUT_Y + 0.085)
    trunk(cell, x, FILTER_OUT_Y, first.center().y)
    via(cell, x, FILTER_OUT_Y, "met1", "met2")
    line(cell, out.center().x, x, FILTER_OUT_Y)
    mcon(cell, out.center().x, FILTER_OUT_Y)

    # switches: vbl between them, vref on the left, filter_load and vssa for XMfilter_start
    precharge_n, precharge_n_gate = switches["precharge_n"]
    precharge_p, precharge_p_gate = switches["precharge_p"]
    start, start_gate = switches["filter_start"]
    stub(cell, precharge_n.terminals[1], VBL_Y + 0.085)
    for terminal in (precharge_p.terminals[0], connect.terminals[0]):
        stub(cell, terminal, VBL_Y - 0.085)
    mcon(cell, precharge_n.terminals[1].center().x, VBL_Y)
    mcon(cell, connect.terminals[0].center().x, VBL_Y)
    low, high = precharge_n.terminals[0], precharge_p.terminals[1]
    li(cell, VREF_SWITCH_X - 0.085, low.bottom, VREF_SWITCH_X + 0.085, high.top)
    reach(cell, low, VREF_SWITCH_X)
    reach(cell, high, VREF_SWITCH_X)
    mcon(cell, VREF_SWITCH_X, VREF_Y)
    stub(cell, start.terminals[0], FILTER_TAP[1] - 0.12)
    top = start.terminals[1]
    mcon(cell, top.center().x, top.center().y)
    line(cell, FILTER_LOAD_X, top.center().x, top.center().y)
    via(cell, FILTER_LOAD_X, top.center().y, "met1", "met2")

    # precharge: XMprecharge_n and XMfilter_connect gates, down from the logic
    li(cell, precharge_n_gate.left, precharge_n_gate.bottom, precharge_n_gate.right, PRECHARGE_UB_Y + 0.085)
    li(cell, connect_gate.left, PRECHARGE_UB_Y - 0.085, connect_gate.right, connect_gate.top)
    for gate in (precharge_n_gate, connect_gate):
        mcon(cell, gate.center().x, PRECHARGE_UB_Y)
    line(cell, precharge_n_gate.center().x, PRECHARGE_TRUNK_X, PRECHARGE_UB_Y)
    via(cell, PRECHARGE_TRUNK_X, PRECHARGE_UB_Y, "met1", "met2")

    # precharge_n: XMprecharge_p gate
    tap_to(cell, precharge_p_gate, PRECHARGE_N_UB_Y)
    mcon(cell, precharge_p_gate.center().x, PRECHARGE_N_UB_Y)
    line(cell, precharge_p_gate.center().x, PRECHARGE_N_TRUNK_X, PRECHARGE_N_UB_Y)
    via(cell, PRECHARGE_N_TRUNK_X, PRECHARGE_N_UB_Y, "met1", "met2")

    # startup: XMfilter_start gate
    mcon(cell, start_gate.center().x, STARTUP_UB_Y)
    line(cell, start_gate.center().x, STARTUP_X, STARTUP_UB_Y)
    via(cell, STARTUP_X, STARTUP_UB_Y, "met1", "met2")


def wire_supplies(cell, groups):
    """Rails on met1 and the taps tied to them."""
    hwire(cell, "met1", 0, RIGHT, middle(TOP_TAP), MET1)
    port(cell, "met1", 1.0, middle(TOP_TAP), "vdda")
    hwire(cell, "met1", 0, RIGHT, middle(LOGIC_TAP), MET1)
    for span, step in ((BOTTOM_TAP, 1.0), (TOP_TAP, 1.0), (LOGIC_TAP, 1.0)):
        x = 0.4
        while x < RIGHT - 0.3:
            mcon(cell, x, middle(span))
            x += step

    # vssa: the logic tap and the filter bias tap down to the bottom rail
    x = VSSA_X
    vwire(cell, "met2", x, middle(BOTTOM_TAP) - 0.16, middle(LOGIC_TAP) + 0.16, MET2)
    for y in (middle(BOTTOM_TAP), middle(LOGIC_TAP)):
        via(cell, x, y, "met1", "met2")
    via(cell, x, middle(FILTER_TAP), "li1", "met2")

    # vdda: the middle tap and the taps under the long sources and the filter mirror
    trunk(cell, VDDA_X, middle(MIDDLE_TAP), middle(TOP_TAP))
    via(cell, VDDA_X, middle(TOP_TAP), "met1", "met2")
    for x, span in ((MIRROR_TAP_X, MIRROR_TAP), (SOURCE_TAP_X, SOURCE_TAP)):
        via(cell, x, middle(span), "li1", "met2")
        trunk(cell, x, middle(span), middle(TOP_TAP))
        via(cell, x, middle(TOP_TAP), "met1", "met2")


def wire_exits(cell, groups):
    """precharge and precharge_n from the logic band down to the switches and the limiter."""
    logic = groups["logic"]
    t1, t4 = TRACKS[0], TRACKS[3]

    # precharge straight down from the buffer's drain
    x = logic["hold"]["p"].terminals[-1].center().x
    assert abs(x - PRECHARGE_TRUNK_X) < 0.01
    via(cell, x, t1, "li1", "met2")
    trunk(cell, x, PRECHARGE_UB_Y, t1)

    # precharge_n over to a free column, then down
    x = logic["hold_n"]["p"].terminals[-1].center().x
    mcon(cell, x, t4)
    segment(cell, PRECHARGE_N_TRUNK_X, x, t4)
    via(cell, PRECHARGE_N_TRUNK_X, t4, "met1", "met2")
    trunk(cell, PRECHARGE_N_TRUNK_X, PRECHARGE_N_UB_Y, t4)

    # pbias, which the comparator does not use
    vwire(cell, "met2", 0.3, PBIAS_Y - 0.25, PBIAS_Y + 0.25, MET2)
    port(cell, "met2", 0.3, PBIAS_Y, "pbias")


def draw_capacitors(cell):
    """XCbaseline over the leaf on the bottom rail, XCdrive over the local row on the logic tap's rail."""
    top, bottom = mim(cell, *BASELINE)
    drive_top, drive_bottom = mim(cell, *DRIVE_CAP)

    # bottom plates down to the vssa rails, with every via2 clear of the capm
    rect(cell, "met3", bottom.left, BOTTOM_TAP[0], bottom.right, bottom.bottom)
    for x in PLATE_VIAS:
        via(cell, x, middle(BOTTOM_TAP), "met1", "met3")
    x = middle((drive_bottom.left, drive_bottom.right))
    rect(cell, "met3", x - 0.25, drive_bottom.top, x + 0.25, middle(LOGIC_TAP))
    via(cell, x, middle(LOGIC_TAP), "met1", "met3")

    # vbl from the top plate out to the left of the capm, down onto the vbl line
    x, y = VBL_EXIT
    rect(cell, "met4", x - 0.25, y - 0.25, top.left + 0.5, y + 0.25)
    via(cell, x, y, "met1", "met4")

    # drive from XCdrive's top plate out to its right, onto the drive trunk
    x, y = DRIVE_EXIT
    rect(cell, "met4", drive_top.right - 0.5, y - 0.25, x + 0.25, y + 0.25)
    via(cell, x, y, "met2", "met4")
    rect(cell, "met2", DRIVE_X - 0.15, y - 0.185, x, y + 0.185)


def draw_supplies(cell, groups):
    tap(cell, "substrate", 0.1, BOTTOM_TAP[0], RIGHT - 0.1, BOTTOM_TAP[1])
    hwire(cell, "met1", 0, RIGHT, middle(BOTTOM_TAP), MET1)
    label(cell, "met1", 1.0, middle(BOTTOM_TAP), "vssa")
    column = tap(cell, "substrate", LEFT_TAP[0], BOTTOM_TAP[1], LEFT_TAP[1], 15.0)
    rect(cell, "li1", column.left, BOTTOM_TAP[1] - 0.12, column.right, column.bottom)
    cluster = tap(cell, "substrate", 0.1, CLUSTER_TAP[0], 5.2, CLUSTER_TAP[1])
    rect(cell, "li1", column.left, column.top, column.right, cluster.top)
    rect(cell, "psdm", LEFT_TAP[0] - 0.125, 14.9, LEFT_TAP[1] + 0.125, CLUSTER_TAP[0])
    tap(cell, "substrate", BIAS_X - 0.1, FILTER_TAP[0], BIAS_X + 13.4, FILTER_TAP[1])
    tap(cell, "substrate", 0.1, LOGIC_TAP[0], RIGHT - 0.1, LOGIC_TAP[1])

    # well taps under the top rail, the middle of the core, the long sources and the filter mirror
    sources = groups["sources"].units
    tap(cell, "well", 0.1, TOP_TAP[0], RIGHT - 0.1, TOP_TAP[1])
    tap(cell, "well", 0.55, MIDDLE_TAP[0], 14.0, MIDDLE_TAP[1])
    tap(cell, "well", sources[0].diffusion.left, SOURCE_TAP[0], sources[-1].diffusion.right, SOURCE_TAP[1])
    tap(cell, "well", 14.3, MIRROR_TAP[0], 22.1, MIRROR_TAP[1])

    # one n-well over every PMOS group; under the stage 1 mirror it stops short of the follower
    rect(cell, "nwell", -0.08, 20.5, 14.56, LOGIC_P_Y + 1.18)
    rect(cell, "nwell", MIRROR[0] - 0.18, MIRROR[1] - 0.18, 14.56, 20.5)
    rect(cell, "nwell", 14.04, SWITCH_P_Y - 0.18, RIGHT + 0.08, LOGIC_P_Y + 1.18)
    rect(cell, "nwell", sources[0].diffusion.left - 0.18, SOURCE_TAP[0] - 0.18, RIGHT + 0.08, TOP_TAP[1])

    # n implant over the tail and filter pair columns
    rect(cell, "nsdm", TAIL_X - 0.125, COLUMN_Y - 0.125, FILTER_X + 4.58 + 0.125, 14.75 + 0.125)
    rect(cell, "nsdm", LIMIT[0] - 0.125, 14.75, LIMIT[0] + 1.58 + 0.125, PAIR[1] - 0.125)
    return column


def wire(cell, groups):
    left_tap = draw_supplies(cell, groups)
    wire_columns(cell, groups, left_tap)
    groups["armed_n_x"] = wire_filter_bias(cell, groups)
    wire_filter_pair(cell, groups)
    wire_pair(cell, groups)
    wire_cluster(cell, groups)
    wire_limiter(cell, groups)
    wire_pmos(cell, groups)
    wire_supplies(cell, groups)
    wire_logic(cell, groups)
    wire_exits(cell, groups)
    draw_capacitors(cell)


def draw_comparator(layout):
    cell = layout.create_cell("comparator")
    groups = {}
    groups["tail"] = draw_tail(cell)
    groups["filter_pair"] = draw_filter_pair(cell)
    groups["filter_bias"] = draw_filter_bias(cell)
    groups["pair"] = draw_pair(cell)
    groups["cluster"] = draw_cluster(cell)
    groups["level_n"] = draw_level_n(cell)
    groups["limit"] = draw_limit(cell)
    groups["chain"] = draw_chain(cell)
    groups["limit_mirror"] = draw_limit_mirror(cell)
    groups["hold"] = draw_hold(cell)
    groups["mirror"] = draw_mirror(cell)
    groups["hysteresis_off"] = draw_hysteresis_off(cell)
    groups["switches"] = draw_switches(cell)
    groups["filter_mirror"] = draw_filter_mirror(cell)
    left = groups["filter_mirror"].gate_contacts[1].right + SOURCE_GAP - 0.405
    groups["sources"], groups["sources_gate"] = draw_sources(cell, left)
    groups["local"], groups["local_gate"] = draw_local(cell)
    groups["logic"] = draw_logic(cell)
    if "wire" in globals():
        wire(cell, groups)
    merge_npc(cell)
    return cell


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds"
    layout = db.Layout()
    layout.dbu = DBU
    draw_comparator(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")
