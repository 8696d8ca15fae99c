#!/usr/bin/env python3
# ==============================================================================
# bias_ref.py    Constant-gm reference layout, writes build/gds/bias_ref.gds
# ==============================================================================
"""Two matched rows stand over a tier of the rest: the NMOS row with MN1
between the MN2 units, and above it the PMOS row with MP1 and MP2 in ABBA
order between the MP3 halves. The tier holds the Miller MIM, the resistor
bank, the amplifier's loads with the start-up pull-up in a well of their
own, and the amplifier's NMOS. Each row has a tap rail under it and a
channel of met3 tracks over its gate bars, the tier's rows sharing one, and
vertical met4 spines join the tracks of one net.

Usage: bias_ref.py [OUT.gds]
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402
from devices import Channel, box, cuts, label  # noqa: E402


# ==============================================================================
# Devices
# ==============================================================================

NSTD = "nfet_01v8"
NLVT = "nfet_01v8_lvt"
PSTD = "pfet_01v8"
PLVT = "pfet_01v8_lvt"


class Fet(dev.Fet):
    """A drawn transistor of the reference. A drain riser is kept over the
    drain strap whatever drain_at asks, and a finger under 0.56 um is drawn
    with one contact a side."""

    @property
    def narrow(self):
        return self.finger < 0.56


# matched NMOS row; dummies have every terminal on vss
MN1      = Fet("mn1",   NSTD, 35,   4, 4, "ngate",     "ngate", "vss", gate_at=0.5)
MN2A     = Fet("mn2a",  NSTD, 35,   4, 4, "nd2",       "ngate", "nsrc")
MN2B     = Fet("mn2b",  NSTD, 35,   4, 4, "nd2",       "ngate", "nsrc")
MN2C     = Fet("mn2c",  NSTD, 35,   4, 4, "nd2",       "ngate", "nsrc")
MN2D     = Fet("mn2d",  NSTD, 35,   4, 4, "nd2",       "ngate", "nsrc")
MN3      = Fet("mn3",   NSTD, 35,   4, 4, "ibias_tia", "ngate", "vss")
MN3Q     = Fet("mn3q",  NSTD, 35,   4, 4, "ibias_tia_q", "ngate", "vss")
N_DUMMY  = Fet("ndum",  NSTD, 8.75, 4, 1, "vss",       "vss",   "vss")

# PMOS pair and output copy in halves
MP1A     = Fet("mp1a",  PLVT, 40, 4, 4, "ngate",    "pgate", "vdd")
MP1B     = Fet("mp1b",  PLVT, 40, 4, 4, "ngate",    "pgate", "vdd")
MP2A     = Fet("mp2a",  PLVT, 40, 4, 4, "nd2",      "pgate", "vdd")
MP2B     = Fet("mp2b",  PLVT, 40, 4, 4, "nd2",      "pgate", "vdd")
MP3A     = Fet("mp3a",  PLVT, 40, 4, 4, "ibias_gm", "pgate", "vdd")
MP3B     = Fet("mp3b",  PLVT, 40, 4, 4, "ibias_gm", "pgate", "vdd")
MLD_M    = Fet("mld_m", PLVT, 3.2,  4, 1, "mir",    "mir",   "vdd")
MLD_O    = Fet("mld_o", PLVT, 3.2,  4, 1, "pgate",  "mir",   "vdd")
MS1      = Fet("ms1",   PSTD, 0.42, 8, 1, "kick",   "vss",   "vdd")

# drain-equalising amplifier and start-up pull-downs
MTAIL    = Fet("mtail", NSTD, 2.8, 4,   1, "tail",  "ngate", "vss")
MIN_D    = Fet("min_d", NLVT, 16,  1,   2, "mir",   "nd2",   "tail", gate_at=0.9)
MIN_G    = Fet("min_g", NLVT, 16,  1,   2, "pgate", "ngate", "tail", gate_at=0.9)
MS2      = Fet("ms2",   NSTD, 1,   1,   1, "kick",  "ngate", "vss", gate_at=0.15)
MS3      = Fet("ms3",   NSTD, 1,   0.5, 1, "pgate", "kick",  "vss", gate_at=0.0)

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------
# R_ref units are the R_F units of the tia: same drawer, size and orientation
RREF_W, RREF_L   = 1.0, 10.0
RCOMP_W, RCOMP_L = 0.35, 30.0
COMP_C           = 35.0

# ==============================================================================
# Floor plan (um)
# ==============================================================================

RAIL          = 0.6       # tap rail height
RAIL_CLEAR    = 0.7       # rail to diffusion
DEVICE_GAP    = 1.5       # diffusion to diffusion along a row
BAR_TOP       = dev.STRAP_GAP + dev.STRAP_HEIGHT - 0.02
CHANNEL_CLEAR = 0.6       # gate bar to first track
ROW_SPACE     = 0.6       # last track to the next rail
STRAP_HEIGHT  = 0.5
STRAP_EDGE    = 0.3
DRAIN_RISER   = 0.8
SOURCE_RISER  = 0.6
GATE_RISER    = 0.6
SPINE_WIDTH   = 0.8
RING_WIDTH    = 0.6
RING_CLEAR    = 2.0
RES_SPACE     = 1.0       # poly to poly in the resistor bank
HEAD          = 2.08      # resistor head beyond its body, contacts and poly end
PLATE_GAP     = 2.0       # capm to the resistor bank
BANK_CLEAR    = 3.0       # resistor implant to the tier's well
WELL_GAP      = 3.0       # n-well rail to the NMOS rail
PLATE_CLEAR   = 1.5       # capm to an unrelated met3 track
TIER_CLEAR    = 1.5       # ring to the passives


# ==============================================================================
# Channels and spines
# ==============================================================================


def gate_riser(cell, channel, net, x, start):
    """met1 from a gate bar or resistor head up to a track, via1 and via2 there."""
    low, high = channel.y(net)
    left, right = x - GATE_RISER / 2, x + GATE_RISER / 2
    box(cell, "met1", left, start - 0.1, right, high)
    box(cell, "met2", left, low, right, high)
    cuts(cell, "via", db.DBox(left, low, right, high))
    cuts(cell, "via2", db.DBox(left, low, right, high))
    channel.reach(net, left, right)


def metal2_riser(cell, channel, net, left, right, start):
    """met2 from a strap up to a track, with via2 there."""
    low, high = channel.y(net)
    box(cell, "met2", left, start, right, high)
    cuts(cell, "via2", db.DBox(left, low, right, high))
    channel.reach(net, left, right)


class Spine:
    """A vertical met4 wire joining the tracks of one net in several channels."""

    def __init__(self, net, x, channels):
        self.net = net
        self.x = x
        self.channels = [channel for channel in channels if net in channel.nets]

    def draw(self, cell):
        left, right = self.x - SPINE_WIDTH / 2, self.x + SPINE_WIDTH / 2
        heights = []
        for channel in self.channels:
            low, high = channel.y(self.net)
            cuts(cell, "via3", db.DBox(left, low, right, high))
            channel.reach(self.net, left - 0.1, right + 0.1)
            heights += [low, high]
        box(cell, "met4", left, min(heights), right, max(heights))


def stack(cell, left, bottom, right, top, low="met1", high="met3"):
    return dev.via_stack(cell, db.DBox(left, bottom, right, top), low, high)


# ==============================================================================
# Narrow transistor
# ==============================================================================

def narrow_mosfet(cell, kind, x, y, w, l):
    """One finger under 0.56 um wide, with a single contact centred on each side.

    dev.mosfet keeps its contacts 0.14 um inside the diffusion, which leaves no
    room on a 0.42 um finger, so this drawer centres one contact instead.
    """
    implant, marker, _ = dev.MOS_KINDS[kind]
    sd = dev.SOURCE_DRAIN
    width = dev.mosfet_width(l, 1)

    # diffusion and implants
    diff = box(cell, "diff", x, y, x + width, y + w)
    dev.draw(cell, implant, diff.enlarged(dev.IMPLANT_EDGE, dev.IMPLANT_EDGE))
    if marker:
        dev.draw(cell, marker, diff.enlarged(dev.MARKER_EDGE, dev.MARKER_EDGE))

    # gate and strap
    strap_bottom = y + w + dev.STRAP_GAP
    strap_top = strap_bottom + dev.STRAP_HEIGHT
    gate = box(cell, "poly", x + sd, y - dev.POLY_ENDCAP, x + sd + l, strap_top)
    strap = box(cell, "poly", gate.left - 0.07, strap_bottom, gate.right + 0.07, strap_top)
    dev.draw(cell, "li", strap)
    centre = gate.center().x
    box(cell, "licon", centre - dev.LICON / 2, strap_bottom + 0.08, centre + dev.LICON / 2, strap_top - 0.08)
    box(cell, "mcon", centre - dev.LICON / 2, strap_bottom + 0.08, centre + dev.LICON / 2, strap_top - 0.08)
    box(cell, "npc", centre - dev.LICON / 2 - 0.1, strap_bottom - 0.02, centre + dev.LICON / 2 + 0.1, strap_top + 0.02)
    bar = box(cell, "met1", strap.left, strap_bottom + 0.02, strap.right, strap_top - 0.02)

    # source and drain contacts
    stripes = []
    middle = y + w / 2
    for index in range(2):
        centre = x + index * (l + sd) + sd / 2
        box(cell, "licon", centre - dev.LICON / 2, middle - dev.LICON / 2, centre + dev.LICON / 2, middle + dev.LICON / 2)
        box(cell, "li", centre - dev.LICON / 2, middle - dev.LICON / 2 - 0.08, centre + dev.LICON / 2, middle + dev.LICON / 2 + 0.08)
        box(cell, "mcon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        stripes.append(box(cell, "met1", centre - 0.13, y, centre + 0.13, y + w))
    return dev.Mosfet(diff, stripes, bar)


# ==============================================================================
# Transistor rows
# ==============================================================================

class Row:
    """Transistors on one tap rail, gate bars up, with a channel above them.

    Entries run left to right as (fet, mirrored). The row starts at x = 0
    until shift moves it. Given a channel, the row stands under that one,
    else it gets a channel of its own with the nets given.
    """

    def __init__(self, base, rail_net, tap_kind, entries, nets=None, channel=None):
        self.rail_net = rail_net
        self.tap_kind = tap_kind
        self.placed = []
        x = 0.0
        for fet, mirrored in entries:
            self.placed.append((fet, x, mirrored))
            x += fet.width + DEVICE_GAP
        self.tallest = max(fet.finger for fet, _, _ in self.placed)
        if channel is not None:
            base = channel.bottom - CHANNEL_CLEAR - BAR_TOP - self.tallest - RAIL_CLEAR - RAIL
        self.base = base
        self.diff_bottom = base + RAIL + RAIL_CLEAR
        self.bar_top = self.diff_bottom + self.tallest + BAR_TOP
        self.channel = channel or Channel(self.bar_top + CHANNEL_CLEAR, nets)
        self.top = self.channel.top + ROW_SPACE

    def shift(self, dx):
        self.placed = [(fet, x + dx, mirrored) for fet, x, mirrored in self.placed]

    def centre_on(self, fet, x=0.0, gap=False):
        """Moves the row so that x falls on fet's centre, or on the gap before it."""
        left = next(left for placed, left, _ in self.placed if placed is fet)
        self.shift(x - (left - DEVICE_GAP / 2 if gap else left + fet.width / 2))

    @property
    def left(self):
        return min(x for _, x, _ in self.placed)

    @property
    def right(self):
        return max(x + fet.width for fet, x, _ in self.placed)

    def draw(self, cell, left, right):
        """Draws the rail from left to right, then the devices and their wiring."""
        dev.tap(cell, left, self.base, right, self.base + RAIL, self.tap_kind)
        for fet, x, mirrored in self.placed:
            if fet.narrow:
                mos = narrow_mosfet(cell, fet.kind, x, self.diff_bottom, fet.w, fet.l)
            else:
                mos = dev.mosfet(cell, fet.kind, x, self.diff_bottom, fet.w, fet.l, fet.nf, well=False)
            self.wire(cell, fet, mos, x, mirrored)

    def wire(self, cell, fet, mos, x, mirrored):
        rail = self.rail_net
        rail_top = self.base + RAIL
        width = fet.width
        bottom = self.diff_bottom
        top = bottom + fet.finger
        bar = mos.gate

        def at(fraction):
            return x + (width * (1 - fraction) if mirrored else width * fraction)

        # gate
        if fet.gate == rail:
            outside = x - 0.7 if not mirrored else x + width + 0.2
            box(cell, "met1", min(outside, bar.left), bar.bottom, max(outside + 0.5, bar.right), bar.top)
            box(cell, "met1", outside, rail_top - 0.1, outside + 0.5, bar.top)
        else:
            centre = at(fet.gate_at)
            box(cell, "met1", min(bar.left, centre - GATE_RISER / 2), bar.bottom,
                max(bar.right, centre + GATE_RISER / 2), bar.top)
            gate_riser(cell, self.channel, fet.gate, centre, bar.top)

        # drain
        if fet.drain == fet.gate and fet.drain != rail:
            for stripe in mos.drains:
                box(cell, "met1", stripe.left, stripe.top - 0.1, stripe.right, bar.top)
                box(cell, "met1", min(bar.left, stripe.left), bar.bottom, max(bar.right, stripe.right), bar.top)
        elif fet.drain == rail:
            for stripe in mos.drains:
                box(cell, "met1", stripe.left, rail_top - 0.1, stripe.right, stripe.bottom + 0.1)
        else:
            if fet.narrow:
                strap = dev.strap(cell, mos.drains, bottom + (fet.w - 0.32) / 2, bottom + (fet.w + 0.32) / 2)
            else:
                strap = dev.strap(cell, mos.drains, top - STRAP_EDGE - STRAP_HEIGHT, top - STRAP_EDGE)
            if strap.width() < DRAIN_RISER:
                centre = strap.center().x
            else:
                centre = min(max(at(fet.drain_at), strap.left + DRAIN_RISER / 2), strap.right - DRAIN_RISER / 2)
            metal2_riser(cell, self.channel, fet.drain, centre - DRAIN_RISER / 2, centre + DRAIN_RISER / 2, strap.bottom)

        # source
        if fet.source == rail:
            for stripe in mos.sources:
                box(cell, "met1", stripe.left, rail_top - 0.1, stripe.right, stripe.bottom + 0.1)
        else:
            strap = dev.strap(cell, mos.sources, bottom + STRAP_EDGE, bottom + STRAP_EDGE + STRAP_HEIGHT)
            edge = mos.sources[-1] if mirrored else mos.sources[0]
            if mirrored:
                left, right = edge.left, edge.right + SOURCE_RISER - 0.26
            else:
                left, right = edge.left - SOURCE_RISER + 0.26, edge.right
            metal2_riser(cell, self.channel, fet.source, left, right, strap.bottom)


def well(cell, left, bottom, right, top):
    box(cell, "nwell", left - dev.NWELL_EDGE, bottom - dev.NWELL_EDGE, right + dev.NWELL_EDGE, top + dev.NWELL_EDGE)


# ==============================================================================
# Rows and channels of the floor plan
# ==============================================================================

ROW_Q = [(MLD_M, False), (MLD_O, False), (MS1, False)]
ROW_A = [(MS3, False), (MS2, False), (MTAIL, False), (MIN_D, False), (MIN_G, True)]
ROW_N = [(N_DUMMY, False), (MN2A, False), (MN2B, False), (MN1, False),
         (MN2C, True), (MN2D, True), (N_DUMMY, True), (MN3, False), (MN3Q, False)]
ROW_P = [(MP3A, False), (MP1A, False), (MP2A, False), (MP2B, True), (MP1B, True), (MP3B, True)]

NETS_TIER = ["nsrc", "nd2", "pgate", "ngate", "tail", "mir", "kick", "vss"]
NETS_N    = ["ngate", "nd2", "nsrc", "ibias_tia", "ibias_tia_q"]
NETS_P    = ["pgate", "ngate", "nd2", "ibias_gm"]

# net, x; every spine lands on each channel that has a track for its net
SPINES = [("ngate", 40.0), ("nd2", 42.0), ("pgate", 44.0), ("nsrc", 46.0)]


# ==============================================================================
# Passives
# ==============================================================================

def draw_passives(cell, left, bottom):
    """The Miller MIM and, right of it, rcomp and the two R_ref units.

    Returns the outline's right and top edges, the MIM's top plate and each
    resistor's lower and upper heads by name.
    """
    _, top_plate = dev.mim(cell, left, bottom, COMP_C, COMP_C)
    plate_right = left + COMP_C + 0.2

    # resistor bank
    x = left + COMP_C + PLATE_GAP
    heads = {}
    for name, w, l in (("rcomp", RCOMP_W, RCOMP_L), ("rref1", RREF_W, RREF_L), ("rref2", RREF_W, RREF_L)):
        lower, upper = dev.poly_resistor(cell, x, bottom + HEAD, w, l)
        heads[name] = (lower, upper)
        x += w + RES_SPACE
    bank_left = left + COMP_C + PLATE_GAP - 0.4
    bank_right = x - RES_SPACE + 0.4
    bank_top = bottom + 2 * HEAD + RCOMP_L
    box(cell, "rpm", bank_left, bottom - 0.2, bank_right, bank_top + 0.2)
    box(cell, "psdm", bank_left, bottom - 0.2, bank_right, bank_top + 0.2)

    # rcomp's lower head to the MIM's bottom plate on met3
    lower = heads["rcomp"][0]
    via = stack(cell, lower.left - 0.2, lower.bottom + 0.3, lower.right + 0.2, lower.top - 0.3)
    box(cell, "met3", plate_right - 0.5, via.bottom, via.right, via.top)
    return bank_right, max(bank_top, bottom + COMP_C + 0.2), top_plate, heads


# ==============================================================================
# Top cell
# ==============================================================================

def draw_bias_ref(layout):
    top = layout.create_cell("bias_ref")

    # matched rows, centred on MN1 and on the PMOS pair's middle
    probe = Row(0, "vss", "p", ROW_N, NETS_N)
    probe.centre_on(MN1)
    tier_left = probe.left
    tier_right, tier_top, top_plate, heads = draw_passives(top, tier_left, 0.0)

    low = Channel(tier_top + PLATE_CLEAR, NETS_TIER)
    row_n = Row(low.top + ROW_SPACE, "vss", "p", ROW_N, NETS_N)
    row_n.centre_on(MN1)
    row_p = Row(row_n.top, "vdd", "n", ROW_P, NETS_P)
    row_p.centre_on(MP2B, (row_n.left + row_n.right) / 2, gap=True)

    # tier rows right of the bank, both under the tier's channel
    row_q = Row(0, "vdd", "n", ROW_Q, channel=low)
    row_q.shift(tier_right + BANK_CLEAR - row_q.left)
    q_rail_right = row_q.right + 0.5 + RAIL + SPINE_WIDTH
    row_a = Row(0, "vss", "p", ROW_A, channel=low)
    row_a.shift(q_rail_right + WELL_GAP + 0.5 - row_a.left)

    # outline and substrate ring
    left = min(row_n.left, row_p.left, tier_left - 0.2) - 1.0
    right = max(row_n.right, row_p.right, row_a.right) + 1.0
    ring = db.DBox(left - RING_CLEAR - RING_WIDTH, -TIER_CLEAR - RING_WIDTH,
                   right + RING_CLEAR + RING_WIDTH, row_p.top + RING_CLEAR + RING_WIDTH)
    dev.tap_ring(top, ring, RING_WIDTH)
    inner_left, inner_right = ring.left + RING_WIDTH, ring.right - RING_WIDTH

    # substrate rails run into the ring, the PMOS rows sit in wells of their own
    row_n.draw(top, inner_left - 0.1, inner_right + 0.1)
    row_a.draw(top, row_a.left - 0.5, inner_right + 0.1)
    row_p.draw(top, row_p.left - 0.5, row_p.right + 0.5)
    row_q.draw(top, row_q.left - 0.5, q_rail_right)
    for row, right_edge in ((row_p, row_p.right + 0.5), (row_q, q_rail_right)):
        well(top, row.left - 0.5, row.base, right_edge, row.diff_bottom + row.tallest)

    # the tier's vdd rail up to the PMOS row's on a met4 spine
    x = q_rail_right - SPINE_WIDTH / 2 - 0.1
    for row in (row_q, row_p):
        stack(top, x - SPINE_WIDTH / 2, row.base, x + SPINE_WIDTH / 2, row.base + RAIL, "met1", "met4")
    box(top, "met4", x - SPINE_WIDTH / 2, row_q.base, x + SPINE_WIDTH / 2, row_p.base + RAIL)

    # resistor heads: upper ones to the tier's channel, R_ref's lower ones to the ring
    for name, net in (("rcomp", "nd2"), ("rref1", "nsrc"), ("rref2", "nsrc")):
        lower, upper = heads[name]
        gate_riser(top, low, net, upper.center().x, upper.top)
    for name in ("rref1", "rref2"):
        lower, _ = heads[name]
        box(top, "met1", lower.left, ring.bottom + 0.1, lower.right, lower.bottom + 0.1)

    # MIM top plate up to the tier's channel
    x = top_plate.center().x
    track_low, track_high = low.y("pgate")
    box(top, "met4", x - SPINE_WIDTH / 2, top_plate.top - 0.5, x + SPINE_WIDTH / 2, track_high)
    cuts(top, "via3", db.DBox(x - SPINE_WIDTH / 2, track_low, x + SPINE_WIDTH / 2, track_high))
    low.reach("pgate", x - SPINE_WIDTH / 2 - 0.1, x + SPINE_WIDTH / 2 + 0.1)

    # spines
    channels = [low, row_n.channel, row_p.channel]
    for net, x in SPINES:
        Spine(net, x, channels).draw(top)

    # vss track of the tier's channel reaches the ring
    vss_low, vss_high = low.y("vss")
    stack(top, inner_right, vss_low, inner_right + RING_WIDTH, vss_high)
    low.reach("vss", low.spans["vss"][0], inner_right + RING_WIDTH)

    # output tracks run out over the ring
    for row, net in ((row_p, "ibias_gm"), (row_n, "ibias_tia"), (row_n, "ibias_tia_q")):
        row.channel.reach(net, row.channel.spans[net][0], ring.right)

    for channel in channels:
        channel.draw(top)

    # ports
    label(top, "met1", "vdd", row_p.left, row_p.base + RAIL / 2)
    label(top, "met1", "vss", 0, ring.bottom + RING_WIDTH / 2)
    for row, net in ((row_p, "ibias_gm"), (row_n, "ibias_tia"), (row_n, "ibias_tia_q")):
        label(top, "met3", net, ring.right - 0.5, sum(row.channel.y(net)) / 2)
    return top


if __name__ == "__main__":
    dev.write_top(draw_bias_ref, "bias_ref", sys.argv[1:])
