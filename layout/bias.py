# Bias leaf layout

import os
import sys

import klayout.db as db

from devices import (CONTACT, DBU, LI_ENCLOSURE, NPC_ENCLOSURE, diode, hwire, label, mim, mos, rect,
                     res_high_po_bars, side_contact, tap, unit_row, via, vwire)

# resistor block under the devices, sixteen horizontal bars
RESISTOR_X = 0.2
RESISTOR_Y = 0.46
RESISTOR_PITCH = 0.65
RESISTOR_LENGTH = 20.25
RESISTOR_BARS = 16

# devices above the block
LIFT = 11.3

# outline
RIGHT = 24.9
TOP = LIFT + 23.7

# rows, bottom to top
BOTTOM_TAP = (LIFT, LIFT + 0.41)
MIRROR_Y = LIFT + 0.7
INVERTER_Y = LIFT + 0.75
MIDDLE_TAP = (LIFT + 5.75, LIFT + 6.16)
TIER_Y = LIFT + 6.45
STARTUP_LINE_Y = LIFT + 8.6
PLATE_LINE_Y = LIFT + 10.0
ITH_LINE_Y = LIFT + 13.0
VREF_LINE_Y = LIFT + 14.0
PULLUP_Y = LIFT + 1.42
PMOS_Y = LIFT + 17.4
TOP_TAP = (LIFT + 22.3, LIFT + 22.71)

# columns
INVERTER_X = (0.6, 2.0)
WELL_TAP_X = 4.0
PULLUP_X = 4.68
MIRROR_X = 7.3
THRESHOLD_X = 7.3
VREF_X = 10.6
KICK_X = 19.69
SENSE_X = 21.0
PMOS_X = 16.52

# met2 trunks
STARTUP_X = 6.75
PBIAS_X = 19.9
DEGEN_X = 22.75
NBIAS_X = 22.8
VSSA_X = 24.0
EDGE_X = RIGHT - 0.3

MET1 = 0.29
MET2 = 0.3
CAPACITOR = (0.4, LIFT + 0.5, 22, 23)

# the ladder's contacted levels, bottom to top, and its gates
LADDER_LEVELS = [True, False, False, True, True, False, True]
LADDER_GATES = 6
SHORT_LENGTH = 0.5
INVERTER_GAP = 0.65


def stub(cell, terminal, y):
    """li1 from the middle of a source or drain strip to height y."""
    x = terminal.center().x
    return rect(cell, "li1", x - 0.085, min(y, terminal.bottom), x + 0.085, max(y, terminal.top))


def mcon(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def middle(span):
    return (span[0] + span[1]) / 2


def rail(cell, kind, span, left, right):
    """Tap row under a met1 rail, contacted every micron; returns the tap's li1."""
    li = tap(cell, kind, left, span[0], right, span[1])
    hwire(cell, "met1", left, right, middle(span), MET1)
    x = li.left + 0.2
    while x + 0.2 < li.right:
        mcon(cell, x, middle(span))
        x += 1.0
    return li


def edge_port(cell, metal, x, y, name):
    """Line on `metal` from x to a via near the right edge, and met2 on to the edge, labelled."""
    hwire(cell, metal, x, EDGE_X + 0.16, y, MET1 if metal == "met1" else MET2)
    if metal == "met1":
        via(cell, EDGE_X, y, "met1", "met2")
    hwire(cell, "met2", EDGE_X, RIGHT, y, MET2)
    label(cell, "met2", RIGHT - 0.15, y, name)


def draw_supplies(cell):
    rail(cell, "substrate", BOTTOM_TAP, MIRROR_X - 0.4, RIGHT - 0.1)
    hwire(cell, "met1", 0, RIGHT, middle(BOTTOM_TAP), MET1)
    label(cell, "met1", 1.0, middle(BOTTOM_TAP), "vssa")

    # middle tap, tied to the bottom rail at the right edge
    rail(cell, "substrate", MIDDLE_TAP, MIRROR_X - 0.3, RIGHT - 0.1)
    for y in (middle(BOTTOM_TAP), middle(MIDDLE_TAP)):
        via(cell, VSSA_X, y, "met1", "met2")
    vwire(cell, "met2", VSSA_X, middle(BOTTOM_TAP), middle(MIDDLE_TAP), MET2)

    # well tap, in a well band wide enough on its own
    rail(cell, "well", TOP_TAP, WELL_TAP_X - 0.1, RIGHT - 0.1)
    rect(cell, "nwell", WELL_TAP_X - 0.28, TOP_TAP[0] - 0.3, RIGHT + 0.08, TOP_TAP[1] + 0.25)
    hwire(cell, "met1", 0, RIGHT, middle(TOP_TAP), MET1)
    label(cell, "met1", 1.0, middle(TOP_TAP), "vdda")


def draw_resistors(cell, degen_y):
    """XR1 to XR16 as a meander of horizontal bars, XR1 at the top."""
    heads = res_high_po_bars(cell, RESISTOR_X, RESISTOR_Y, 0.35, RESISTOR_LENGTH, RESISTOR_BARS,
                             RESISTOR_PITCH, horizontal=True)[::-1]

    # joints alternate ends, so that degen and vssa both leave at the right
    for i in range(RESISTOR_BARS - 1):
        end = 0 if i % 2 == 0 else 1
        upper, lower = heads[i][end], heads[i + 1][end]
        rect(cell, "met1", upper.left, lower.bottom, upper.right, upper.top)

    # degen up over the bottom rail, vssa down the rail's trunk
    first = heads[0][1]
    via(cell, DEGEN_X, first.center().y, "met1", "met2")
    vwire(cell, "met2", DEGEN_X, first.center().y, degen_y, MET2)
    via(cell, DEGEN_X, degen_y, "met1", "met2")
    last = heads[-1][1]
    via(cell, VSSA_X, last.center().y, "met1", "met2")
    vwire(cell, "met2", VSSA_X, last.center().y, middle(BOTTOM_TAP), MET2)


def draw_mirror(cell):
    """XMn1 in the middle of the eight XMn2 units, a dummy at each end."""
    row = unit_row(cell, "nfet", MIRROR_X, MIRROR_Y, 1, 4, 9, dummies=True)
    units = row.units
    centre = 4

    # degen bus on the sources, out to the resistor's trunk; pbias bus on the drains
    degen_y = units[0].terminals[0].center().y
    pbias_y = units[0].terminals[1].center().y
    hwire(cell, "met1", units[0].diffusion.left, DEGEN_X + 0.16, degen_y, MET1)
    hwire(cell, "met1", units[0].diffusion.left, units[-1].diffusion.right, pbias_y, MET1)
    for i, unit in enumerate(units):
        if i != centre:
            mcon(cell, unit.diffusion.center().x, degen_y)
            mcon(cell, unit.diffusion.center().x, pbias_y)

    # XMn1 drain to the gates, source to the substrate tap
    diode(cell, row, centre, 1)
    stub(cell, units[centre].terminals[0], BOTTOM_TAP[1] - 0.12)

    # dummies to the substrate tap
    for tie in row.dummies:
        rect(cell, "li1", tie.left, BOTTOM_TAP[1] - 0.12, tie.right, tie.bottom)

    # gates on to the nbias trunk
    gate = row.gate
    rect(cell, "met1", gate.left, gate.bottom, NBIAS_X + 0.16, gate.top)
    via(cell, NBIAS_X, gate.center().y, "met1", "met2")
    return degen_y, pbias_y, gate.center().y


def draw_pullup(cell):
    """XMsu2 from vdda to su and XMsu1 from su to startup, with their well tap."""
    row = unit_row(cell, "pfet", PULLUP_X, PULLUP_Y, 0.5, 20, 2)
    upper, lower = row.units
    first, second = upper.terminals[0], lower.terminals[0]
    rect(cell, "li1", first.left, first.bottom, second.right, first.top)
    stub(cell, upper.terminals[1], TOP_TAP[1] - 0.12)
    drain = lower.terminals[1]
    rect(cell, "li1", drain.left, drain.bottom, STARTUP_X, drain.top)
    via(cell, STARTUP_X, drain.center().y, "li1", "met2")

    # well tap beside the pair, merged with the top tap
    column = tap(cell, "well", WELL_TAP_X, PULLUP_Y, WELL_TAP_X + 0.41, TOP_TAP[0])
    rect(cell, "li1", column.left, column.top, column.right, TOP_TAP[1] - 0.12)

    # nbias line from the gates across the tier
    nbias_y = row.gate.center().y
    hwire(cell, "met1", row.gate.left, NBIAS_X + 0.16, nbias_y, MET1)
    via(cell, NBIAS_X, nbias_y, "met1", "met2")
    return nbias_y, drain.center().y, column


def draw_threshold(cell, nbias_y):
    """The six-level ladder with the two level shorts stacked on its ith end.

    Returns the short gates' contacts, short1 first.
    """
    ladder = mos(cell, "nfet", THRESHOLD_X, TIER_Y, 0.42, 1.8, gates=LADDER_GATES,
                 contacts=LADDER_LEVELS, orient="R90")
    ground, third, second, top = (ladder.terminals[i] for i in (0, 3, 4, 6))
    shorts = mos(cell, "nfet", THRESHOLD_X, top.bottom - 0.06, 0.42, SHORT_LENGTH, gates=2, orient="R90")
    _, second_copy, third_copy = shorts.terminals
    left = ladder.diffusion.left

    # ladder gates joined on the left and taken to the nbias line
    gates = ladder.gates
    rect(cell, "poly", left - 0.44, gates[0].bottom, gates[0].left + 0.01, gates[-1].top)
    contact = side_contact(cell, "nfet", gates[2], left, -1)
    mcon(cell, contact.center().x, nbias_y)

    # bottom level to the middle tap
    stub(cell, ground, MIDDLE_TAP[1] - 0.12)

    # th2 and th3 round the right side to the shorts
    right = ladder.diffusion.right
    for level, copy, x in ((second, second_copy, right + 0.34), (third, third_copy, right + 0.68)):
        rect(cell, "li1", level.left, level.bottom, x + 0.085, level.top)
        rect(cell, "li1", x - 0.085, level.bottom, x + 0.085, copy.top)
        rect(cell, "li1", copy.left, copy.bottom, x + 0.085, copy.top)

    # short gates beside the stack
    contacts = [side_contact(cell, "nfet", gate, left, -1) for gate in shorts.gates]

    # ith down the ladder on met2, then out to the right edge
    x, y = top.center().x, top.center().y
    via(cell, x, y, "li1", "met2")
    vwire(cell, "met2", x, ITH_LINE_Y, y, MET2)
    via(cell, x, ITH_LINE_Y, "met1", "met2")
    edge_port(cell, "met1", x, ITH_LINE_Y, "ith")
    return contacts


def inverter_contact(cell, gate, y):
    """Poly licon on a vertical gate between the inverter's devices; returns its li1."""
    x = gate.center().x
    rect(cell, "licon", x - CONTACT / 2, y, x + CONTACT / 2, y + CONTACT)
    rect(cell, "npc", x - CONTACT / 2 - NPC_ENCLOSURE, y - NPC_ENCLOSURE,
         x + CONTACT / 2 + NPC_ENCLOSURE, y + CONTACT + NPC_ENCLOSURE)
    return rect(cell, "li1", x - CONTACT / 2, y - LI_ENCLOSURE, x + CONTACT / 2, y + CONTACT + LI_ENCLOSURE)


def draw_inverters(cell, column, short_contacts):
    """Range bit inverters, NMOS under PMOS on one gate; each drives one level short.

    The left inverter takes range0 to the upper short, so that the two outputs'
    lines do not cross.
    """
    upper_y = INVERTER_Y + 0.42 + INVERTER_GAP
    right = INVERTER_X[-1] + 2 * 0.29 + SHORT_LENGTH
    rect(cell, "nwell", INVERTER_X[0] - 0.18, upper_y - 0.18, column.right + 0.2, upper_y + 0.72)
    rect(cell, "nsdm", INVERTER_X[0] - 0.125, INVERTER_Y - 0.125, right + 0.125, INVERTER_Y + 0.545)
    rect(cell, "psdm", INVERTER_X[0] - 0.125, upper_y - 0.125, right + 0.125, upper_y + 0.545)
    targets = [short_contacts[1], short_contacts[0]]
    for index, (x, target) in enumerate(zip(INVERTER_X, targets)):
        lower = mos(cell, "nfet", x, INVERTER_Y, 0.42, SHORT_LENGTH, implant=False)
        upper = mos(cell, "pfet", x, upper_y, 0.42, SHORT_LENGTH, implant=False, well=False)

        # gate through both, contacted between them, down to the range port
        gate = lower.gates[0]
        rect(cell, "poly", gate.left, gate.top - 0.01, gate.right, upper.gates[0].bottom + 0.01)
        contact = inverter_contact(cell, gate, lower.diffusion.top + 0.2)
        gate_y = contact.center().y
        via(cell, contact.center().x, gate_y, "li1", "met2")
        vwire(cell, "met2", contact.center().x, 0, gate_y, MET2)
        label(cell, "met2", contact.center().x, 0.15, f"range{index}")

        # sources: NMOS down to the vssa rail, PMOS across to the well tap column
        source = lower.terminals[0]
        stub(cell, source, middle(BOTTOM_TAP) - 0.085)
        mcon(cell, source.center().x, middle(BOTTOM_TAP))
        source = upper.terminals[0]
        mcon(cell, source.center().x, source.center().y)
        mcon(cell, column.center().x, source.center().y)
        hwire(cell, "met1", source.center().x - 0.145, column.center().x + 0.145, source.center().y, MET1)

        # drains joined, up on met1 to the short's gate
        low, high = lower.terminals[1], upper.terminals[1]
        out_x, out_y = high.center().x, high.top + 0.35
        rect(cell, "li1", low.left, low.bottom, low.right, out_y + 0.085)
        mcon(cell, out_x, out_y)
        target_y = target.center().y
        vwire(cell, "met1", out_x, out_y - 0.145, target_y + 0.145, MET1)
        hwire(cell, "met1", out_x - 0.145, target.center().x + 0.145, target_y, MET1)
        mcon(cell, target.center().x, target_y)


def draw_startup(cell, pullup_drain_y):
    """Sense and kick devices of the start-up, on the startup line."""
    via(cell, STARTUP_X, STARTUP_LINE_Y, "met1", "met2")
    vwire(cell, "met2", STARTUP_X, STARTUP_LINE_Y, pullup_drain_y, MET2)
    edge_port(cell, "met1", STARTUP_X - 0.16, STARTUP_LINE_Y, "startup")

    # sense device XMsd: startup to vssa, gate on nbias
    sense = mos(cell, "nfet", SENSE_X, TIER_Y, 1, 1, orient="R90")
    stub(cell, sense.terminals[0], MIDDLE_TAP[1] - 0.12)
    drain = stub(cell, sense.terminals[1], STARTUP_LINE_Y + 0.145)
    mcon(cell, drain.center().x, STARTUP_LINE_Y)
    contact = side_contact(cell, "nfet", sense.gates[0], sense.diffusion.right, 1)
    y = sense.gates[0].center().y
    mcon(cell, contact.center().x, y)
    hwire(cell, "met1", contact.left - 0.06, NBIAS_X + 0.16, y, MET1)
    via(cell, NBIAS_X, y, "met1", "met2")

    # kick device XMkick: pbias to vssa, gate on startup
    kick = mos(cell, "nfet", KICK_X, TIER_Y, 0.42, 1, orient="R90")
    stub(cell, kick.terminals[0], MIDDLE_TAP[1] - 0.12)
    via(cell, PBIAS_X, kick.terminals[1].center().y, "li1", "met2")
    contact = side_contact(cell, "nfet", kick.gates[0], kick.diffusion.left, -1)
    rect(cell, "li1", contact.left, contact.bottom, contact.right, STARTUP_LINE_Y + 0.145)
    mcon(cell, contact.center().x, STARTUP_LINE_Y)


def draw_pmos(cell, pbias_y):
    """XMp3, XMp1 and XMp2 under one pbias gate band; returns the vref drain."""
    row = unit_row(cell, "pfet", PMOS_X, PMOS_Y, 2, 4, 3)
    vref_copy, _, nbias_copy = row.units

    # sources to the well tap
    for unit in row.units:
        stub(cell, unit.terminals[1], TOP_TAP[1] - 0.12)

    # XMp1 drain to the gates, the gates down to the mirror's pbias bus and out to the edge
    diode(cell, row, 1, 0)
    gate_y = row.gate.center().y
    via(cell, PBIAS_X, gate_y, "met1", "met2")
    via(cell, PBIAS_X, pbias_y, "met1", "met2")
    vwire(cell, "met2", PBIAS_X, pbias_y, gate_y, MET2)
    hwire(cell, "met2", PBIAS_X, RIGHT, gate_y, MET2)
    label(cell, "met2", RIGHT - 0.15, gate_y, "pbias")

    # XMp2 drain onto the nbias trunk
    nbias_drain_y = nbias_copy.terminals[0].center().y
    via(cell, NBIAS_X, nbias_drain_y, "li1", "met2")

    drain = vref_copy.terminals[0]
    mcon(cell, drain.center().x, drain.center().y)
    return drain.center(), nbias_drain_y


def draw_reference(cell, copy):
    """XMref, the vref diode, as one long column fed from XMp3's drain."""
    device = mos(cell, "nfet", VREF_X, TIER_Y, 0.42, 13, orient="R90")
    source, drain = device.terminals
    stub(cell, source, MIDDLE_TAP[1] - 0.12)

    # gate to drain
    contact = side_contact(cell, "nfet", device.gates[0], device.diffusion.right, 1)
    rect(cell, "li1", contact.left, contact.bottom, contact.right, drain.top)
    rect(cell, "li1", drain.left, drain.bottom, contact.right, drain.top)

    # over to XMp3, and down the column to the vref line
    x, y = drain.center().x, drain.center().y
    mcon(cell, x, y)
    vwire(cell, "met1", x, VREF_LINE_Y - MET1 / 2, y + MET1 / 2, MET1)
    hwire(cell, "met1", x - MET1 / 2, copy.x + MET1 / 2, copy.y, MET1)
    edge_port(cell, "met1", x - MET1 / 2, VREF_LINE_Y, "vref")


def draw_capacitor(cell):
    """The 1 pF nbias decoupling over the devices, nbias on the top plate."""
    top, bottom = mim(cell, *CAPACITOR)

    # bottom plate down to the vssa rail, with the via2 clear of the capm
    rect(cell, "met3", 9.5, BOTTOM_TAP[0], 14.5, bottom.bottom + 0.5)
    for x in (10.0, 12.0, 14.0):
        via(cell, x, middle(BOTTOM_TAP), "met1", "met3")

    # top plate out past the right edge of the plate, where met3 may sit, and on to nbias
    x = RIGHT - 0.25
    rect(cell, "met4", top.right - 0.5, PLATE_LINE_Y - 0.25, RIGHT, PLATE_LINE_Y + 0.25)
    via(cell, x, PLATE_LINE_Y, "met2", "met4")
    hwire(cell, "met2", NBIAS_X, RIGHT, PLATE_LINE_Y, MET2)
    label(cell, "met2", RIGHT - 0.15, PLATE_LINE_Y, "nbias")


def draw_bias(layout):
    cell = layout.create_cell("bias")
    draw_supplies(cell)

    # mirror, its resistor and the nbias trunk up to XMp2
    degen_y, pbias_y, gate_y = draw_mirror(cell)
    draw_resistors(cell, degen_y)
    nbias_y, pullup_drain_y, column = draw_pullup(cell)

    short_contacts = draw_threshold(cell, nbias_y)
    draw_inverters(cell, column, short_contacts)
    draw_startup(cell, pullup_drain_y)
    copy, nbias_drain_y = draw_pmos(cell, pbias_y)
    vwire(cell, "met2", NBIAS_X, gate_y, nbias_drain_y, MET2)
    draw_reference(cell, copy)
    draw_capacitor(cell)
    return cell


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"
    layout = db.Layout()
    layout.dbu = DBU
    draw_bias(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")
