# Trim DAC leaf layout

import os
import sys

import klayout.db as db

from devices import DBU, hwire, label, mos, rect, side_contact, tap, via, vwire

# unit array, two rows of 19 slots between a dummy at each end
UNIT = 1.2
REFERENCE = 1.36
LENGTH = 10
GAP = 0.27
DUMMY_X = 0.8
COLUMNS = 19
ROW_HEIGHT = 2 * 0.29 + LENGTH

# Each row reads left to right, and the top row is the bottom row turned about the
# array's centre, so that every weight has its centroid there. The spare slot is the
# mirror of the one weight-1 unit.
TOP_SLOTS = ["weight4", "weight3", "weight4", "weight1", "weight4", "weight3", "weight4", "weight2",
             "iref", "extra1", "iref",
             "weight4", "weight3", "weight4", "spare", "weight4", "weight3", "weight4", "weight2"]
BOTTOM_SLOTS = ["weight2", "weight4", "weight3", "weight4", "weight0", "weight4", "weight3", "weight4",
                "extra0", "extra1", "iref",
                "weight2", "weight4", "weight3", "weight4", "weight1", "weight4", "weight3", "weight4"]
REFERENCE_COLUMNS = (8, 9, 10)

# rows, bottom to top
SWITCH_Y = 0.9
OUT_Y = 0.5
BOTTOM_TAP = (2.28, 2.69)
BOTTOM_ROW_Y = 2.99
CHANNEL = 2.8
TOP = 27.8

# drain tracks in the channel, from the bottom
TRACKS = ["weight4", "weight3", "iref", "weight2", "weight1", "local"]
LOCAL_NETS = ("weight0", "extra0", "extra1")
TRACK_FIRST = 0.2
TRACK_PITCH = 0.48
TRACK_WIDTH = 0.26

# switches: name, width, gate port and source net, left to right
SWITCHES = [
    ("XMswitch4", 4.0, "b4", "weight4"),
    ("XMswitch3", 2.0, "b3", "weight3"),
    ("XMswitch0", 0.5, "b0", "weight0"),
    ("XMswitch1", 0.5, "b1", "weight1"),
    ("XMswitch2", 1.0, "b2", "weight2"),
    ("XMrange0", 0.42, "range0", "extra0"),
    ("XMrange1", 0.42, "range1", "extra1"),
]
SWITCH_LENGTH = 0.5
# band end of one switch to the diffusion of the next, past its gate contact
SWITCH_GAP = 0.8

OUT_X = 27.4
VSSA_X = 0.25
MET1 = 0.29
MET2 = 0.3


def middle(span):
    return (span[0] + span[1]) / 2


def mcon(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def rail(cell, span, left, right):
    """Substrate tap under a met1 vssa rail, contacted every micron; returns the tap's li1."""
    li = tap(cell, "substrate", left, span[0], right, span[1])
    hwire(cell, "met1", 0, right + 0.1, middle(span), MET1)
    x = li.left + 0.2
    while x + 0.2 < li.right:
        mcon(cell, x, middle(span))
        x += 1.0
    return li


class Array:
    """Positions of the unit columns and the drawn rows."""

    def __init__(self):
        widths = [UNIT] + [REFERENCE if c in REFERENCE_COLUMNS else UNIT for c in range(COLUMNS)] + [UNIT]
        self.xs = []
        x = DUMMY_X
        for width in widths:
            self.xs.append(x)
            x += width + GAP
        self.widths = widths
        self.right = self.xs[-1] + widths[-1]
        self.bottom_y = BOTTOM_ROW_Y
        self.channel = (BOTTOM_ROW_Y + ROW_HEIGHT, BOTTOM_ROW_Y + ROW_HEIGHT + CHANNEL)
        self.top_y = self.channel[1]
        self.top_tap = (self.top_y + ROW_HEIGHT + 0.3, self.top_y + ROW_HEIGHT + 0.71)

    def track_y(self, net):
        index = TRACKS.index(net if net in TRACKS else "local")
        return self.channel[0] + TRACK_FIRST + index * TRACK_PITCH

    def stub_x(self, column, row):
        """Drain stub of a slot: the left part of a top unit, the right part of a bottom one."""
        x, width = self.xs[column + 1], self.widths[column + 1]
        return x + 0.185 if row == "top" else x + width - 0.185


def draw_row(cell, array, y, slots, row):
    """One row of units under a shared band, with its dummies tied to the band."""
    units = [mos(cell, "nfet", x, y, width, LENGTH, orient="R90", implant=False)
             for x, width in zip(array.xs, array.widths)]
    band = units[0].gates[0]
    rect(cell, "poly", array.xs[0] - 0.13, band.bottom, array.right + 0.13, band.top)
    rect(cell, "nsdm", array.xs[0] - 0.125, y - 0.125, array.right + 0.125, y + ROW_HEIGHT + 0.125)
    if row == "top":
        drain_index, source_index = 0, 1
    else:
        drain_index, source_index = 1, 0
    channel_y = array.track_y("iref")

    # band contacts at both ends, tied to the dummies' terminals and to the iref track
    for side, dummy in ((-1, units[0]), (1, units[-1])):
        outer = dummy.diffusion.left if side < 0 else dummy.diffusion.right
        contact = side_contact(cell, "nfet", band, outer, side)
        for terminal in dummy.terminals:
            rect(cell, "li1", min(contact.left, outer), terminal.bottom, max(contact.right, outer), terminal.top)
        low = min(dummy.terminals[0].bottom, channel_y - 0.085)
        high = max(dummy.terminals[1].top, channel_y + 0.085)
        rect(cell, "li1", contact.left, low, contact.right, high)
        mcon(cell, contact.center().x, channel_y)

    # sources to the rail, drains to their tracks
    tap_edge = y - 0.42 if row == "bottom" else y + ROW_HEIGHT + 0.42
    for column, net in enumerate(slots):
        unit = units[column + 1]
        drain = unit.terminals[drain_index]
        source = unit.terminals[source_index]
        x = array.stub_x(column, row)
        track = array.track_y(net if net != "spare" else "iref")
        if net == "spare":
            # spare slot: source, drain and gate on iref, so that LVS drops it
            rect(cell, "li1", x - 0.085, min(track, source.bottom) - 0.085, x + 0.085, max(track, source.top) + 0.085)
            mcon(cell, x, track)
            continue
        centre = source.center().x
        rect(cell, "li1", centre - 0.085, min(tap_edge, source.bottom), centre + 0.085, max(tap_edge, source.top))
        rect(cell, "li1", x - 0.085, min(track - 0.085, drain.bottom), x + 0.085, max(track + 0.085, drain.top))
        mcon(cell, x, track)
    return units


def draw_tracks(cell, array):
    """Drain tracks across the channel; the local track holds short pieces."""
    for net in TRACKS[:-1]:
        columns = [c for c in range(COLUMNS) if TOP_SLOTS[c] == net or BOTTOM_SLOTS[c] == net]
        if net == "iref":
            left, right = array.xs[0] - 0.5, array.right + 0.5
        else:
            left = min(array.stub_x(c, r) for c in columns for r in ("top", "bottom")) - 0.16
            right = max(array.stub_x(c, r) for c in columns for r in ("top", "bottom")) + 0.16
        hwire(cell, "met1", left, right, array.track_y(net), TRACK_WIDTH)

    # local pieces: weight0, extra0 and extra1 near the centre
    y = array.track_y("local")
    for net in LOCAL_NETS:
        xs = [array.stub_x(c, "top") for c in range(COLUMNS) if TOP_SLOTS[c] == net]
        xs += [array.stub_x(c, "bottom") for c in range(COLUMNS) if BOTTOM_SLOTS[c] == net]
        hwire(cell, "met1", min(xs) - 0.16, max(xs) + 0.16, y, TRACK_WIDTH)


def local_x(array, net):
    """x of a local net's bottom-row stub, where its trunk drops to the switch."""
    return array.stub_x(BOTTOM_SLOTS.index(net), "bottom")


def switch_positions(array):
    """Left edges of the switches: the local nets' switches sit under their stubs."""
    widths = {name: width for name, width, _, _ in SWITCHES}
    fixed = {"XMswitch0": local_x(array, "weight0") - 0.25,
             "XMrange0": local_x(array, "extra0") - 0.21,
             "XMrange1": local_x(array, "extra1") - 0.21}
    positions = {}
    x = 1.1
    for name, width, _, _ in SWITCHES:
        if name in fixed:
            x = fixed[name]
        positions[name] = x
        x += width + SWITCH_GAP
    return positions


def draw_switches(cell, array):
    """Switches in a row under the array; returns the source landings and the drains."""
    positions = switch_positions(array)
    landings = {}
    drains = {}
    for name, width, gate_port, net in SWITCHES:
        x = positions[name]
        device = mos(cell, "nfet", x, SWITCH_Y, width, SWITCH_LENGTH, orient="R90", implant=False)
        drain, source = device.terminals
        drains[net] = drain

        # gate contact beside the band, dropped to the bottom edge as the port
        side = 1 if name == "XMrange1" else -1
        edge = device.diffusion.right if side > 0 else device.diffusion.left
        contact = side_contact(cell, "nfet", device.gates[0], edge, side)
        gate_x, gate_y = contact.center().x, contact.center().y
        via(cell, gate_x, gate_y, "li1", "met2")
        vwire(cell, "met2", gate_x, 0, gate_y, MET2)
        label(cell, "met2", gate_x, 0.15, gate_port)

        # sources take their trunk on the top strip
        trunk_x = local_x(array, net) if net in LOCAL_NETS else source.center().x
        landings[net] = (trunk_x, source.center().y)

    rect(cell, "nsdm", positions["XMswitch4"] - 0.125, SWITCH_Y - 0.125,
         positions["XMrange1"] + 0.42 + 0.125, SWITCH_Y + 2 * 0.29 + SWITCH_LENGTH + 0.125)
    return landings, drains


def draw_dac(layout):
    cell = layout.create_cell("tdac")
    array = Array()

    # rails
    bottom = rail(cell, BOTTOM_TAP, 0.6, array.right + 0.5)
    label(cell, "met1", 1.0, middle(BOTTOM_TAP), "vssa")
    rail(cell, array.top_tap, 0.6, array.right + 0.5)
    for y in (middle(BOTTOM_TAP), middle(array.top_tap)):
        via(cell, VSSA_X, y, "met1", "met2")
    vwire(cell, "met2", VSSA_X, middle(BOTTOM_TAP), middle(array.top_tap), MET2)

    draw_row(cell, array, array.bottom_y, BOTTOM_SLOTS, "bottom")
    draw_row(cell, array, array.top_y, TOP_SLOTS, "top")
    draw_tracks(cell, array)
    landings, drains = draw_switches(cell, array)

    # weight and extra trunks from the channel down to the switch sources
    for net, (x, y) in landings.items():
        track = array.track_y(net)
        via(cell, x, track, "met1", "met2")
        via(cell, x, y, "li1", "met2")
        vwire(cell, "met2", x, y, track, MET2)

    # range switch drains joined, and the iref trunk through them to the bottom edge
    first, second = drains.pop("extra0"), drains.pop("extra1")
    rect(cell, "li1", first.right - 0.1, first.bottom, second.left + 0.1, first.top)
    x = (first.right + second.left) / 2
    via(cell, x, first.center().y, "li1", "met2")
    via(cell, x, array.track_y("iref"), "met1", "met2")
    vwire(cell, "met2", x, 0, array.track_y("iref"), MET2)
    label(cell, "met2", x, 0.15, "iref")

    # weight switch drains onto the out bar, and out up to the top edge
    drains = list(drains.values())
    for drain in drains:
        x = drain.center().x
        rect(cell, "li1", x - 0.085, OUT_Y - 0.085, x + 0.085, drain.top)
        mcon(cell, x, OUT_Y)
    hwire(cell, "met1", drains[0].center().x - 0.2, OUT_X + 0.16, OUT_Y, MET1)
    via(cell, OUT_X, OUT_Y, "met1", "met2")
    vwire(cell, "met2", OUT_X, OUT_Y, TOP, MET2)
    label(cell, "met2", OUT_X, TOP - 0.15, "out")
    return cell


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tdac.gds"
    layout = db.Layout()
    layout.dbu = DBU
    draw_dac(layout)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"wrote {path}")
