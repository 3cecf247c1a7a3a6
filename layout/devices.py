# Device drawing on sky130A layers

import math

import klayout.db as db

DBU = 0.001
GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}
LABEL_PURPOSE = 5

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut between a metal and the one above, and its size
CUTS = {
    "li1": ("mcon", 0.17),
    "met1": ("via", 0.15),
    "met2": ("via2", 0.20),
    "met3": ("via3", 0.20),
}

# smallest square pad on a metal for the cut below and the cut above it; li1 only
# covers its mcon, so a via from li1 must land on li1 that is drawn anyway
PAD_BELOW = {"met1": 0.29, "met2": 0.32, "met3": 0.50, "met4": 0.50}
PAD_ABOVE = {"li1": 0.17, "met1": 0.32, "met2": 0.37, "met3": 0.50}

# front-end rules used by the drawing
CONTACT = 0.17
CONTACT_SPACE = 0.17
SOURCE_DRAIN = 0.29
DIFF_ENCLOSURE = 0.06
GATE_EXTENSION = 0.13
IMPLANT_ENCLOSURE = 0.125
WELL_ENCLOSURE = 0.18
LI_ENCLOSURE = 0.08
NPC_ENCLOSURE = 0.10

# poly licon to diffusion, larger beside p+ for its implant
CONTACT_TO_DIFF = {"nfet": 0.19, "pfet": 0.235}
BAND_CONTACTS = 3

# res_high_po head: poly beyond the body, holding the kit's 0.19 by 2.0 um licon
RESISTOR_HEAD = 2.08

ORIENTATIONS = {
    "R0": db.DTrans.R0,
    "R90": db.DTrans.R90,
    "R180": db.DTrans.R180,
    "R270": db.DTrans.R270,
    "MX": db.DTrans.M0,
    "MY": db.DTrans.M90,
}


def snap(value):
    return round(value / GRID) * GRID


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def hwire(cell, name, x1, x2, y, width):
    """Horizontal wire centred on y."""
    return rect(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width):
    """Vertical wire centred on x."""
    return rect(cell, name, x - width / 2, y1, x + width / 2, y2)


def label(cell, metal, x, y, text):
    """Port label on the metal's label purpose."""
    index = cell.layout().layer(LAYERS[metal][0], LABEL_PURPOSE)
    cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def cut_row(count, size, space, start, stop):
    """Lower edges of `count` cuts centred between start and stop."""
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2)
    return [first + i * (size + space) for i in range(count)]


def cut_count(length, size, space, enclosure):
    return max(1, math.floor((length - 2 * enclosure + space) / (size + space) + 1e-9))


def cuts(cell, name, size, space, x1, y1, x2, y2, enclosure):
    """Array of square cuts centred in a box, at least `enclosure` inside it."""
    xs = cut_row(cut_count(x2 - x1, size, space, enclosure), size, space, x1, x2)
    ys = cut_row(cut_count(y2 - y1, size, space, enclosure), size, space, y1, y2)
    for x in xs:
        for y in ys:
            rect(cell, name, x, y, x + size, y + size)


class Frame:
    """Shapes drawn in a device's own frame, placed by one orientation and an anchor."""

    def __init__(self, cell, orient):
        self.cell = cell
        self.trans = db.DTrans(ORIENTATIONS[orient])
        self.shapes = []

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(x1, y1, x2, y2)
        self.shapes.append((name, box))
        return box

    def place(self, anchor, x, y):
        """Draw every shape, moved so that `anchor` lands with its lower left on (x, y)."""
        moved = self.trans * anchor
        shift = db.DTrans(db.DVector(x - moved.left, y - moved.bottom)) * self.trans
        self.placement = shift
        for name, box in self.shapes:
            placed = shift * box
            rect(self.cell, name, placed.left, placed.bottom, placed.right, placed.top)

    def placed(self, box):
        return self.placement * box


class Mos:
    """A drawn transistor, with the boxes of its parts in the cell's frame."""

    def __init__(self, diffusion, gates, terminals, kind, orient):
        self.diffusion = diffusion
        self.gates = gates
        self.terminals = terminals
        self.kind = kind
        self.orient = orient


def mos(cell, kind, x, y, w, l, gates=1, contacts=None, orient="R0",
        extension=GATE_EXTENSION, implant=True, well=True, lengths=None):
    """Transistor of `gates` gates in series along one diffusion.

    In its own frame the gates are vertical poly bars and the channel width runs up.
    Each diffusion region between and beside the gates is 0.29 um long. Where
    `contacts` is true for a region it gets licons and a li1 strip as tall as the
    diffusion, which is the terminal. (x, y) is the lower left of the diffusion after
    `orient`. Gate poly stops `extension` beyond the diffusion: the caller joins it.
    With `lengths`, each gate has its own length and `gates` follows from it.
    """
    if lengths is None:
        lengths = [l] * gates
    gates = len(lengths)
    starts = [(i + 1) * SOURCE_DRAIN + sum(lengths[:i]) for i in range(gates)]
    if contacts is None:
        contacts = [True] * (gates + 1)
    frame = Frame(cell, orient)
    length = (gates + 1) * SOURCE_DRAIN + sum(lengths)
    diffusion = frame.rect("diff", 0, 0, length, w)

    # implant and well
    if implant:
        grow = IMPLANT_ENCLOSURE
        frame.rect("nsdm" if kind == "nfet" else "psdm", -grow, -grow, length + grow, w + grow)
    if well and kind == "pfet":
        grow = WELL_ENCLOSURE
        frame.rect("nwell", -grow, -grow, length + grow, w + grow)

    # gates
    gate_boxes = []
    for left, size in zip(starts, lengths):
        gate_boxes.append(frame.rect("poly", left, -extension, left + size, w + extension))

    # source and drain contacts
    terminal_boxes = []
    count = cut_count(w, CONTACT, CONTACT_SPACE, DIFF_ENCLOSURE)
    ys = cut_row(count, CONTACT, CONTACT_SPACE, 0, w)
    for i in range(gates + 1):
        if not contacts[i]:
            terminal_boxes.append(None)
            continue
        left = i * SOURCE_DRAIN + sum(lengths[:i]) + DIFF_ENCLOSURE
        for cut_y in ys:
            frame.rect("licon", left, cut_y, left + CONTACT, cut_y + CONTACT)
        bottom = min(0, ys[0] - LI_ENCLOSURE)
        top = max(w, ys[-1] + CONTACT + LI_ENCLOSURE)
        terminal_boxes.append(frame.rect("li1", left, bottom, left + CONTACT, top))

    frame.place(diffusion, x, y)
    return Mos(frame.placed(diffusion), [frame.placed(b) for b in gate_boxes],
               [frame.placed(b) if b else None for b in terminal_boxes], kind, orient)


def gate_head(cell, device, side=1):
    """Poly bar joining the gates of an R0 device above (side 1) or below (side -1) it.

    The bar holds a licon beyond each outer gate, at the kit's spacing from the
    diffusion, and returns their two li1 pads. A source or drain strip may run on
    li1 across the bar between the pads.
    """
    if device.orient != "R0":
        raise ValueError("gate heads are drawn on R0 devices")
    spacing = CONTACT_TO_DIFF[device.kind]
    box = device.diffusion
    edge = box.top if side > 0 else box.bottom
    near = edge + side * spacing
    far = near + side * CONTACT
    low, high = sorted((near - side * LI_ENCLOSURE, far + side * LI_ENCLOSURE))
    left = device.gates[0].left - CONTACT - 0.13
    right = device.gates[-1].right + CONTACT + 0.13
    rect(cell, "poly", left, low, right, high)
    for gate in device.gates:
        rect(cell, "poly", gate.left, min(edge, low), gate.right, max(edge, high))
    pads = []
    for x in (left + 0.05, right - 0.05 - CONTACT):
        rect(cell, "licon", x, min(near, far), x + CONTACT, max(near, far))
        grow = NPC_ENCLOSURE
        rect(cell, "npc", x - grow, min(near, far) - grow, x + CONTACT + grow, max(near, far) + grow)
        pads.append(rect(cell, "li1", x - LI_ENCLOSURE, min(near, far), x + CONTACT + LI_ENCLOSURE, max(near, far)))
    return pads


class Row:
    """A drawn unit row: its units left to right, its dummies' ties and its gate."""

    def __init__(self, units, dummies, gate_contacts, gate):
        self.units = units
        self.dummies = dummies
        self.gate_contacts = gate_contacts
        self.gate = gate


def unit_row(cell, kind, x, y, w, l, units, gates=1, contacts=None, dummies=False,
             gap=None, strip=True, implant=True, well=True, gap_contacts=True):
    """Units side by side under shared horizontal gate bands, lower left at (x, y).

    Each unit is a vertical diffusion w wide with `gates` gates in series along it,
    and its terminals run from bottom to top. The gaps between units are all `gap`
    wide and carry the gate contacts on li1, so every unit has the same neighbours.
    With `strip`, a met1 strip across the middle band joins the gate contacts. With
    `dummies`, one more unit at each end has its own gates, tied on li1 to its
    source and drain; the caller takes the tie to a rail. Without `gap_contacts`
    the gaps stay empty, down to the diffusion spacing, and the caller contacts the
    bands at an end of the row with `side_contact`.
    """
    if units < 2:
        raise ValueError("a unit row needs two units or more")
    spacing = CONTACT_TO_DIFF[kind]
    if gap is None:
        gap = CONTACT + 2 * spacing
    pitch = w + gap
    first = x + (pitch if dummies else 0)
    drawn = [mos(cell, kind, first + i * pitch, y, w, l, gates, contacts, "R90",
                 implant=False, well=False) for i in range(units)]
    bands = drawn[0].gates
    left = first - GATE_EXTENSION
    right = first + (units - 1) * pitch + w + GATE_EXTENSION
    for band in bands:
        rect(cell, "poly", left, band.bottom, right, band.top)

    # gate contacts in the gaps
    gate_contacts = []
    for i in range(units - 1 if gap_contacts else 0):
        middle = first + i * pitch + w + gap / 2
        lows, highs = [], []
        for band in bands:
            count = min(BAND_CONTACTS, cut_count(band.height(), CONTACT, CONTACT_SPACE, 0.08))
            ys = cut_row(count, CONTACT, CONTACT_SPACE, band.bottom, band.top)
            for cut_y in ys:
                rect(cell, "licon", middle - CONTACT / 2, cut_y, middle + CONTACT / 2, cut_y + CONTACT)
            lows.append(ys[0])
            highs.append(ys[-1] + CONTACT)
        grow = NPC_ENCLOSURE
        rect(cell, "npc", middle - CONTACT / 2 - grow, min(lows) - grow,
             middle + CONTACT / 2 + grow, max(highs) + grow)
        gate_contacts.append(rect(cell, "li1", middle - CONTACT / 2, min(lows) - LI_ENCLOSURE,
                                  middle + CONTACT / 2, max(highs) + LI_ENCLOSURE))
    gate = None
    if strip and gate_contacts:
        centre = bands[len(bands) // 2].center().y
        for contact in gate_contacts:
            rect(cell, "mcon", contact.left, centre - CONTACT / 2, contact.right, centre + CONTACT / 2)
        gate = hwire(cell, "met1", gate_contacts[0].left - 0.06, gate_contacts[-1].right + 0.06, centre, 0.29)

    # dummies
    ties = []
    if dummies:
        for side in (-1, 1):
            anchor = first - pitch if side < 0 else first + units * pitch
            dummy = mos(cell, kind, anchor, y, w, l, gates, contacts, "R90", implant=False, well=False)
            outer = dummy.diffusion.left if side < 0 else dummy.diffusion.right
            near = outer + side * spacing
            far = outer + side * (spacing + CONTACT)
            for band in dummy.gates:
                side_contact(cell, kind, band, outer, side)
            ends = [t for t in dummy.terminals if t is not None]
            for terminal in ends:
                rect(cell, "li1", far, terminal.bottom, outer, terminal.top)
            ties.append(rect(cell, "li1", near, ends[0].bottom, far, ends[-1].top))

    # implant and well over the whole row
    low_x = first - (pitch if dummies else 0)
    high_x = first + (units - 1) * pitch + w + (pitch if dummies else 0)
    length = drawn[0].diffusion.height()
    if implant:
        grow = IMPLANT_ENCLOSURE
        rect(cell, "nsdm" if kind == "nfet" else "psdm", low_x - grow, y - grow, high_x + grow, y + length + grow)
    if well and kind == "pfet":
        grow = WELL_ENCLOSURE
        rect(cell, "nwell", low_x - grow, y - grow, high_x + grow, y + length + grow)
    return Row(drawn, ties, gate_contacts, gate)


def tied_row(cell, kind, x, y, w, l, units, gap=0.27, implant=True, well=True):
    """Units under one gate band at narrow gaps, with a dummy at each end on the gate net.

    The gaps hold no contacts. The band is contacted beyond each dummy, and each
    dummy's source and drain are tied to that contact, so the whole dummy sits on the
    gate net and LVS drops it. (x, y) is the lower left of the first dummy's diffusion.
    Returns a Row of the inner units whose gate contacts are the two ties.
    """
    row = unit_row(cell, kind, x, y, w, l, units + 2, gap=gap, gap_contacts=False,
                   implant=implant, well=well)
    ties = []
    for dummy, side in ((row.units[0], -1), (row.units[-1], 1)):
        outer = dummy.diffusion.left if side < 0 else dummy.diffusion.right
        near = outer + side * CONTACT_TO_DIFF[kind]
        far = near + side * CONTACT
        for band in dummy.gates:
            side_contact(cell, kind, band, outer, side)
        ends = [t for t in dummy.terminals if t is not None]
        for terminal in ends:
            rect(cell, "li1", far, terminal.bottom, outer, terminal.top)
        ties.append(rect(cell, "li1", near, ends[0].bottom, far, ends[-1].top))
    return Row(row.units[1:-1], [], ties, None)


def diode(cell, row, index, terminal):
    """Ties one terminal of a unit to the gate contact in the gap beside it, on li1."""
    strip = row.units[index].terminals[terminal]
    contact = row.gate_contacts[min(index, len(row.gate_contacts) - 1)]
    rect(cell, "li1", min(strip.left, contact.left), strip.bottom, max(strip.right, contact.right), strip.top)
    rect(cell, "li1", contact.left, min(contact.bottom, strip.bottom), contact.right, max(contact.top, strip.top))


def side_contact(cell, kind, band, edge, side):
    """Poly licons on a horizontal gate band beside a diffusion edge at x = edge.

    The band is drawn on outward (side -1 to the left, +1 to the right) to hold a
    column of licons at the kit's spacing from the diffusion; returns their li1 box.
    """
    near = edge + side * CONTACT_TO_DIFF[kind]
    far = near + side * CONTACT
    rect(cell, "poly", far + side * 0.08, band.bottom, band.center().x, band.top)
    count = min(BAND_CONTACTS, cut_count(band.height(), CONTACT, CONTACT_SPACE, 0.08))
    ys = cut_row(count, CONTACT, CONTACT_SPACE, band.bottom, band.top)

    # a band under 0.27 um gets a wider pad beside the diffusion to enclose its licon
    if band.height() < CONTACT + 0.1:
        rect(cell, "poly", near - side * 0.08, ys[0] - 0.05, far + side * 0.08, ys[-1] + CONTACT + 0.05)
    for cut_y in ys:
        rect(cell, "licon", near, cut_y, far, cut_y + CONTACT)
    grow = NPC_ENCLOSURE
    rect(cell, "npc", near - side * grow, ys[0] - grow, far + side * grow, ys[-1] + CONTACT + grow)
    return rect(cell, "li1", near, ys[0] - LI_ENCLOSURE, far, ys[-1] + CONTACT + LI_ENCLOSURE)


def poly_contact(cell, x1, y1, x2, y2):
    """Licons in a poly box, with npc, and the li1 over them; returns the li1 box."""
    rect(cell, "poly", x1, y1, x2, y2)
    xs = cut_row(cut_count(x2 - x1, CONTACT, CONTACT_SPACE, 0.05), CONTACT, CONTACT_SPACE, x1, x2)
    ys = cut_row(cut_count(y2 - y1, CONTACT, CONTACT_SPACE, 0.08), CONTACT, CONTACT_SPACE, y1, y2)
    for x in xs:
        for y in ys:
            rect(cell, "licon", x, y, x + CONTACT, y + CONTACT)
    left, right = xs[0], xs[-1] + CONTACT
    bottom, top = ys[0], ys[-1] + CONTACT
    grow = NPC_ENCLOSURE
    rect(cell, "npc", left - grow, bottom - grow, right + grow, top + grow)
    if right - left >= top - bottom:
        return rect(cell, "li1", left - LI_ENCLOSURE, bottom, right + LI_ENCLOSURE, top)
    return rect(cell, "li1", left, bottom - LI_ENCLOSURE, right, top + LI_ENCLOSURE)


def tap(cell, kind, x1, y1, x2, y2):
    """Substrate tap ("substrate", p+ to vssa) or well tap ("well", n+ in its own n-well).

    The tap is contacted along its length and covered by li1, whose box is returned.
    """
    rect(cell, "tap", x1, y1, x2, y2)
    grow = IMPLANT_ENCLOSURE
    rect(cell, "psdm" if kind == "substrate" else "nsdm", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    if kind == "well":
        grow = WELL_ENCLOSURE
        rect(cell, "nwell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    cuts(cell, "licon", CONTACT, CONTACT_SPACE, x1, y1, x2, y2, 0.12)
    if x2 - x1 >= y2 - y1:
        return rect(cell, "li1", x1 + 0.04, y1 + 0.12, x2 - 0.04, y2 - 0.12)
    return rect(cell, "li1", x1 + 0.12, y1 + 0.04, x2 - 0.12, y2 - 0.04)


def via(cell, x, y, bottom, top):
    """Stack of single cuts centred on (x, y) from metal `bottom` up to metal `top`."""
    low, high = METALS.index(bottom), METALS.index(top)
    for i in range(low, high + 1):
        metal = METALS[i]
        size = max(PAD_ABOVE.get(metal, 0) if i < high else 0,
                   PAD_BELOW.get(metal, 0) if i > low else 0)
        rect(cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if i < high:
            name, cut = CUTS[metal]
            rect(cell, name, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)


def mim(cell, x, y, w, l, margin=0.2):
    """MIM capacitor of w by l um with its lower left at (x, y).

    The bottom plate is met3 `margin` beyond the capm, the top plate met4 on a via3
    array. Returns the top and bottom plate boxes.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - margin, y - margin, x + w + margin, y + l + margin)
    top = rect(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    cuts(cell, "via3", 0.2, 0.2, x, y, x + w, y + l, 0.3)
    return top, bottom


def res_high_po_bars(cell, x, y, w, l, count, pitch, horizontal=False):
    """Bars of res_high_po side by side from (x, y), with their implants and rpm merged.

    Vertical bars step to the right, horizontal bars step up.
    """
    step = (0, pitch) if horizontal else (pitch, 0)
    heads = [res_high_po(cell, x + i * step[0], y + i * step[1], w, l, horizontal) for i in range(count)]
    across = (count - 1) * pitch + w
    length = l + 2 * RESISTOR_HEAD
    for name, grow in (("psdm", 0.11), ("npc", 0.095)):
        if horizontal:
            rect(cell, name, x - grow, y - grow, x + length + grow, y + across + grow)
        else:
            rect(cell, name, x - grow, y - grow, x + across + grow, y + length + grow)
    return heads


def res_high_po(cell, x, y, w, l, horizontal=False):
    """res_high_po bar of body w by l um, lower left of the poly at (x, y).

    The bar runs up, or to the right if `horizontal`. Magic reports the body as l,
    from the resistor marker. Returns the met1 pads of the two heads, bottom or left first.
    """
    if abs(w - 0.35) > 1e-6:
        raise ValueError("only the 0.35 um res_high_po is drawn")
    length = l + 2 * RESISTOR_HEAD

    def box(name, across1, along1, across2, along2):
        if horizontal:
            return rect(cell, name, x + along1, y + across1, x + along2, y + across2)
        return rect(cell, name, x + across1, y + along1, x + across2, y + along2)

    box("poly", 0, 0, w, length)
    box("polyres", 0, RESISTOR_HEAD, w, RESISTOR_HEAD + l)
    box("psdm", -0.11, -0.11, w + 0.11, length + 0.11)
    box("npc", -0.095, -0.095, w + 0.095, length + 0.095)
    box("rpm", w / 2 - 0.635, -0.2, w / 2 + 0.635, length + 0.2)
    if horizontal:
        return [resistor_head(cell, y, x, 1, True), resistor_head(cell, y, x + length, -1, True)]
    return [resistor_head(cell, x, y, 1), resistor_head(cell, x, y + length, -1)]


def resistor_head(cell, across, end, inward, horizontal=False):
    """Licon, li1, mcons and met1 of a 0.35 um bar's head; the poly ends at `end`.

    `across` is the bar's left edge, or its bottom edge for a horizontal bar.
    """

    def draw(name, left, right, near, far):
        low, high = sorted((end + inward * near, end + inward * far))
        if horizontal:
            return rect(cell, name, low, across + left, high, across + right)
        return rect(cell, name, across + left, low, across + right, high)

    draw("licon", 0.08, 0.27, 0.08, 2.08)
    draw("li1", 0, 0.35, 0, 2.16)
    for i in range(6):
        draw("mcon", 0.09, 0.26, 0.095 + 0.36 * i, 0.265 + 0.36 * i)
    return draw("met1", 0.05, 0.30, 0.03, 2.135)


class SplitRow:
    """A drawn row of units with gates of their own: units left to right, each
    letter's gate contacts, and the dummies' ties."""

    def __init__(self, units, dummies, contacts, order):
        self.units = units
        self.dummies = dummies
        self.contacts = contacts
        self.order = order


def split_row(cell, kind, x, y, w, l, order, dummies=True, implant=True, well=True, dummy_width=None):
    """Units side by side, one for each letter of `order`, with one gate net a letter.

    Neighbours of the same letter share their gate band and a contact column in the
    gap between them. A unit whose neighbours both carry other letters must stand at
    an end of the row, and its contact goes in the gap beside the dummy. Every gap is
    wide enough for that contact next to a dummy's gate, so all units see the same
    neighbours. (x, y) is the lower left of the first diffusion, a dummy's if there
    are dummies. Returns the units, their contacts by letter, and the dummies' ties.
    A `dummy_width` draws the dummies narrower than the units, which shortens the row.
    """
    spacing = CONTACT_TO_DIFF[kind]
    gap = snap(spacing + CONTACT + 0.05 + 0.21 + GATE_EXTENSION + 0.004)
    pitch = w + gap
    dummy = w if dummy_width is None else dummy_width
    first = x + (dummy + gap if dummies else 0)
    count = len(order)
    drawn = [mos(cell, kind, first + i * pitch, y, w, l, 1, None, "R90", implant=False, well=False)
             for i in range(count)]

    # gate bands, joined across gaps between units of one letter
    for i in range(count - 1):
        if order[i] == order[i + 1]:
            band = drawn[i].gates[0]
            rect(cell, "poly", drawn[i].diffusion.right, band.bottom, drawn[i + 1].diffusion.left, band.top)

    # gate contacts, in the gaps inside a run of one letter, or beside the end of the row
    contacts = {letter: [] for letter in order}
    for i in range(count):
        band = drawn[i].gates[0]
        inside = i + 1 < count and order[i + 1] == order[i]
        alone = (i == 0 or order[i - 1] != order[i]) and not inside
        if not (inside or alone):
            continue
        if inside:
            middle = drawn[i].diffusion.right + gap / 2
        elif i == 0:
            middle = drawn[i].diffusion.left - spacing - CONTACT / 2
        elif i == count - 1:
            middle = drawn[i].diffusion.right + spacing + CONTACT / 2
        else:
            raise ValueError(f"unit {i} of {order} has no gap for its gate contact")
        left, right = middle - CONTACT / 2, middle + CONTACT / 2
        rect(cell, "poly", min(left - 0.05, drawn[i].diffusion.left), band.bottom,
             max(right + 0.05, drawn[i].diffusion.right), band.top)
        contacts[order[i]].append(band_contact(cell, band, left, right))

    # dummies
    ties = []
    if dummies:
        for side in (-1, 1):
            anchor = first - gap - dummy if side < 0 else first + (count - 1) * pitch + w + gap
            device = mos(cell, kind, anchor, y, dummy, l, 1, None, "R90", implant=False, well=False)
            outer = device.diffusion.left if side < 0 else device.diffusion.right
            near = outer + side * spacing
            far = outer + side * (spacing + CONTACT)
            side_contact(cell, kind, device.gates[0], outer, side)
            for terminal in device.terminals:
                rect(cell, "li1", far, terminal.bottom, outer, terminal.top)
            ends = device.terminals
            ties.append(rect(cell, "li1", near, ends[0].bottom, far, ends[-1].top))

    # implant and well over the whole row
    low_x = first - (dummy + gap if dummies else 0)
    high_x = first + (count - 1) * pitch + w + (gap + dummy if dummies else 0)
    length = drawn[0].diffusion.height()
    if implant:
        grow = IMPLANT_ENCLOSURE
        rect(cell, "nsdm" if kind == "nfet" else "psdm", low_x - grow, y - grow, high_x + grow, y + length + grow)
    if well and kind == "pfet":
        grow = WELL_ENCLOSURE
        rect(cell, "nwell", low_x - grow, y - grow, high_x + grow, y + length + grow)
    return SplitRow(drawn, ties, contacts, order)


def band_contact(cell, band, left, right):
    """Column of licons on a horizontal gate band between x = left and right; returns its li1."""
    count = min(BAND_CONTACTS, cut_count(band.height(), CONTACT, CONTACT_SPACE, 0.08))
    ys = cut_row(count, CONTACT, CONTACT_SPACE, band.bottom, band.top)
    for cut_y in ys:
        rect(cell, "licon", left, cut_y, right, cut_y + CONTACT)
    grow = NPC_ENCLOSURE
    rect(cell, "npc", left - grow, ys[0] - grow, right + grow, ys[-1] + CONTACT + grow)
    return rect(cell, "li1", left, ys[0] - LI_ENCLOSURE, right, ys[-1] + CONTACT + LI_ENCLOSURE)


def turned(cell, orient, x, y, draw):
    """Group drawn by `draw(scratch)` and copied into `cell` turned by `orient`.

    The lower left of the group's diffusion lands on (x, y). Returns what `draw`
    returned, with every box in it turned and moved alike.
    """
    layout = cell.layout()
    scratch = layout.create_cell("turned")
    drawn = draw(scratch)
    diffusion = scratch.dbbox_per_layer(layout.layer(*LAYERS["diff"]))
    rotation = db.DTrans(ORIENTATIONS[orient])
    moved = rotation * diffusion
    trans = db.DTrans(db.DVector(snap(x - moved.left), snap(y - moved.bottom))) * rotation
    for index in layout.layer_indexes():
        for shape in scratch.shapes(index).each():
            cell.shapes(index).insert(shape.dbox.transformed(trans))
    layout.delete_cell(scratch.cell_index())
    return moved_boxes(drawn, trans)


def moved_boxes(item, trans):
    """A copy of a drawn group's record with every box in it moved by `trans`."""
    if isinstance(item, db.DBox):
        return trans * item
    if isinstance(item, list):
        return [moved_boxes(value, trans) for value in item]
    if isinstance(item, tuple):
        return tuple(moved_boxes(value, trans) for value in item)
    if isinstance(item, dict):
        return {key: moved_boxes(value, trans) for key, value in item.items()}
    if hasattr(item, "__dict__"):
        copy = object.__new__(type(item))
        copy.__dict__ = {key: moved_boxes(value, trans) for key, value in item.__dict__.items()}
        return copy
    return item


def gate_bridge(cell, device, indices, side, pad_x, offset=0.34):
    """Poly bar joining some gates of an R0 device, `offset` beyond its diffusion.

    The bar lies above (side 1) or below (side -1) the diffusion, clear of the other
    gates' ends, so that the gates of two nets can be joined on opposite sides. It runs
    on to a licon pad centred at x = pad_x, whose li1 box is returned. Terminal strips
    may cross the bar on li1 away from the pad.
    """
    box = device.diffusion
    edge = box.top if side > 0 else box.bottom
    near, far = sorted((edge + side * offset, edge + side * (offset + CONTACT + 2 * LI_ENCLOSURE)))
    gates = [device.gates[i] for i in indices]
    left = min([gate.left for gate in gates] + [pad_x - CONTACT / 2 - 0.05])
    right = max([gate.right for gate in gates] + [pad_x + CONTACT / 2 + 0.05])
    rect(cell, "poly", left, near, right, far)
    for gate in gates:
        rect(cell, "poly", gate.left, min(edge, near), gate.right, max(edge, far))
    low = near + LI_ENCLOSURE
    rect(cell, "licon", pad_x - CONTACT / 2, low, pad_x + CONTACT / 2, low + CONTACT)
    grow = NPC_ENCLOSURE
    rect(cell, "npc", pad_x - CONTACT / 2 - grow, low - grow, pad_x + CONTACT / 2 + grow, low + CONTACT + grow)
    return rect(cell, "li1", pad_x - CONTACT / 2, near, pad_x + CONTACT / 2, far)
