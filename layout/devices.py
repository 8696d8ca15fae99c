# ==============================================================================
# devices.py    SKY130 device drawers on klayout.db
# ==============================================================================
"""Drawers for the few devices that the hand-drawn blocks use.

Every drawer takes a klayout.db cell and coordinates in um, draws on the
kit's GDS layers and returns the boxes that a caller wires to.
"""

import math
import os

import klayout.db as db

# ==============================================================================
# Layers and rules
# ==============================================================================

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "hvtp":    (78, 44),
    "lvtn":    (125, 44),
}

LABEL_DATATYPE = 5
PIN_DATATYPE   = 16
GRID           = 0.005

# cut: layer below, layer above, size, space, enclosure below, enclosure above
CUTS = {
    "mcon": ("li",   "met1", 0.17, 0.19, 0.0,   0.06),
    "via":  ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.20, 0.20, 0.085, 0.085),
    "via3": ("met3", "met4", 0.20, 0.20, 0.09,  0.065),
    "via4": ("met4", "met5", 0.80, 0.80, 0.19,  0.31),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# ------------------------------------------------------------------------------
# Transistor kinds
# ------------------------------------------------------------------------------
# implant, threshold marker, in an n-well
MOS_KINDS = {
    "nfet_01v8":     ("nsdm", None,   False),
    "nfet_01v8_lvt": ("nsdm", "lvtn", False),
    "pfet_01v8":     ("psdm", None,   True),
    "pfet_01v8_lvt": ("psdm", "lvtn", True),
    "pfet_01v8_hvt": ("psdm", "hvtp", True),
}

LICON         = 0.17
LICON_SPACE   = 0.17
CONTACT_GATE  = 0.06     # diffusion contact to gate edge
SOURCE_DRAIN  = LICON + 2 * CONTACT_GATE
DIFF_ENCLOSE  = 0.14     # diffusion beyond its contacts along the finger
POLY_ENDCAP   = 0.13
STRAP_GAP     = 0.16     # diffusion to gate strap
STRAP_HEIGHT  = 0.33
IMPLANT_EDGE  = 0.125
MARKER_EDGE   = 0.18
NWELL_EDGE    = 0.18


# ==============================================================================
# Primitives
# ==============================================================================

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, left, bottom, right, top):
    """Draws one rectangle on a named layer and returns it."""
    shape = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)
    return shape


def draw(cell, layer, rect):
    return box(cell, layer, rect.left, rect.bottom, rect.right, rect.top)


def label(cell, metal, text, x, y):
    """Places a port label, with its pin shape, on a metal."""
    number = LAYERS[metal][0]
    layout = cell.layout()
    cell.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    half = 0.1
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def cut_array(cell, layer, rect, size, space, enclose_x, enclose_y):
    """Fills a rectangle with as many centred cuts as fit inside the enclosures."""
    width = rect.width() - 2 * enclose_x
    height = rect.height() - 2 * enclose_y
    columns = int(math.floor((width + space) / (size + space) + 1e-6))
    rows = int(math.floor((height + space) / (size + space) + 1e-6))
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {layer} cut in {rect}")

    pitch = size + space
    left = snap(rect.center().x - (columns * pitch - space) / 2)
    bottom = snap(rect.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)
    return columns * rows


def cuts(cell, cut, rect, enclose_x=None, enclose_y=None):
    """Cuts of one via layer in a rectangle that both its metals cover."""
    _, _, size, space, below, above = CUTS[cut]
    enclosure = max(below, above)
    return cut_array(cell, cut, rect, size, space,
                     enclosure if enclose_x is None else enclose_x,
                     enclosure if enclose_y is None else enclose_y)


def via_stack(cell, rect, bottom, top):
    """Metal on every level from bottom to top over a rectangle, with cut arrays."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        draw(cell, metal, rect)
    for lower in levels[:-1]:
        cut = next(name for name, rule in CUTS.items() if rule[0] == lower)
        cuts(cell, cut, rect)
    return rect


# ==============================================================================
# MOSFET row
# ==============================================================================

class Mosfet:
    """Boxes of a drawn transistor: diffusion, contact stripes and gate bar."""

    def __init__(self, diff, stripes, gate):
        self.diff = diff
        self.stripes = stripes
        self.gate = gate

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]


def mosfet_width(l, nf, sd=SOURCE_DRAIN):
    return nf * l + (nf + 1) * sd


def mosfet(cell, kind, x, y, w, l, nf, sd=SOURCE_DRAIN, well=True):
    """A transistor of nf vertical fingers, total width w, from its lower-left corner.

    Source and drain alternate, sources on the two outer stripes. Every stripe
    carries licon, li, mcon and a met1 stripe of 0.26 um, wide enough for via1.
    The fingers join in a poly strap above the diffusion, contacted to a met1
    gate bar along its length. A PMOS gets its own n-well unless well is
    false, where the caller draws one well over devices and taps.
    """
    implant, marker, in_well = MOS_KINDS[kind]
    finger = snap(w / nf)
    pitch = l + sd
    width = mosfet_width(l, nf, sd)

    # diffusion and implants
    diff = box(cell, "diff", x, y, x + width, y + finger)
    draw(cell, implant, diff.enlarged(IMPLANT_EDGE, IMPLANT_EDGE))
    if marker:
        draw(cell, marker, diff.enlarged(MARKER_EDGE, MARKER_EDGE))
    if in_well and well:
        draw(cell, "nwell", diff.enlarged(NWELL_EDGE, NWELL_EDGE))

    # fingers and strap
    strap_bottom = y + finger + STRAP_GAP
    strap_top = strap_bottom + STRAP_HEIGHT
    gates = []
    for index in range(nf):
        left = x + sd + index * pitch
        gates.append(box(cell, "poly", left, y - POLY_ENDCAP, left + l, strap_top))
    strap = box(cell, "poly", gates[0].left - 0.07, strap_bottom, gates[-1].right + 0.07, strap_top)

    # gate contacts and bar
    draw(cell, "li", strap)
    for gate in gates:
        centre = gate.center().x
        box(cell, "licon", centre - LICON / 2, strap_bottom + 0.08, centre + LICON / 2, strap_top - 0.08)
        box(cell, "mcon", centre - LICON / 2, strap_bottom + 0.08, centre + LICON / 2, strap_top - 0.08)
    box(cell, "npc", gates[0].center().x - LICON / 2 - 0.1, strap_bottom - 0.02,
        gates[-1].center().x + LICON / 2 + 0.1, strap_top + 0.02)
    bar = box(cell, "met1", strap.left, strap_bottom + 0.02, strap.right, strap_top - 0.02)

    # source and drain stripes
    stripes = []
    for index in range(nf + 1):
        centre = x + index * pitch + sd / 2
        contacts = db.DBox(centre - LICON / 2, y + DIFF_ENCLOSE, centre + LICON / 2, y + finger - DIFF_ENCLOSE)
        cut_array(cell, "licon", contacts, LICON, LICON_SPACE, 0, 0)
        box(cell, "li", contacts.left, y + 0.06, contacts.right, y + finger - 0.06)
        cut_array(cell, "mcon", db.DBox(contacts.left, y + 0.06, contacts.right, y + finger - 0.06), 0.17, 0.19, 0, 0)
        stripes.append(box(cell, "met1", centre - 0.13, y, centre + 0.13, y + finger))
    return Mosfet(diff, stripes, bar)


def strap(cell, stripes, bottom, top):
    """Joins met1 stripes with via1 into a met2 bar across them between two heights."""
    for stripe in stripes:
        cuts(cell, "via", db.DBox(stripe.left, bottom, stripe.right, top), enclose_x=0.055, enclose_y=0.085)
    left = min(stripe.left for stripe in stripes)
    right = max(stripe.right for stripe in stripes)
    return box(cell, "met2", left, bottom, right, top)


# ==============================================================================
# Taps
# ==============================================================================

def tap(cell, left, bottom, right, top, kind="p", metal=True, inset=0.3):
    """A substrate (p) or well (n) tap strip with contacts along its length."""
    rect = box(cell, "tap", left, bottom, right, top)
    draw(cell, "psdm" if kind == "p" else "nsdm", rect.enlarged(IMPLANT_EDGE, IMPLANT_EDGE))
    if kind == "n":
        draw(cell, "nwell", rect.enlarged(NWELL_EDGE, NWELL_EDGE))
    draw(cell, "li", rect)

    horizontal = rect.width() >= rect.height()
    contacts = rect.enlarged(-inset, 0) if horizontal else rect.enlarged(0, -inset)
    cut_array(cell, "licon", contacts, LICON, LICON_SPACE, 0.085 if not horizontal else 0, 0.085 if horizontal else 0)
    if metal:
        draw(cell, "met1", rect)
        cut_array(cell, "mcon", contacts, 0.17, 0.19, 0.085 if not horizontal else 0, 0.085 if horizontal else 0)
    return rect


def tap_ring(cell, outer, width=0.34, kind="p", metal=True):
    """Four tap strips inside an outer box; the sides sit between top and bottom."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    tap(cell, left, bottom, right, bottom + width, kind, metal)
    tap(cell, left, top - width, right, top, kind, metal)
    tap(cell, left, bottom + width, left + width, top - width, kind, metal)
    tap(cell, right - width, bottom + width, right, top - width, kind, metal)
    return outer.enlarged(-width, -width)


# ==============================================================================
# Poly resistor
# ==============================================================================

def poly_resistor(cell, x, y, w, l):
    """A vertical res_high_po of body w by l from the lower-left corner of its body.

    Each head holds 0.19 by 2.0 um contact slots and returns its met1 box.
    """
    head = 2.0
    poly = box(cell, "poly", x, y - head - 0.08, x + w, y + l + head + 0.08)
    box(cell, "polyres", x, y, x + w, y + l)
    margin = max(0.2, (1.27 - w) / 2)
    rpm = box(cell, "rpm", poly.left - margin, poly.bottom - 0.2, poly.right + margin, poly.top + 0.2)
    draw(cell, "psdm", rpm)
    draw(cell, "npc", poly.enlarged(0.095, 0.095))

    slots = max(1, int((w + 0.2) / 0.71))
    heads = []
    for bottom in (y - head, y + l):
        for index in range(slots):
            centre = x + w * (index + 0.5) / slots
            box(cell, "licon", centre - 0.095, bottom, centre + 0.095, bottom + head)
        contact = box(cell, "li", x, bottom - 0.08, x + w, bottom + head + 0.08)
        metal = draw(cell, "met1", contact)
        cut_array(cell, "mcon", metal, 0.17, 0.19, min(0.06, (w - 0.17) / 2), 0.06)
        heads.append(metal)
    return heads


# ==============================================================================
# MIM capacitor
# ==============================================================================

def mim(cell, x, y, w, l, contact_space=0.8):
    """A cap_mim_m3_1 plate w by l from its lower-left corner.

    Returns the met3 bottom plate and the met4 top plate; the top plate sits
    inside the capm by 0.2 um and reaches it through a via3 array.
    """
    capm = box(cell, "capm", x, y, x + w, y + l)
    bottom = draw(cell, "met3", capm.enlarged(0.2, 0.2))
    top = draw(cell, "met4", capm.enlarged(-0.2, -0.2))
    cut_array(cell, "via3", capm.enlarged(-0.3, -0.3), 0.2, contact_space, 0, 0)
    return bottom, top


def mim_array(cell, x, y, w, l, columns, rows, gap=1.2):
    """Units of w by l on one met3 plate, their top plates joined in met4.

    The kit's deck flags a capm plate whose narrower side is over 40 um, so
    large capacitors are built from units; unit arrays also match better.
    """
    tops = []
    for column in range(columns):
        for row in range(rows):
            _, top = mim(cell, x + column * (w + gap), y + row * (l + gap), w, l)
            tops.append(top)

    # shared bottom plate
    plate = box(cell, "met3", x - 0.2, y - 0.2, x + columns * (w + gap) - gap + 0.2, y + rows * (l + gap) - gap + 0.2)

    # top plate links across the gaps
    for column in range(columns - 1):
        for row in range(rows):
            bottom_edge = y + row * (l + gap)
            left = x + column * (w + gap) + w - 0.2
            box(cell, "met4", left, bottom_edge + l / 3, left + gap + 0.4, bottom_edge + 2 * l / 3)
    for column in range(columns):
        for row in range(rows - 1):
            left_edge = x + column * (w + gap)
            bottom = y + row * (l + gap) + l - 0.2
            box(cell, "met4", left_edge + w / 3, bottom, left_edge + 2 * w / 3, bottom + gap + 0.4)
    return plate, tops


# ==============================================================================
# Drawn transistor
# ==============================================================================

class Fet:
    """One drawn transistor: its schematic size and the nets on its terminals.

    A device that the schematic gives as one instance may be drawn as several
    pieces in parallel, which LVS merges. gate_at and drain_at place the
    risers as fractions of the device's width, taken from the right-hand edge
    when the device is placed mirrored.
    """

    def __init__(self, name, kind, w, l, nf, drain, gate, source, gate_at=0.25, drain_at=0.5):
        self.name = name
        self.kind = kind
        self.w = w
        self.l = l
        self.nf = nf
        self.drain = drain
        self.gate = gate
        self.source = source
        self.gate_at = gate_at
        self.drain_at = drain_at

    @property
    def width(self):
        return mosfet_width(self.l, self.nf)

    @property
    def finger(self):
        return self.w / self.nf


# ==============================================================================
# Routing channel
# ==============================================================================

TRACK_WIDTH = 0.6    # met3 track, 0.3 um over the rule's width for the riser vias
TRACK_PITCH = 1.1    # track to track, 0.5 um gap


class Channel:
    """Horizontal met3 tracks that grow to cover what lands on them.

    rows lists the tracks from the bottom up, each as one net's name or as a
    tuple of nets that share the track end to end.
    """

    def __init__(self, bottom, rows):
        self.bottom = bottom
        self.rows = [(row,) if isinstance(row, str) else tuple(row) for row in rows]
        self.spans = {}

    @property
    def nets(self):
        return [net for row in self.rows for net in row]

    def y(self, net):
        index = next(i for i, nets in enumerate(self.rows) if net in nets)
        low = self.bottom + index * TRACK_PITCH
        return low, low + TRACK_WIDTH

    @property
    def top(self):
        return self.bottom + (len(self.rows) - 1) * TRACK_PITCH + TRACK_WIDTH

    def reach(self, net, left, right):
        low, high = self.spans.get(net, (left, right))
        self.spans[net] = (min(low, left), max(high, right))

    def draw(self, cell):
        for net, (left, right) in self.spans.items():
            low, high = self.y(net)
            box(cell, "met3", left, low, right, high)


# ==============================================================================
# Output
# ==============================================================================

def write_top(draw, name, argv):
    """Draws one top cell and writes it to argv[0], or to build/gds/NAME.gds."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = argv[0] if argv else os.path.join(root, "build", "gds", f"{name}.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    size = top.dbbox()
    print(f"{name}: {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2 -> {out}")

