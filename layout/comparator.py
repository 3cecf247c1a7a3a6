# Comparator leaf layout

import os
import sys

import klayout.db as db

from devices import (CONTACT, DBU, LI_ENCLOSURE, NPC_ENCLOSURE, band_contact, diode, hwire, label, mim, mos,
                     rect, side_contact, split_row, tap, tied_row, turned, unit_row, via, vwire)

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
STAGE_TAP = (17.45, 17.86)
MIDDLE_TAP = (22.6, 23.01)
TOP_TAP = (28.13, 28.54)
LOGIC_TAP = (31.72, 32.13)

# stage 1 and filter pair columns, turned so that their units stack upwards
COLUMN_Y = 1.05
TAIL_X = 0.78
PAIR_X = 5.63
FILTER_X = 8.71

# filter bias rows, the upper one half a pitch to the right
BIAS_X = 14.35
BIAS_Y = (0.68, 3.71)
BIAS_SHIFT = 0.345

# filter bias units: d filter diode, t filter tail, s limit sink and r XMarm_leak; the upper
# row is the lower one turned about the block's centre, with a limit sink for XMarm_leak
LOWER_ORDER = "dtdsdtddtddtddtdr"
UPPER_ORDER = "sdtddtddtddtdsdtd"

# stage 2 and the stage 1 mirror
CASCODE = (1.0, 15.5)
STAGE_Y = 18.13
STAGE_X = 4.9
MIRROR = (5.0, 19.75)
LIMIT = (0.15, 18.5)
HOLD = (2.9, 20.3)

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


# filter bias buses between the rows
BIAS_BUS = {"d": 2.5, "t": 2.985, "s": 3.47}

# met2 trunks in the stage 1 area
SUM_X = 3.0
VREF_X = 2.375
LOCAL_X2 = 5.215
VOUT_X = 6.42
DECISION_X = 7.5
LOAD_X = 8.1
VDDA_X = 8.75
FILTER_IN_X = 11.0
FILTER_TAIL_X = 13.7
LIMIT_X = 14.2
FILTER_LOAD_X = 15.65
LIMIT_MIRROR_X = 0.97
LEVEL_X = 13.2
FILTER_OUT_X = 17.8
VREF_SWITCH_X = 14.335
PRECHARGE_TRUNK_X = 25.7
PRECHARGE_N_TRUNK_X = 24.6
STARTUP_DOWN_X = 10.45
ARMED_N_X = 19.4
STARTUP_X = 18.3
VSSA_X = 22.7
STAGE_TAP_X = 12.0
MIRROR_TAP_X = 21.9
SOURCE_TAP_X = 23.75
HOLD_IN_X = 3.2
PRECHARGE_X = 4.3
DRIVE_X = 5.8

# met1 lines across the stage 1 area
NBIAS_Y = 0.775
FILTER_TAIL_Y = 4.3
FILTER_LOAD_Y = 5.3
VBL_Y = 8.94
VREF_Y = 9.6
LOCAL_Y = 13.0
LIMIT_Y = 14.8
VREF_PORT_Y = 16.1
CASCODE_Y = 16.435
VOUT_Y = 17.3
FILTER_IN_Y = 17.75
PRECHARGE_Y = 19.2
DECISION_Y = 19.435
DRIVE_Y = 18.7
LOAD_Y = 19.775
HYSTERESIS_Y = 21.8
LOCAL_STRAP_Y = 21.9
LEVEL_Y = 18.72
LEVEL_OFF_Y = 20.79
FILTER_OUT_Y = 10.45
PRECHARGE_UB_Y = 8.3
PRECHARGE_N_UB_Y = 9.79
STARTUP_UB_Y = 6.94
STARTUP_CROSS_Y = 15.5
PRECHARGE_LT_Y = 22.35
PRECHARGE_N_LT_Y = 21.3
DRIVE_OFF_Y = 20.35
ARMED_N_Y = 27.2
STARTUP_Y = 27.2
PBIAS_Y = 24.5

# capacitors: capm lower left, width and length
BASELINE = (5.9, 0.5, 22, 23)
DRIVE_CAP = (7.6, 24.4, 4, 4)
PLATE_VIAS = (9.0, 12.0, 16.0, 20.0, 26.0)
VBL_EXIT = (4.25, VBL_Y)
DRIVE_EXIT = (5.4, 26.5)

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


def draw_tail(cell):
    """XMlocal_sink above XMtail1 to 8, a dummy at each end on nbias."""
    return turned(cell, "R270", TAIL_X, COLUMN_Y,
                  lambda scratch: tied_row(scratch, "nfet", 0, 0, 1, 4, 9, implant=False))


def draw_pair(cell):
    """XMinput (A) and XMbaseline (B) as two units each, in common-centroid order."""
    return turned(cell, "R270", PAIR_X, COLUMN_Y,
                  lambda scratch: split_row(scratch, "nfet", 0, 0, 2, 1, "ABBA", implant=False))


def draw_filter_pair(cell):
    """XMfilter_input1 and 2 (A) outside XMfilter_output1 and 2 (B)."""
    return turned(cell, "R90", FILTER_X, COLUMN_Y,
                  lambda scratch: split_row(scratch, "nfet", 0, 0, 2, 4, "ABBA", implant=False))


def draw_filter_bias(cell):
    """The 20 filter diodes, 10 filter tails, 3 limit sinks and XMarm_leak in two rows."""
    lower = tied_row(cell, "nfet", BIAS_X, BIAS_Y[0], 0.42, 1, 17)
    upper = turned(cell, "MX", BIAS_X + BIAS_SHIFT, BIAS_Y[1],
                   lambda scratch: tied_row(scratch, "nfet", 0, 0, 0.42, 1, 17))
    return lower, upper


def draw_cascode(cell):
    """XMcascode, from sum up to the decision node, above the tail column."""
    return single(cell, "nfet", CASCODE[0], CASCODE[1], 4, 0.5, -1)


def draw_stage2(cell):
    """XMfollower, XMclamp and XMamplifier on one decision gate, XMkick, XMhysteresis_on and
    XMlevel_n."""
    devices = {}
    devices["follower"] = single(cell, "nfet", STAGE_X, STAGE_Y, 2, 0.5, 1)

    # clamp and amplifier share their gate band and its contact
    x = STAGE_X + 2.8
    clamp = mos(cell, "nfet", x, STAGE_Y, 0.42, 0.5, orient="R90")
    amplifier = mos(cell, "nfet", x + 0.97, STAGE_Y, 2, 0.5, orient="R90")
    band = clamp.gates[0]
    rect(cell, "poly", clamp.diffusion.right, band.bottom, amplifier.diffusion.left, band.top)
    contact = band_contact(cell, band, clamp.diffusion.right + 0.19, amplifier.diffusion.left - 0.19)
    devices["clamp"] = (clamp, contact)
    devices["amplifier"] = (amplifier, contact)

    # XMkick and XMhysteresis_on share one contact on level, their bands centred alike
    x = amplifier.diffusion.right + 0.55
    devices["kick"] = single(cell, "nfet", x, STAGE_Y + 0.175, 0.42, 0.15, 1)
    devices["hysteresis_on"] = single(cell, "nfet", x + 0.97, STAGE_Y, 0.42, 0.5, -1)

    # XMlevel_n, drive to level, beside the stage it follows
    x += 0.97 + 0.42 + 0.47
    devices["level"] = single(cell, "nfet", x, STAGE_Y, 0.42, 0.5, 1)
    rect(cell, "nsdm", LIMIT[0] - 0.125, STAGE_Y - 0.125, x + 0.42 + 0.125, STAGE_Y + 1.08 + 0.125)
    return devices


def draw_mirror(cell):
    """XMload (A) and XMcopy (B) as two units each in ABBA order, a dummy at each end on vdda.

    The dummies have gates of their own: tied to load, their junctions would add to the
    node that sets stage 1's speed.
    """
    return unit_row(cell, "pfet", MIRROR[0], MIRROR[1], 0.5, 2, 4, dummies=True, strip=False, well=False)


def draw_limit(cell):
    """XMlimit, XMinput_hold_n, XMlimit_replica and XMlimit_off in series on one diffusion.

    From the left: vout, filter_in, vref, limit_gate and vssa.
    """
    return chain(cell, "nfet", LIMIT[0], LIMIT[1], 0.42, [1, 0.5, 1, 0.5], [-1, 1, -1, 1])


def draw_limit_mirror(cell):
    """XMlimit_diode and XMlimit_copy, and XMinput_hold_p beside them."""
    pair = unit_row(cell, "pfet", LIMIT[0] + 0.55, MIRROR[1], 0.5, 2, 2, well=False)
    hold = single(cell, "pfet", HOLD[0], HOLD[1], 0.42, 0.5, 1)
    rect(cell, "psdm", LIMIT[0] + 0.425, MIRROR[1] - 0.125, HOLD[0] + 0.545, MIRROR[1] + 2.705)
    return pair, hold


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


def draw_hysteresis_off(cell):
    """XMhysteresis_off, from hysteresis to drive, beside the stage 1 mirror."""
    return single(cell, "pfet", 12.1, MIRROR[1] + 0.5, 0.42, 0.5, 1)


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


def wire_columns(cell, groups, left_tap):
    """Sources, tail, dummies and nbias of the stage 1 and filter pair columns."""
    tail, pair, filter_pair = groups["tail"], groups["pair"], groups["filter_pair"]

    # tail sources to the tap column, dummies of the pairs to the taps
    for unit in tail.units:
        reach(cell, unit.terminals[0], left_tap.left)
    for row in (pair, filter_pair):
        bottom, top = sorted(row.dummies, key=lambda box: box.bottom)
        li(cell, bottom.left, BOTTOM_TAP[1] - 0.12, bottom.right, bottom.bottom)
        li(cell, top.left, top.top, top.right, STAGE_TAP[0] + 0.12)

    # tail: drains of XMtail1 to 8 onto the pair's sources
    drains = [unit.terminals[1] for unit in tail.units[1:]]
    sources = [unit.terminals[0] for unit in pair.units]
    low, high = min(s.bottom for s in sources), max(d.top for d in drains)
    li(cell, drains[0].left, min(d.bottom for d in drains), drains[0].right, high)
    li(cell, drains[0].left, low, sources[0].right, high)
    li(cell, sources[0].left, high, sources[0].right, max(s.top for s in sources))

    # nbias from the bottom tie to the left edge
    tie = min(tail.gate_contacts, key=lambda box: box.bottom)
    mcon(cell, 1.2, NBIAS_Y)
    hwire(cell, "met1", 0.1, 1.36, NBIAS_Y, 0.23)
    via(cell, 0.3, NBIAS_Y, "met1", "met2")
    vwire(cell, "met2", 0.3, NBIAS_Y - 0.25, NBIAS_Y + 0.25, MET2)
    port(cell, "met2", 0.3, NBIAS_Y, "nbias")
    assert tie.bottom < NBIAS_Y < tie.top

    # filter pair sources joined for filter_tail
    sources = [unit.terminals[0] for unit in filter_pair.units]
    li(cell, sources[0].left, sources[0].bottom, sources[0].right, sources[-1].top)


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


def wire_stage1(cell, groups):
    """sum, vref, vout, decision, load, vbl and the filter nets across the stage 1 area."""
    pair, filter_pair = groups["pair"], groups["filter_pair"]
    cascode, cascode_gate = groups["cascode"]
    chain, pads = groups["limit"]
    stage = groups["stage2"]

    # sum from the bottom edge to the cascode's source
    source, drain = cascode.terminals
    vwire(cell, "met2", SUM_X, 0, source.center().y + 0.16, MET2)
    via(cell, SUM_X, source.center().y, "li1", "met2")
    port(cell, "met2", SUM_X, 0.3, "sum")

    # vref: left edge to the cascode's gate, the chain, XMinput_hold_p and the switches
    vwire(cell, "met2", 0.3, VREF_Y - 0.16, VREF_PORT_Y + 0.25, MET2)
    port(cell, "met2", 0.3, VREF_PORT_Y, "vref")
    for y in (VREF_Y, VREF_PORT_Y):
        via(cell, 0.3, y, "met1", "met2")
    line(cell, 0.3, VREF_X, VREF_PORT_Y)
    mcon(cell, cascode_gate.center().x, VREF_PORT_Y)
    via(cell, VREF_X, VREF_PORT_Y, "met1", "met2")
    hold, _ = groups["limit_mirror"][1]
    top = hold.terminals[1].center().y
    trunk(cell, VREF_X, VREF_PORT_Y, top)
    via(cell, VREF_X, chain.terminals[2].center().y, "li1", "met2")
    via(cell, VREF_X, top, "met1", "met2")
    line(cell, VREF_X, hold.terminals[1].center().x, top)
    mcon(cell, hold.terminals[1].center().x, top)
    line(cell, 0.3, 14.335, VREF_Y)

    # vout: top edge down to both XMinput units, and over to XMlimit's drain
    contacts = pair.contacts["A"]
    vwire(cell, "met2", VOUT_X, min(c.center().y for c in contacts) - 0.16, TOP, SIGNAL)
    port(cell, "met2", VOUT_X, TOP - 0.3, "vout")
    for contact in contacts:
        via(cell, VOUT_X, contact.center().y, "li1", "met2")
    via(cell, VOUT_X, VOUT_Y, "met1", "met2")
    line(cell, chain.terminals[0].center().x, VOUT_X, VOUT_Y)
    stub(cell, chain.terminals[0], VOUT_Y - 0.085)
    mcon(cell, chain.terminals[0].center().x, VOUT_Y)

    # decision: XMbaseline's drains, the cascode, stage 2 and the mirror's copy
    upper, lower = pair.units[1].terminals[1], pair.units[2].terminals[1]
    li(cell, upper.left, lower.bottom, upper.right, upper.top)
    x = upper.center().x
    mcon(cell, x, 10.5)
    line(cell, x, DECISION_X, 10.5)
    via(cell, DECISION_X, 10.5, "met1", "met2")
    trunk(cell, DECISION_X, 10.5, DECISION_Y, SIGNAL)
    via(cell, DECISION_X, DECISION_Y, "li1", "met2")
    mcon(cell, drain.right - 0.15, CASCODE_Y)
    line(cell, drain.right - 0.15, DECISION_X, CASCODE_Y)
    via(cell, DECISION_X, CASCODE_Y, "met1", "met2")
    on, _ = stage["hysteresis_on"]
    li(cell, STAGE_X, DECISION_Y - 0.085, on.diffusion.right, DECISION_Y + 0.085)
    follower, _ = stage["follower"]
    stub(cell, follower.terminals[1], DECISION_Y)
    clamp, contact = stage["clamp"]
    bottom = clamp.terminals[0]
    li(cell, bottom.left, bottom.bottom, contact.right, bottom.top)
    li(cell, contact.left, bottom.bottom, contact.right, DECISION_Y)
    stub(cell, on.terminals[1], DECISION_Y)

    # XMkick: both ends on decision, tied on its left, where XMamplifier leaves room
    kick, _ = stage["kick"]
    low, high = kick.terminals
    edge = kick.diffusion.left - 0.19
    for terminal in (low, high):
        li(cell, edge - 0.17, terminal.bottom, terminal.right, terminal.top)
    li(cell, edge - 0.17, low.bottom, edge, DECISION_Y)

    # load: XMinput's drains up to the mirror's middle gap contact, which is its gate
    for unit, y in ((pair.units[3], 4.8), (pair.units[0], 13.6)):
        x = unit.terminals[1].center().x
        mcon(cell, x, y)
        line(cell, x, LOAD_X, y)
        via(cell, LOAD_X, y, "met1", "met2")
    mirror = groups["mirror"]
    gate = mirror.gate_contacts[1]
    li(cell, gate.left, LOAD_Y - 0.085, gate.right, gate.top)
    trunk(cell, LOAD_X, 4.8, LOAD_Y, SIGNAL)
    via(cell, LOAD_X, LOAD_Y, "li1", "met2")
    assert gate.left <= LOAD_X - 0.085 + 1e-6 and LOAD_X + 0.085 <= gate.right + 1e-6

    # vdda down to XMfilter_input2, XMfilter_output2 and XMfollower
    upper, lower = filter_pair.units[3].terminals[1], filter_pair.units[2].terminals[1]
    li(cell, lower.left, lower.bottom, lower.right, upper.top)
    via(cell, lower.center().x, 12.3, "li1", "met2")
    hwire(cell, "met2", VDDA_X, lower.center().x, 12.3, MET2)
    trunk(cell, VDDA_X, 12.3, middle(MIDDLE_TAP))
    via(cell, VDDA_X, middle(MIDDLE_TAP), "li1", "met2")
    x = follower.terminals[0].center().x + 0.5
    mcon(cell, x, follower.terminals[0].center().y)
    line(cell, x, VDDA_X, follower.terminals[0].center().y)
    via(cell, VDDA_X, follower.terminals[0].center().y, "met1", "met2")

    # vbl between the two pairs' B gates, XMfilter_output1's drain and the switches
    contact = pair.contacts["B"][0]
    mcon(cell, VOUT_X, VBL_Y)
    drain = filter_pair.units[1].terminals[1]
    gate = filter_pair.contacts["B"][0]
    li(cell, drain.left, drain.bottom, drain.right, gate.top)
    li(cell, drain.left, min(gate.bottom, VBL_Y - 0.085), gate.left, max(gate.top, VBL_Y + 0.085))
    mcon(cell, drain.right + 0.3, VBL_Y)
    line(cell, VOUT_X, SWITCH_X + 1.81, VBL_Y)
    assert contact.bottom < VBL_Y < contact.top and gate.bottom < VBL_Y < gate.top

    # filter_in: both XMfilter_input gates, the chain and XMinput_hold_p
    for contact in filter_pair.contacts["A"]:
        via(cell, FILTER_IN_X, contact.center().y, "li1", "met2")
    trunk(cell, FILTER_IN_X, filter_pair.contacts["A"][0].center().y, FILTER_IN_Y)
    via(cell, FILTER_IN_X, FILTER_IN_Y, "met1", "met2")
    x = chain.terminals[1].center().x
    line(cell, x, FILTER_IN_X, FILTER_IN_Y)
    via(cell, x, FILTER_IN_Y, "met1", "met2")
    trunk(cell, x, FILTER_IN_Y, chain.terminals[1].center().y)
    via(cell, x, chain.terminals[1].center().y, "li1", "met2")
    via(cell, HOLD_IN_X, FILTER_IN_Y, "met1", "met2")
    bottom = hold.terminals[0]
    trunk(cell, HOLD_IN_X, FILTER_IN_Y, bottom.center().y)
    via(cell, HOLD_IN_X, bottom.center().y, "met1", "met2")
    line(cell, bottom.center().x, HOLD_IN_X, bottom.center().y)
    mcon(cell, bottom.center().x, bottom.center().y)

    # filter_tail from the bus to the filter pair's sources
    source = filter_pair.units[0].terminals[0]
    mcon(cell, source.center().x, FILTER_TAIL_Y)
    line(cell, source.center().x, FILTER_TAIL_X, FILTER_TAIL_Y)
    for y in (BIAS_BUS["t"], FILTER_TAIL_Y):
        via(cell, FILTER_TAIL_X, y, "met1", "met2")
    trunk(cell, FILTER_TAIL_X, BIAS_BUS["t"], FILTER_TAIL_Y)

    # filter_load from XMfilter_input1 to the filter mirror
    drain = filter_pair.units[0].terminals[1]
    mcon(cell, drain.center().x, FILTER_LOAD_Y)
    line(cell, drain.center().x, FILTER_LOAD_X, FILTER_LOAD_Y)
    via(cell, FILTER_LOAD_X, FILTER_LOAD_Y, "met1", "met2")
    dummy_drain = 11.425
    trunk(cell, FILTER_LOAD_X, FILTER_LOAD_Y, dummy_drain)
    via(cell, FILTER_LOAD_X, dummy_drain, "li1", "met2")


def wire_limit(cell, groups):
    """limit_mirror, limit_gate and precharge around the slew limiter."""
    chain, pads = groups["limit"]
    pair, (hold, hold_gate) = groups["limit_mirror"]

    # limit_mirror from the bias bus to XMlimit_diode, a diode through the gap contact
    via(cell, LIMIT_X, BIAS_BUS["s"], "met1", "met2")
    trunk(cell, LIMIT_X, BIAS_BUS["s"], LIMIT_Y)
    via(cell, LIMIT_X, LIMIT_Y, "met1", "met2")
    line(cell, LIMIT_MIRROR_X, LIMIT_X, LIMIT_Y)
    via(cell, LIMIT_MIRROR_X, LIMIT_Y, "met1", "met2")
    drain = pair.units[0].terminals[0]
    trunk(cell, LIMIT_MIRROR_X, LIMIT_Y, drain.center().y)
    via(cell, LIMIT_MIRROR_X, drain.center().y, "li1", "met2")
    diode(cell, pair, 0, 0)

    # limit_gate: XMlimit and XMlimit_replica gates, the replica's drain and XMlimit_copy
    t3 = chain.terminals[3]
    low = pads[0].bottom
    li(cell, pads[0].left, low, t3.right, low + 0.17)
    li(cell, t3.left, low, t3.right, t3.bottom)
    copy = pair.units[1].terminals[0]
    li(cell, t3.left, t3.top, t3.right, copy.top)
    li(cell, copy.left, copy.bottom, t3.right, copy.top)

    # vssa for XMlimit_off, vdda for the limit mirror
    li(cell, chain.terminals[4].left, STAGE_TAP[1] - 0.12, chain.terminals[4].right, chain.terminals[4].bottom)
    for unit in pair.units:
        stub(cell, unit.terminals[1], MIDDLE_TAP[0] + 0.12)

    # precharge on XMinput_hold_n and XMlimit_off, precharge_n on XMinput_hold_p
    y = PRECHARGE_Y
    for pad in (pads[1], pads[3]):
        mcon(cell, pad.center().x, y)
    line(cell, pads[1].center().x, PRECHARGE_X, y)
    via(cell, PRECHARGE_X, y, "met1", "met2")


def wire_stage2(cell, groups):
    """The stage 1 mirror, drive, level and hysteresis around stage 2."""
    stage = groups["stage2"]
    mirror = groups["mirror"]
    local = groups["local"]
    off, off_gate = groups["hysteresis_off"]

    # mirror: copy drains onto the decision strip, load units onto the gate, dummies on vdda
    for index in (1, 2):
        stub(cell, mirror.units[index].terminals[0], DECISION_Y)
    for index in (0, 3):
        diode(cell, mirror, index, 0)
    for unit in mirror.units:
        stub(cell, unit.terminals[1], MIDDLE_TAP[0] + 0.12)
    for tie in mirror.dummies:
        li(cell, tie.left, tie.top, tie.right, MIDDLE_TAP[0] + 0.12)

    # sources of XMamplifier and XMlevel_n to the tap
    amplifier, contact = stage["amplifier"]
    shifter, shifter_gate = stage["level"]
    for device in (amplifier, shifter):
        stub(cell, device.terminals[0], STAGE_TAP[1] - 0.12)

    # drive: follower gate and clamp source on li1, amplifier drain, drive PMOS,
    # XMhysteresis_off and XMlevel_n
    follower, follower_gate = stage["follower"]
    clamp, _ = stage["clamp"]
    top = clamp.terminals[1]
    li(cell, follower_gate.left, follower_gate.bottom, follower_gate.right, top.top)
    li(cell, follower_gate.left, top.bottom, top.left, top.top)
    mcon(cell, follower_gate.center().x, DRIVE_Y)
    x = amplifier.terminals[1].center().x
    mcon(cell, x, amplifier.terminals[1].center().y)
    hwire(cell, "met1", DRIVE_X - 0.16, x + 0.16, DRIVE_Y, 0.23)
    vwire(cell, "met1", x, DRIVE_Y, amplifier.terminals[1].center().y + 0.145, 0.32)
    via(cell, DRIVE_X, DRIVE_Y, "met1", "met2")
    first, second = local.units[1].terminals[0], local.units[2].terminals[0]
    li(cell, first.left, first.bottom, second.right, first.top)
    trunk(cell, DRIVE_X, DRIVE_Y, DRIVE_EXIT[1], SIGNAL)
    via(cell, DRIVE_X, first.center().y, "li1", "met2")
    bottom = off.terminals[0]
    stub(cell, bottom, DRIVE_OFF_Y - 0.085)
    via(cell, DRIVE_X, DRIVE_OFF_Y, "met1", "met2")
    x = shifter_gate.center().x
    line(cell, DRIVE_X, x, DRIVE_OFF_Y)
    mcon(cell, bottom.center().x, DRIVE_OFF_Y)
    via(cell, x, DRIVE_OFF_Y, "met1", "met2")
    trunk(cell, x, shifter_gate.center().y, DRIVE_OFF_Y, SIGNAL)
    via(cell, x, shifter_gate.center().y, "li1", "met2")

    # level: XMkick and XMhysteresis_on gates and XMlevel_n's drain, then up the level trunk
    _, shared = stage["kick"]
    drain = shifter.terminals[1]
    mcon(cell, shared.center().x, LEVEL_Y)
    line(cell, shared.center().x, LEVEL_X, LEVEL_Y)
    vwire(cell, "met1", LEVEL_X, LEVEL_Y - 0.115, drain.center().y + 0.16, 0.32)
    via(cell, LEVEL_X, drain.center().y, "li1", "met2")
    assert drain.left <= LEVEL_X - 0.085
    mcon(cell, off_gate.center().x, LEVEL_OFF_Y)
    line(cell, off_gate.center().x, LEVEL_X, LEVEL_OFF_Y)
    via(cell, LEVEL_X, LEVEL_OFF_Y, "met1", "met2")
    trunk(cell, LEVEL_X, drain.center().y, TRACKS[0], SIGNAL)

    # hysteresis: XMhysteresis_on's source and XMhysteresis_off's source
    on, _ = stage["hysteresis_on"]
    source = on.terminals[0]
    via(cell, source.center().x, source.center().y, "li1", "met2")
    trunk(cell, source.center().x, source.center().y, HYSTERESIS_Y)
    via(cell, source.center().x, HYSTERESIS_Y, "met1", "met2")
    top = off.terminals[1]
    stub(cell, top, HYSTERESIS_Y + 0.085)
    mcon(cell, top.center().x, HYSTERESIS_Y)
    return source.center().x


def wire_pmos(cell, groups):
    """The local line, the long sources, the filter mirror and the filter switches."""
    local = groups["local"]
    sources, _ = groups["sources"], groups["sources_gate"]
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

    # level: XMlevel_p1 to 3 joined onto the level trunk
    first, last = local.units[3].terminals[0], local.units[5].terminals[0]
    li(cell, first.left, first.bottom, last.right, first.top)
    via(cell, LEVEL_X, first.center().y, "li1", "met2")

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
    off = groups["hysteresis_off"][0].terminals[1].center().x
    line(cell, min(groups["hysteresis_x"], off), top.center().x, HYSTERESIS_Y)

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

    # the stage 2 tap down to the rail, through a via stack of the capacitor's plate
    vwire(cell, "met2", STAGE_TAP_X, middle(BOTTOM_TAP) - 0.16, middle(STAGE_TAP) + 0.16, MET2)
    via(cell, STAGE_TAP_X, middle(STAGE_TAP), "li1", "met2")

    # vdda: the middle tap and the taps under the long sources and the filter mirror
    trunk(cell, VDDA_X, middle(MIDDLE_TAP), middle(TOP_TAP))
    via(cell, VDDA_X, middle(TOP_TAP), "met1", "met2")
    for x, span in ((MIRROR_TAP_X, MIRROR_TAP), (SOURCE_TAP_X, SOURCE_TAP)):
        via(cell, x, middle(span), "li1", "met2")
        trunk(cell, x, middle(span), middle(TOP_TAP))
        via(cell, x, middle(TOP_TAP), "met1", "met2")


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

    # level_n: the keeper, XMflag_clear, inverter 1 and inverter 2
    tap_to(cell, clear["p_gate"], t3)
    xs = [clear["p_gate"].center().x, clear["n_gates"][0].center().x, out("inverter1"),
          pad("inverter2").center().x]
    for x in xs:
        mcon(cell, x, t3)
    segment(cell, min(xs), max(xs), t3)

    # armed to XMflag_armed
    gate = clear["n_gates"][1]
    tap_to(cell, gate, t4)
    for x in (gate.center().x, out("arm")):
        mcon(cell, x, t4)
    segment(cell, gate.center().x, out("arm"), t4)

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


def wire_exits(cell, groups):
    """precharge and precharge_n from the logic band down to the switches and the limiter."""
    logic = groups["logic"]
    t1, t4 = TRACKS[0], TRACKS[3]

    # precharge straight down from the buffer's drain
    x = logic["hold"]["p"].terminals[-1].center().x
    assert abs(x - PRECHARGE_TRUNK_X) < 0.01
    via(cell, x, t1, "li1", "met2")
    trunk(cell, x, PRECHARGE_UB_Y, t1)
    via(cell, x, PRECHARGE_LT_Y, "met1", "met2")
    line(cell, PRECHARGE_X, x, PRECHARGE_LT_Y)
    via(cell, PRECHARGE_X, PRECHARGE_LT_Y, "met1", "met2")
    trunk(cell, PRECHARGE_X, PRECHARGE_Y, PRECHARGE_LT_Y)

    # precharge_n over to a free column, then down
    x = logic["hold_n"]["p"].terminals[-1].center().x
    mcon(cell, x, t4)
    segment(cell, PRECHARGE_N_TRUNK_X, x, t4)
    via(cell, PRECHARGE_N_TRUNK_X, t4, "met1", "met2")
    trunk(cell, PRECHARGE_N_TRUNK_X, PRECHARGE_N_UB_Y, t4)
    via(cell, PRECHARGE_N_TRUNK_X, PRECHARGE_N_LT_Y, "met1", "met2")
    hold, hold_gate = groups["limit_mirror"][1]
    tap_to(cell, hold_gate, PRECHARGE_N_LT_Y)
    mcon(cell, hold_gate.center().x, PRECHARGE_N_LT_Y)
    line(cell, hold_gate.center().x, PRECHARGE_N_TRUNK_X, PRECHARGE_N_LT_Y)

    # pbias, which the comparator does not use
    vwire(cell, "met2", 0.3, PBIAS_Y - 0.25, PBIAS_Y + 0.25, MET2)
    port(cell, "met2", 0.3, PBIAS_Y, "pbias")


def draw_capacitors(cell):
    """XCbaseline over the leaf and XCdrive above it, both on one vssa bottom plate."""
    top, bottom = mim(cell, *BASELINE)
    drive_top, drive_bottom = mim(cell, *DRIVE_CAP)

    # bottom plates joined, and down to the vssa rail with every via2 clear of the capm
    rect(cell, "met3", drive_bottom.left - 1.3, bottom.top, drive_bottom.right + 1.2, drive_bottom.bottom + 0.7)
    rect(cell, "met3", bottom.left, BOTTOM_TAP[0], bottom.right, bottom.bottom)
    for x in PLATE_VIAS:
        via(cell, x, middle(BOTTOM_TAP), "met1", "met3")

    # vbl from the top plate out to the left of the capm, down onto the vbl line
    x, y = VBL_EXIT
    rect(cell, "met4", x - 0.25, y - 0.25, top.left + 0.5, y + 0.25)
    via(cell, x, y, "met1", "met4")
    line(cell, x, VOUT_X, y)

    # drive from XCdrive's top plate out to its left, onto the drive trunk
    x, y = DRIVE_EXIT
    rect(cell, "met4", x - 0.25, y - 0.25, drive_top.left + 0.5, y + 0.25)
    via(cell, x, y, "met2", "met4")
    rect(cell, "met2", x - 0.185, y - 0.185, DRIVE_X + 0.15, y + 0.185)


def draw_supplies(cell, groups):
    tap(cell, "substrate", 0.1, BOTTOM_TAP[0], RIGHT - 0.1, BOTTOM_TAP[1])
    hwire(cell, "met1", 0, RIGHT, middle(BOTTOM_TAP), MET1)
    label(cell, "met1", 1.0, middle(BOTTOM_TAP), "vssa")
    column = tap(cell, "substrate", LEFT_TAP[0], BOTTOM_TAP[1], LEFT_TAP[1], 15.0)
    rect(cell, "li1", column.left, BOTTOM_TAP[1] - 0.12, column.right, column.bottom)
    tap(cell, "substrate", 4.2, STAGE_TAP[0], 13.8, STAGE_TAP[1])
    tap(cell, "substrate", BIAS_X - 0.1, FILTER_TAP[0], BIAS_X + 13.4, FILTER_TAP[1])
    tap(cell, "substrate", 0.1, LOGIC_TAP[0], RIGHT - 0.1, LOGIC_TAP[1])

    # well taps under the top rail, C, the long sources and the filter mirror
    sources = groups["sources"].units
    tap(cell, "well", 0.1, TOP_TAP[0], RIGHT - 0.1, TOP_TAP[1])
    tap(cell, "well", 0.55, MIDDLE_TAP[0], 14.0, MIDDLE_TAP[1])
    tap(cell, "well", sources[0].diffusion.left, SOURCE_TAP[0], sources[-1].diffusion.right, SOURCE_TAP[1])
    tap(cell, "well", 14.3, MIRROR_TAP[0], 22.1, MIRROR_TAP[1])

    # one n-well over every PMOS group
    rect(cell, "nwell", -0.08, MIRROR[1] - 0.18, 14.56, LOGIC_P_Y + 1.18)
    rect(cell, "nwell", 14.04, SWITCH_P_Y - 0.18, RIGHT + 0.08, LOGIC_P_Y + 1.18)
    rect(cell, "nwell", sources[0].diffusion.left - 0.18, SOURCE_TAP[0] - 0.18, RIGHT + 0.08, TOP_TAP[1])

    # n implant over the stage 1 and filter pair columns
    rect(cell, "nsdm", TAIL_X - 0.125, COLUMN_Y - 0.125, FILTER_X + 4.58 + 0.125, COLUMN_Y + 15.775 + 0.125)
    return column


def merge_npc(cell):
    """Fill every npc gap under the kit's 0.27 um spacing."""
    index = cell.layout().layer(95, 20)
    region = db.Region(cell.shapes(index))
    grow = int(round(0.135 / DBU))
    merged = region.sized(grow, grow, 4).sized(-grow, -grow, 4).merged()
    cell.shapes(index).clear()
    cell.shapes(index).insert(merged)


def draw_comparator(layout):
    cell = layout.create_cell("comparator")
    groups = {}
    groups["tail"] = draw_tail(cell)
    groups["pair"] = draw_pair(cell)
    groups["filter_pair"] = draw_filter_pair(cell)
    groups["filter_bias"] = draw_filter_bias(cell)
    groups["cascode"] = draw_cascode(cell)
    groups["stage2"] = draw_stage2(cell)
    groups["mirror"] = draw_mirror(cell)
    groups["limit"] = draw_limit(cell)
    groups["limit_mirror"] = draw_limit_mirror(cell)
    groups["switches"] = draw_switches(cell)
    groups["filter_mirror"] = draw_filter_mirror(cell)
    left = groups["filter_mirror"].gate_contacts[1].right + SOURCE_GAP - 0.405
    groups["sources"], groups["sources_gate"] = draw_sources(cell, left)
    groups["local"], groups["local_gate"] = draw_local(cell)
    groups["hysteresis_off"] = draw_hysteresis_off(cell)
    groups["logic"] = draw_logic(cell)
    left_tap = draw_supplies(cell, groups)
    wire_columns(cell, groups, left_tap)
    groups["armed_n_x"] = wire_filter_bias(cell, groups)
    wire_stage1(cell, groups)
    wire_limit(cell, groups)
    groups["hysteresis_x"] = wire_stage2(cell, groups)
    wire_pmos(cell, groups)
    wire_supplies(cell, groups)
    wire_logic(cell, groups)
    wire_exits(cell, groups)
    draw_capacitors(cell)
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
