# Bias leaf layout

import os
import sys

import klayout.db as db

from devices import (DBU, diode, hwire, label, mim, mos, rect, res_high_po_bars, side_contact, tap,
                     unit_row, via, vwire)

# outline
RIGHT = 24.3
TOP = 23.7

# rows, bottom to top
BOTTOM_TAP = (0.0, 0.41)
MIRROR_Y = 0.7
MIDDLE_TAP = (5.75, 6.16)
TIER_Y = 6.45
STARTUP_LINE_Y = 8.6
PLATE_LINE_Y = 10.0
PULLUP_Y = 1.42
PMOS_Y = 17.4
TOP_TAP = (22.3, 22.71)

# columns
RESISTOR_X = 0.46
RESISTOR_PITCH = 0.7
RESISTOR_Y = 1.0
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
NBIAS_X = 22.8
VSSA_X = 24.0

MET1 = 0.29
MET2 = 0.3
CAPACITOR = (0.4, 0.5, 22, 23)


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


def port(cell, x, y, name):
    """met2 trunk from y up to the top edge, labelled there."""
    vwire(cell, "met2", x, y, TOP, MET2)
    label(cell, "met2", x, TOP - 0.3, name)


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
    """XR1 to XR4 as a meander of 84 um bars, XR1 at the right."""
    heads = res_high_po_bars(cell, RESISTOR_X, RESISTOR_Y, 0.35, 84, 4, RESISTOR_PITCH)[::-1]
    bottom = [head[0] for head in heads]
    top = [head[1] for head in heads]

    # degen at XR1, vssa at XR4
    rect(cell, "met1", bottom[0].left, degen_y - MET1 / 2, bottom[0].right, bottom[0].bottom + 0.1)
    rect(cell, "met1", bottom[3].left, BOTTOM_TAP[0] + 0.06, bottom[3].right, bottom[3].bottom + 0.1)

    # r1 and r3 at the top, r2 at the bottom
    y = top[0].center().y
    rect(cell, "met1", top[1].left, y - 0.15, top[0].right, y + 0.15)
    rect(cell, "met1", top[3].left, y - 0.15, top[2].right, y + 0.15)
    y = bottom[0].center().y
    rect(cell, "met1", bottom[2].left, y - 0.15, bottom[1].right, y + 0.15)
    return bottom[0].right


def draw_mirror(cell):
    """XMn1 in the middle of the eight XMn2 units, a dummy at each end."""
    row = unit_row(cell, "nfet", MIRROR_X, MIRROR_Y, 1, 4, 9, dummies=True)
    units = row.units
    centre = 4

    # degen bus on the sources, pbias bus on the drains
    degen_y = units[0].terminals[0].center().y
    pbias_y = units[0].terminals[1].center().y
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
    return degen_y, pbias_y, gate.center().y, units[-1].diffusion.right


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
    return nbias_y


def draw_threshold(cell, nbias_y):
    """Two strings of three units in series, sharing their gates."""
    row = unit_row(cell, "nfet", THRESHOLD_X, TIER_Y, 1, 4, 2, gates=3,
                   contacts=[True, False, False, True], strip=False)
    first, second = row.units

    # sources to the middle tap, gates onto the nbias line
    for unit in row.units:
        stub(cell, unit.terminals[0], MIDDLE_TAP[1] - 0.12)
    contact = row.gate_contacts[0]
    mcon(cell, contact.center().x, nbias_y)

    # drains joined and taken to the ith port
    left, right = first.terminals[3], second.terminals[3]
    rect(cell, "li1", left.left, left.bottom, right.right, left.top)
    x, y = contact.center().x, left.center().y
    via(cell, x, y, "li1", "met2")
    port(cell, x, y, "ith")


def draw_startup(cell):
    """Sense and kick devices of the start-up, on the startup line."""
    hwire(cell, "met1", STARTUP_X - 0.16, SENSE_X + 0.66, STARTUP_LINE_Y, MET1)
    via(cell, STARTUP_X, STARTUP_LINE_Y, "met1", "met2")
    port(cell, STARTUP_X, STARTUP_LINE_Y, "startup")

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

    # XMp1 drain to the gates, the gates down to the mirror's pbias bus
    diode(cell, row, 1, 0)
    via(cell, PBIAS_X, row.gate.center().y, "met1", "met2")
    via(cell, PBIAS_X, pbias_y, "met1", "met2")
    port(cell, PBIAS_X, pbias_y, "pbias")

    # XMp2 drain onto the nbias trunk
    via(cell, NBIAS_X, nbias_copy.terminals[0].center().y, "li1", "met2")

    drain = vref_copy.terminals[0]
    mcon(cell, drain.center().x, drain.center().y)
    return drain.center()


def draw_reference(cell, copy):
    """XMref, the vref diode, as one long column fed from XMp3's drain."""
    device = mos(cell, "nfet", VREF_X, TIER_Y, 0.42, 13, orient="R90")
    source, drain = device.terminals
    stub(cell, source, MIDDLE_TAP[1] - 0.12)

    # gate to drain
    contact = side_contact(cell, "nfet", device.gates[0], device.diffusion.right, 1)
    rect(cell, "li1", contact.left, contact.bottom, contact.right, drain.top)
    rect(cell, "li1", drain.left, drain.bottom, contact.right, drain.top)

    # to the vref port, and over to XMp3
    x, y = drain.center().x, drain.center().y
    via(cell, x, y, "li1", "met2")
    port(cell, x, y, "vref")
    vwire(cell, "met1", x, copy.y - MET1 / 2, y, MET1)
    hwire(cell, "met1", x - MET1 / 2, copy.x + MET1 / 2, copy.y, MET1)


def draw_capacitor(cell):
    """The 1 pF nbias decoupling over the leaf, nbias on the top plate."""
    top, bottom = mim(cell, *CAPACITOR)

    # bottom plate down to the vssa rail, with the via2 clear of the capm
    rect(cell, "met3", 9.5, BOTTOM_TAP[0], 14.5, bottom.bottom + 0.5)
    for x in (10.0, 12.0, 14.0):
        via(cell, x, middle(BOTTOM_TAP), "met1", "met3")

    # top plate out past the right edge of the plate, where met3 may sit, and on to nbias
    x = RIGHT - 0.25
    rect(cell, "met4", top.right - 0.5, PLATE_LINE_Y - 0.25, RIGHT, PLATE_LINE_Y + 0.25)
    via(cell, x, PLATE_LINE_Y, "met2", "met4")
    hwire(cell, "met2", NBIAS_X, x, PLATE_LINE_Y, MET2)


def draw_bias(layout):
    cell = layout.create_cell("bias")
    draw_supplies(cell)

    # mirror, its resistor and the pbias and nbias lines
    degen_y, pbias_y, gate_y, mirror_right = draw_mirror(cell)
    resistor_right = draw_resistors(cell, degen_y)
    hwire(cell, "met1", resistor_right - 0.25, mirror_right, degen_y, MET1)
    nbias_y = draw_pullup(cell)
    port(cell, NBIAS_X, gate_y, "nbias")

    draw_threshold(cell, nbias_y)
    draw_startup(cell)
    copy = draw_pmos(cell, pbias_y)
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
