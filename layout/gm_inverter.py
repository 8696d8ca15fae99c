#!/usr/bin/env python3
# ==============================================================================
# gm_inverter.py    Transconductor layout, writes build/gds/gm_inverter.gds
# ==============================================================================
"""The two sides are one half cell placed twice, mirrored about x = 0. Each
half holds its main NMOS under its main PMOS, the coupling MIMs in a column
beside their gates and the NMOS bias feed between them. The PMOS gate feeds
lie in two rows above the PMOS, the lower one from the side's own output and
the upper one from the other side's. The servo's replica and reference copy
stand on the centre line. out_x leaves at the top edge,
rf_x enters at the bottom edge. A channel of met3 tracks under the core
feeds the gate MIM, the error amplifier (left) and the start-up (right).

Usage: gm_inverter.py [OUT.gds]
"""

import os
import sys
from collections import namedtuple

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402
from devices import TRACK_PITCH, TRACK_WIDTH, Channel, box, cuts, label  # noqa: E402


# ==============================================================================
# Devices
# ==============================================================================

Size = namedtuple("Size", "kind w l nf")

MAIN_N     = Size("nfet_01v8",     90,   0.15, 25)   # xmn_x
MAIN_P     = Size("pfet_01v8_lvt", 45,   0.35, 5)    # xmp_x
REPLICA_N  = Size("nfet_01v8",     4.1,  0.15, 1)    # xmrn, xmref
REPLICA_P  = Size("pfet_01v8_lvt", 2.05, 0.35, 1)    # xmrp
AMP_PAIR   = Size("pfet_01v8_lvt", 8,    0.5,  1)    # xmin_r, xmin_s
AMP_LOAD   = Size("nfet_01v8",     1,    2,    1)    # xmld_r, xmld_s
START_DET  = Size("pfet_01v8_lvt", 2,    0.35, 1)    # xmsdet
START_UP   = Size("pfet_01v8",     1,    0.5,  1)    # xmsup
START_PULL = Size("nfet_01v8",     0.42, 15,   1)    # xmspd

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------
COUPLE_N            = 17.3        # xcn_x plate
COUPLE_P            = 16.2        # xcp_x plate
GATE_C              = 38.0        # xcgate plate
FEED_N_W, FEED_N_L  = 0.35, 40    # xrn_x
FEED_P_W, FEED_P_L  = 1,    11    # xrp_x, xrp_xx
TAIL_W, TAIL_L      = 0.35, 80    # xrtail

# ==============================================================================
# Floor plan (um)
# ==============================================================================

RAIL          = 0.6       # tap rail height
RAIL_CLEAR    = 0.7       # rail to diffusion
BAR_TOP       = dev.STRAP_GAP + dev.STRAP_HEIGHT - 0.02
N_RAIL        = 0.0       # main NMOS row
P_RAIL        = 6.8       # main PMOS row
CENTRE_GAP    = 3.0       # xmrn to xmref
MAIN_GAP      = 2.0       # xmrn to xmn_p
MAIN_STRAP    = 1.0       # drain strap of the main devices
OUT_WIDTH     = 5.0
LANDING       = 0.8       # gate landing stacks
LANDING_CLEAR = 1.0       # main NMOS to its landings
FEED_N_X      = -23.0     # xrn_x body, left edge
FEED_P_X      = -17.9     # xrp_x and xrp_xx bodies, left edge
FEED_P_RISE   = 1.5       # PMOS gate landing to the xrp_x row
FEED_P_PITCH  = 2.4       # xrp_x row to the xrp_xx row
CROSS_RISE    = 1.6       # xrp_xx row to the lower cross track
CROSS_PITCH   = 1.0
CROSS_WIDTH   = 0.6
MIM_EDGE      = -25.0     # inner capm edge of the coupling MIMs
MIM_BOTTOM    = -9.0      # capm bottom of xcn_x
MIM_GAP       = 2.0
LANE_WIDTH    = 2.5
LANE_CLEAR    = 1.5
SPINE_WIDTH   = 0.8
RISER         = 0.6
CHANNEL_CLEAR = 1.3       # coupling MIM plate to the channel
ROW_CLEAR     = 0.6       # gate bar to the channel
DEVICE_GAP    = 2.6       # diffusion to diffusion under the channel
PLATE_CLEAR   = 1.7       # channel to the gate MIM
RING_WIDTH    = 0.6
RING_CLEAR    = 1.0

# channel rows from the bottom; nets in one row lie apart
CHANNEL = [("tail", "kick"), ("mir",), ("vdd",), ("ibias",), ("rep",), ("ngate",), ("vss",)]

# supply spines and the gate MIM's bottom plate stubs, right half
VDD_SPINE_X   = 3.23
VSS_STRAP_X   = 6.0
PLATE_STUB_X  = 10.0

AMP_RIGHT     = -25.4     # rightmost diffusion of the error amplifier
START_LEFT    = 25.4      # leftmost diffusion of the start-up


# ==============================================================================
# Wiring helpers
# ==============================================================================

def rect(left, bottom, right, top):
    return db.DBox(dev.snap(left), dev.snap(bottom), dev.snap(right), dev.snap(top))


def stack(cell, left, bottom, right, top, low="met1", high="met4"):
    return dev.via_stack(cell, rect(left, bottom, right, top), low, high)


def stripe_stack(cell, stripe, centre_y, high="met4"):
    """via1 on a met1 stripe, then pads and cuts up to high."""
    x = stripe.center().x
    pad = rect(x - SPINE_WIDTH / 2, centre_y - SPINE_WIDTH / 2, x + SPINE_WIDTH / 2, centre_y + SPINE_WIDTH / 2)
    cuts(cell, "via", rect(stripe.left, pad.bottom, stripe.right, pad.top), enclose_x=0.055, enclose_y=0.085)
    dev.via_stack(cell, pad, "met2", high)
    return pad



def spine(cell, channel, net, x, ends):
    """A vertical met4 wire from a track to the heights in ends."""
    left, right = x - SPINE_WIDTH / 2, x + SPINE_WIDTH / 2
    low, high = channel.y(net)
    cuts(cell, "via3", rect(left, low, right, high))
    channel.reach(net, left - 0.1, right + 0.1)
    box(cell, "met4", left, min(list(ends) + [low]), right, max(list(ends) + [high]))


def gate_riser(cell, channel, net, x, bar):
    """met1 from a gate bar up to a track, via1 and via2 there."""
    left, right = x - RISER / 2, x + RISER / 2
    low, high = channel.y(net)
    box(cell, "met1", min(bar.left, left), bar.bottom, max(bar.right, right), bar.top)
    box(cell, "met1", left, bar.bottom, right, high)
    box(cell, "met2", left, low, right, high)
    cuts(cell, "via", rect(left, low, right, high))
    cuts(cell, "via2", rect(left, low, right, high))
    channel.reach(net, left, right)


def strap_band(stripe, at_top):
    """Where a single stripe's met2 strap sits: near one end, or all of a short stripe."""
    if stripe.height() < 1.4:
        middle = stripe.center().y
        half = min(0.5, stripe.height()) / 2
        return middle - half, middle + half
    if at_top:
        return stripe.top - 0.8, stripe.top - 0.3
    return stripe.bottom + 0.3, stripe.bottom + 0.8


def side_riser(cell, channel, net, stripe, outward, at_top):
    """Strap on one stripe, met2 out to a column beside the device and up to a track."""
    bottom, top = strap_band(stripe, at_top)
    dev.strap(cell, [stripe], bottom, top)
    if outward > 0:
        left, right = stripe.right + 0.3, stripe.right + 0.3 + RISER
        box(cell, "met2", stripe.left, bottom, right, top)
    else:
        left, right = stripe.left - 0.3 - RISER, stripe.left - 0.3
        box(cell, "met2", left, bottom, stripe.right, top)
    low, high = channel.y(net)
    box(cell, "met2", left, bottom, right, high)
    cuts(cell, "via2", rect(left, low, right, high))
    channel.reach(net, left, right)


def to_rail(cell, stripe, rail):
    """met1 from a stripe to a rail below or above it."""
    if rail.top <= stripe.bottom:
        box(cell, "met1", stripe.left, rail.top - 0.1, stripe.right, stripe.bottom + 0.1)
    else:
        box(cell, "met1", stripe.left, stripe.top - 0.1, stripe.right, rail.bottom + 0.1)


def diode(cell, mos):
    """Drains up to the gate bar."""
    bar = mos.gate
    for stripe in mos.drains:
        box(cell, "met1", stripe.left, stripe.top - 0.1, stripe.right, bar.top)
        box(cell, "met1", min(bar.left, stripe.left), bar.bottom, max(bar.right, stripe.right), bar.top)


# ==============================================================================
# Device drawers
# ==============================================================================

def width(size):
    return dev.mosfet_width(size.l, size.nf)


def finger(size):
    return size.w / size.nf


def narrow_mosfet(cell, kind, x, y, w, l):
    """One finger too narrow for the stripe contacts of dev.mosfet: one contact each side.

    Same stripes, gate strap and bar as dev.mosfet, so the drawn junctions
    agree with the schematic's as, ad, ps and pd.
    """
    implant, marker, in_well = dev.MOS_KINDS[kind]
    sd = dev.SOURCE_DRAIN
    diff = box(cell, "diff", x, y, x + l + 2 * sd, y + w)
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
    half = dev.LICON / 2
    box(cell, "licon", centre - half, strap_bottom + 0.08, centre + half, strap_top - 0.08)
    box(cell, "mcon", centre - half, strap_bottom + 0.08, centre + half, strap_top - 0.08)
    box(cell, "npc", centre - half - 0.1, strap_bottom - 0.02, centre + half + 0.1, strap_top + 0.02)
    bar = box(cell, "met1", strap.left, strap_bottom + 0.02, strap.right, strap_top - 0.02)

    # source and drain
    stripes = []
    middle = y + w / 2
    for centre in (x + sd / 2, x + sd + l + sd / 2):
        box(cell, "licon", centre - half, middle - half, centre + half, middle + half)
        box(cell, "li", centre - half, y, centre + half, y + w - 0.02)
        box(cell, "mcon", centre - half, middle - half, centre + half, middle + half)
        stripes.append(box(cell, "met1", centre - 0.13, y, centre + 0.13, y + w))
    return dev.Mosfet(diff, stripes, bar)


def fet(cell, size, x, diff_top):
    """A transistor from its left edge and diffusion top, gate bar above."""
    bottom = diff_top - finger(size)
    if finger(size) < 0.5:
        return narrow_mosfet(cell, size.kind, x, bottom, size.w, size.l)
    return dev.mosfet(cell, size.kind, x, bottom, size.w, size.l, size.nf, well=False)


def horizontal_resistor(cell, x, y, w, l, name):
    """dev.poly_resistor turned a quarter, body from (x, y) to the right.

    Returns the met1 heads, left then right.
    """
    layout = cell.layout()
    unit = layout.create_cell(name)
    lower, upper = dev.poly_resistor(unit, 0, 0, w, l)
    turn = db.DTrans(db.DTrans.R270, db.DVector(dev.snap(x), dev.snap(y + w)))
    cell.insert(db.DCellInstArray(unit.cell_index(), turn))
    return turn * lower, turn * upper


# ==============================================================================
# Plan
# ==============================================================================

def bar_span(diff_top):
    """met1 gate bar of a device whose diffusion ends at diff_top."""
    return diff_top + dev.STRAP_GAP + 0.02, diff_top + BAR_TOP


class Plan:
    """Coordinates shared by the half cell and the top cell; the half is x < 0."""

    def __init__(self):
        # centre and main devices
        self.replica_n_left = -CENTRE_GAP / 2 - width(REPLICA_N)
        self.main_n_right = self.replica_n_left - MAIN_GAP
        self.main_n_left = self.main_n_right - width(MAIN_N)
        self.main_centre = (self.main_n_left + self.main_n_right) / 2
        self.main_p_left = self.main_centre - width(MAIN_P) / 2

        # rows
        self.n_diff = N_RAIL + RAIL + RAIL_CLEAR
        self.p_diff = P_RAIL + RAIL + RAIL_CLEAR
        self.n_bar = bar_span(self.n_diff + finger(MAIN_N))
        self.p_bar = bar_span(self.p_diff + finger(MAIN_P))
        self.replica_n_bar = bar_span(self.n_diff + finger(REPLICA_N))
        self.replica_p_bar = bar_span(self.p_diff + finger(REPLICA_P))

        # gate landings beside the main devices
        self.landing_right = self.main_n_left - LANDING_CLEAR
        self.landing_left = self.landing_right - LANDING
        self.gn_y = sum(self.n_bar) / 2
        self.gp_y = sum(self.p_bar) / 2

        # NMOS feed's upper head on its landing, PMOS feed rows above the PMOS
        self.feed_n_y = self.gn_y - FEED_N_L - 1.0
        self.own_y = self.gp_y + FEED_P_RISE
        self.cross_y = self.own_y + FEED_P_PITCH
        self.feed_gate_x = FEED_P_X - 1.0
        self.feed_out_x = FEED_P_X + FEED_P_L + 1.0
        low = self.cross_y + CROSS_RISE
        self.cross_tracks = (low, low + CROSS_PITCH)

        # coupling MIMs, inner edges aligned
        self.couple_n = rect(MIM_EDGE - COUPLE_N, MIM_BOTTOM, MIM_EDGE, MIM_BOTTOM + COUPLE_N)
        p_bottom = self.couple_n.top + MIM_GAP
        self.couple_p = rect(MIM_EDGE - COUPLE_P, p_bottom, MIM_EDGE, p_bottom + COUPLE_P)
        for plate, y in ((self.couple_n, self.gn_y), (self.couple_p, self.gp_y)):
            assert plate.bottom + 0.6 < y < plate.top - 0.6, "gate landing off its MIM"
        self.lane_right = self.couple_n.left - 0.2 - LANE_CLEAR
        self.lane_left = self.lane_right - LANE_WIDTH

        # channel under the core, gate MIM under the channel
        self.channel_top = MIM_BOTTOM - 0.2 - CHANNEL_CLEAR
        self.channel_bottom = self.channel_top - (len(CHANNEL) - 1) * TRACK_PITCH - TRACK_WIDTH
        self.row_diff_top = self.channel_bottom - ROW_CLEAR - BAR_TOP
        self.gate_c = rect(-GATE_C / 2, self.channel_bottom - PLATE_CLEAR - GATE_C,
                           GATE_C / 2, self.channel_bottom - PLATE_CLEAR)

        # tail resistor under everything, ring around it all
        self.tail_y = min(self.gate_c.bottom - 0.2, self.feed_n_y - 2.1) - 1.5 - TAIL_W
        ring_inside = self.lane_left - RING_CLEAR
        self.ring = rect(ring_inside - RING_WIDTH, self.tail_y - 0.5 - RING_CLEAR - RING_WIDTH,
                         -ring_inside + RING_WIDTH, self.couple_p.top + 0.2 + RING_CLEAR + RING_WIDTH)
        assert self.cross_tracks[1] + CROSS_WIDTH / 2 + 1.0 < self.ring.top - RING_WIDTH, "cross tracks in the ring"


# ==============================================================================
# Half cell
# ==============================================================================

def draw_half(cell, plan, channel):
    # main devices
    n_top = plan.n_diff + finger(MAIN_N)
    p_top = plan.p_diff + finger(MAIN_P)
    main_n = fet(cell, MAIN_N, plan.main_n_left, n_top)
    main_p = fet(cell, MAIN_P, plan.main_p_left, p_top)

    # sources to their rails
    n_rail = rect(plan.main_n_left, N_RAIL, plan.main_n_right, N_RAIL + RAIL)
    p_rail = rect(plan.main_p_left, P_RAIL, plan.main_p_left + width(MAIN_P), P_RAIL + RAIL)
    for stripe in main_n.sources:
        to_rail(cell, stripe, n_rail)
    for stripe in main_p.sources:
        to_rail(cell, stripe, p_rail)

    # drains onto the out bar
    out = box(cell, "met3", plan.main_centre - OUT_WIDTH / 2, n_top - 0.3 - MAIN_STRAP,
              plan.main_centre + OUT_WIDTH / 2, plan.ring.top)
    n_strap = dev.strap(cell, main_n.drains, n_top - 0.3 - MAIN_STRAP, n_top - 0.3)
    p_strap = dev.strap(cell, main_p.drains, p_top - 0.3 - MAIN_STRAP, p_top - 0.3)
    for strap in (n_strap, p_strap):
        cuts(cell, "via2", rect(max(strap.left, out.left), strap.bottom, min(strap.right, out.right), strap.top))

    # bias feeds
    feed_n = dev.poly_resistor(cell, FEED_N_X, plan.feed_n_y, FEED_N_W, FEED_N_L)
    for y, name in ((plan.own_y, "gm_inverter_feed_own"), (plan.cross_y, "gm_inverter_feed_cross")):
        horizontal_resistor(cell, FEED_P_X, y - FEED_P_W / 2, FEED_P_W, FEED_P_L, name)

    # coupling MIMs
    couple_n, _ = dev.mim(cell, plan.couple_n.left, plan.couple_n.bottom, COUPLE_N, COUPLE_N)
    couple_p, _ = dev.mim(cell, plan.couple_p.left, plan.couple_p.bottom, COUPLE_P, COUPLE_P)

    # gate nodes: plate tab to a landing beside the gate bar
    for plate, y, mos in ((couple_n, plan.gn_y, main_n), (couple_p, plan.gp_y, main_p)):
        low, high = y - LANDING / 2, y + LANDING / 2
        box(cell, "met3", plate.right - 0.5, low, plan.landing_right, high)
        stack(cell, plan.landing_left, low, plan.landing_right, high, "met1", "met3")
        bar = mos.gate
        box(cell, "met1", plan.landing_left, bar.bottom, bar.right, bar.top)

    # NMOS feed's upper head on the gn tab
    centre = feed_n[1].center().x
    stack(cell, centre - LANDING / 2, plan.gn_y - LANDING / 2, centre + LANDING / 2, plan.gn_y + LANDING / 2, "met1", "met3")

    # PMOS feeds' gate heads up from the gp tab
    x = plan.feed_gate_x
    half = LANDING / 2
    box(cell, "met3", x - half, plan.gp_y - half, x + half, plan.cross_y + half)
    for y in (plan.own_y, plan.cross_y):
        stack(cell, x - half, y - half, x + half, y + half, "met1", "met3")

    # own output's feed head onto the out bar, the other side's head left as a pad
    x = plan.feed_out_x
    for y in (plan.own_y, plan.cross_y):
        stack(cell, x - half, y - half, x + half, y + half, "met1", "met3")
    box(cell, "met3", out.right - 0.1, plan.own_y - half, x + half, plan.own_y + half)

    # ngate up from the NMOS feed's lower head
    head = feed_n[0]
    middle = head.center().y
    centre = head.center().x
    stack(cell, centre - SPINE_WIDTH / 2, middle - 0.4, centre + SPINE_WIDTH / 2, middle + 0.4)
    spine(cell, channel, "ngate", centre, [middle - 0.4])

    # rf lane, joined to both top plates
    lane = box(cell, "met4", plan.lane_left, plan.ring.bottom, plan.lane_right, plan.couple_p.center().y + 2.0)
    for capm in (plan.couple_n, plan.couple_p):
        middle = capm.center().y
        box(cell, "met4", lane.right - 0.1, middle - 2.0, capm.left + 1.0, middle + 2.0)
    return main_n, main_p, out, lane


# ==============================================================================
# Cross feeds over the centre line
# ==============================================================================

def draw_cross(cell, plan, out):
    """Each output to the far side's xrp_xx pad: a met2 track, then a met3 drop.

    The wires are mirror images except for their tracks, out_m to side p on
    the lower one and out_p to side m on the upper one. Both drops reach the
    upper track, so each is the same length and each crosses the other's
    track once.
    """
    low, high = plan.cross_tracks
    half = LANDING / 2
    for sign, track in ((1, low), (-1, high)):
        bar_x = -sign * out.center().x
        bar_edge = -sign * out.right
        pad_x = sign * plan.feed_out_x
        bottom, top = track - CROSS_WIDTH / 2, track + CROSS_WIDTH / 2
        box(cell, "met2", min(bar_x, pad_x - half), bottom, max(bar_x, pad_x + half), top)
        cuts(cell, "via2", rect(min(bar_x, bar_edge), bottom, max(bar_x, bar_edge), top))
        box(cell, "met3", pad_x - half, plan.cross_y - half, pad_x + half, high + CROSS_WIDTH / 2)
        cuts(cell, "via2", rect(pad_x - half, bottom, pad_x + half, top))


# ==============================================================================
# Centre: replica, reference copy and supplies
# ==============================================================================

def draw_centre(cell, plan, channel):
    n_top = plan.n_diff + finger(REPLICA_N)
    replica = fet(cell, REPLICA_N, plan.replica_n_left, n_top)
    reference = fet(cell, REPLICA_N, -plan.replica_n_left - width(REPLICA_N), n_top)
    replica_p = fet(cell, REPLICA_P, -width(REPLICA_P) / 2, plan.p_diff + finger(REPLICA_P))

    # rails and the core's well
    n_rail = dev.tap(cell, plan.main_n_left - 0.5, N_RAIL, -plan.main_n_left + 0.5, N_RAIL + RAIL, "p")
    p_edge = -plan.main_p_left + 0.4
    p_rail = dev.tap(cell, -p_edge, P_RAIL, p_edge, P_RAIL + RAIL, "n")
    box(cell, "nwell", -p_edge - dev.NWELL_EDGE, P_RAIL - dev.NWELL_EDGE,
        p_edge + dev.NWELL_EDGE, plan.p_diff + finger(MAIN_P) + dev.NWELL_EDGE)

    # sources on the outer stripes of the pair, the PMOS diode's on the left
    to_rail(cell, replica.stripes[0], n_rail)
    to_rail(cell, reference.stripes[1], n_rail)
    to_rail(cell, replica_p.stripes[0], p_rail)
    diode(cell, replica_p)

    # ngate: both gate bars to a stack on the centre line, down to the gate MIM
    bar = replica.gate
    box(cell, "met1", bar.left, bar.bottom, reference.gate.right, bar.top)
    pad = stack(cell, -SPINE_WIDTH / 2, bar.bottom, SPINE_WIDTH / 2, bar.bottom + SPINE_WIDTH)
    spine(cell, channel, "ngate", 0, [pad.top, plan.gate_c.top - 0.2])

    # rep from the replica's drain and the PMOS diode, ibias from the reference's drain
    middle = plan.n_diff + finger(REPLICA_N) / 2
    drain = replica.stripes[1]
    stripe_stack(cell, drain, middle)
    bar = replica_p.gate
    x = drain.center().x
    box(cell, "met1", x - SPINE_WIDTH / 2, bar.bottom, bar.right, bar.top)
    rep_pad = stack(cell, x - SPINE_WIDTH / 2, bar.bottom, x + SPINE_WIDTH / 2, bar.bottom + SPINE_WIDTH)
    spine(cell, channel, "rep", x, [rep_pad.top])
    drain = reference.stripes[0]
    stripe_stack(cell, drain, middle)
    spine(cell, channel, "ibias", drain.center().x, [middle + SPINE_WIDTH / 2])

    # supplies down to the channel
    for sign in (-1, 1):
        x = sign * VDD_SPINE_X
        stack(cell, x - SPINE_WIDTH / 2, P_RAIL, x + SPINE_WIDTH / 2, P_RAIL + RAIL)
        spine(cell, channel, "vdd", x, [P_RAIL + RAIL])
        x = sign * VSS_STRAP_X
        stack(cell, x - 0.5, N_RAIL, x + 0.5, N_RAIL + RAIL, "met1", "met3")
        low, _ = channel.y("vss")
        box(cell, "met3", x - 0.5, low, x + 0.5, N_RAIL + RAIL)


# ==============================================================================
# Gate MIM and tail resistor
# ==============================================================================

def draw_gate_cap(cell, plan, channel):
    capm = plan.gate_c
    plate, _ = dev.mim(cell, capm.left, capm.bottom, GATE_C, GATE_C)

    # bottom plate to vss: met3 tabs over the top edge, met4 stubs up to the track
    for x in (-PLATE_STUB_X, PLATE_STUB_X):
        left, right = x - SPINE_WIDTH / 2, x + SPINE_WIDTH / 2
        box(cell, "met3", left - 0.1, plate.top, right + 0.1, plate.top + 1.0)
        cuts(cell, "via3", rect(left, plate.top + 0.1, right, plate.top + 0.9))
        spine(cell, channel, "vss", x, [plate.top])


def draw_tail(cell, plan, channel):
    left_x = -(TAIL_L + 4.16) / 2 + 2.08
    tail_head, vdd_head = horizontal_resistor(cell, left_x, plan.tail_y, TAIL_W, TAIL_L, "gm_inverter_tail")
    for head, net in ((tail_head, "tail"), (vdd_head, "vdd")):
        centre = head.center()
        pad = stack(cell, centre.x - SPINE_WIDTH / 2, centre.y - SPINE_WIDTH / 2,
                    centre.x + SPINE_WIDTH / 2, centre.y + SPINE_WIDTH / 2)
        spine(cell, channel, net, centre.x, [pad.bottom])


# ==============================================================================
# Error amplifier, left of the gate MIM
# ==============================================================================

def draw_amplifier(cell, plan, channel):
    top = plan.row_diff_top

    # loads, nearest the gate MIM
    load_s_x = AMP_RIGHT - width(AMP_LOAD)
    load_r_x = load_s_x - DEVICE_GAP - width(AMP_LOAD)
    load_s = fet(cell, AMP_LOAD, load_s_x, top)
    load_r = fet(cell, AMP_LOAD, load_r_x, top)
    n_rail_top = top - finger(AMP_LOAD) - RAIL_CLEAR
    spine_x = load_r_x - 1.3
    n_rail = dev.tap(cell, spine_x - 0.5, n_rail_top - RAIL, AMP_RIGHT + 0.3, n_rail_top, "p")
    stack(cell, spine_x - SPINE_WIDTH / 2, n_rail.bottom, spine_x + SPINE_WIDTH / 2, n_rail.top)
    spine(cell, channel, "vss", spine_x, [n_rail.bottom])

    to_rail(cell, load_r.stripes[0], n_rail)
    to_rail(cell, load_s.stripes[0], n_rail)
    diode(cell, load_r)
    gate_riser(cell, channel, "mir", load_r.gate.center().x, load_r.gate)
    gate_riser(cell, channel, "mir", load_s.gate.center().x, load_s.gate)
    side_riser(cell, channel, "ngate", load_s.stripes[1], 1, True)

    # input pair in its own well
    pair_s_x = spine_x - 2.0 - width(AMP_PAIR)
    pair_r_x = pair_s_x - DEVICE_GAP - width(AMP_PAIR)
    pair_s = fet(cell, AMP_PAIR, pair_s_x, top)
    pair_r = fet(cell, AMP_PAIR, pair_r_x, top)
    p_rail_top = top - finger(AMP_PAIR) - RAIL_CLEAR
    p_rail = dev.tap(cell, pair_r_x - 0.3, p_rail_top - RAIL, pair_s_x + width(AMP_PAIR) + 0.3, p_rail_top, "n")
    box(cell, "nwell", p_rail.left - dev.NWELL_EDGE, p_rail.bottom - dev.NWELL_EDGE,
        p_rail.right + dev.NWELL_EDGE, top + dev.NWELL_EDGE)
    well_x = (pair_r_x + width(AMP_PAIR) + pair_s_x) / 2
    stack(cell, well_x - SPINE_WIDTH / 2, p_rail.bottom, well_x + SPINE_WIDTH / 2, p_rail.top)
    spine(cell, channel, "vdd", well_x, [p_rail.bottom])

    for mos, gate, drain in ((pair_r, "ibias", "mir"), (pair_s, "rep", "ngate")):
        gate_riser(cell, channel, gate, mos.gate.center().x, mos.gate)
        side_riser(cell, channel, drain, mos.stripes[1], 1, True)
        side_riser(cell, channel, "tail", mos.stripes[0], -1, False)


# ==============================================================================
# Start-up, right of the gate MIM
# ==============================================================================

def draw_startup(cell, plan, channel):
    top = plan.row_diff_top

    # detector and kick switch on one vdd rail
    detect = fet(cell, START_DET, START_LEFT, top)
    kick_x = START_LEFT + width(START_DET) + DEVICE_GAP
    kick = fet(cell, START_UP, kick_x, top)
    rail_top = top - finger(START_DET) - RAIL_CLEAR
    p_rail = dev.tap(cell, START_LEFT - 0.3, rail_top - RAIL, kick_x + width(START_UP) + 0.3, rail_top, "n")
    box(cell, "nwell", p_rail.left - dev.NWELL_EDGE, p_rail.bottom - dev.NWELL_EDGE,
        p_rail.right + dev.NWELL_EDGE, top + dev.NWELL_EDGE)
    well_x = (START_LEFT + width(START_DET) + kick_x) / 2
    stack(cell, well_x - SPINE_WIDTH / 2, p_rail.bottom, well_x + SPINE_WIDTH / 2, p_rail.top)
    spine(cell, channel, "vdd", well_x, [p_rail.bottom])

    to_rail(cell, detect.stripes[0], p_rail)
    to_rail(cell, kick.stripes[0], p_rail)
    gate_riser(cell, channel, "rep", detect.gate.center().x, detect.gate)
    side_riser(cell, channel, "kick", detect.stripes[1], 1, True)
    gate_riser(cell, channel, "kick", kick.gate.center().x, kick.gate)
    side_riser(cell, channel, "ngate", kick.stripes[1], 1, True)

    # long pull-down under them, gate on the vdd rail
    pull_top = p_rail.bottom - dev.NWELL_EDGE - 0.65
    pull = fet(cell, START_PULL, START_LEFT, pull_top)
    bar = pull.gate
    box(cell, "met1", p_rail.left + 0.3, bar.bottom, p_rail.right - 0.3, p_rail.bottom + 0.1)
    side_riser(cell, channel, "kick", pull.stripes[0], -1, True)
    n_rail_top = pull_top - finger(START_PULL) - RAIL_CLEAR
    n_rail = dev.tap(cell, START_LEFT - 0.3, n_rail_top - RAIL, pull.diff.right + 0.3, n_rail_top, "p")
    to_rail(cell, pull.stripes[1], n_rail)
    spine_x = (p_rail.right + pull.diff.right) / 2
    stack(cell, spine_x - SPINE_WIDTH / 2, n_rail.bottom, spine_x + SPINE_WIDTH / 2, n_rail.top)
    spine(cell, channel, "vss", spine_x, [n_rail.bottom])


# ==============================================================================
# Top cell
# ==============================================================================

def draw_gm_inverter(layout):
    plan = Plan()
    top = layout.create_cell("gm_inverter")
    channel = Channel(plan.channel_bottom, CHANNEL)

    # two mirrored halves
    half = layout.create_cell("gm_inverter_half")
    main_n, main_p, out, lane = draw_half(half, plan, channel)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))
    for net in list(channel.spans):
        left, right = channel.spans[net]
        channel.reach(net, -right, -left)
    draw_cross(top, plan, out)

    draw_centre(top, plan, channel)
    draw_gate_cap(top, plan, channel)
    draw_tail(top, plan, channel)
    draw_amplifier(top, plan, channel)
    draw_startup(top, plan, channel)

    # substrate ring, vss track into its sides
    ring = plan.ring
    dev.tap_ring(top, ring, RING_WIDTH)
    low, high = channel.y("vss")
    for x in (ring.left, ring.right - RING_WIDTH):
        stack(top, x, low, x + RING_WIDTH, high, "met1", "met3")
    channel.reach("vss", ring.left, ring.right)
    channel.draw(top)
    top.flatten(True)

    # ports
    edge = ring.top - RING_WIDTH / 2
    label(top, "met3", "out_p", out.center().x, edge)
    label(top, "met3", "out_m", -out.center().x, edge)
    edge = ring.bottom + RING_WIDTH / 2
    label(top, "met4", "rf_p", lane.center().x, edge)
    label(top, "met4", "rf_m", -lane.center().x, edge)
    label(top, "met1", "vss", 0, edge)
    for net in ("ibias", "vdd"):
        left, _ = channel.spans[net]
        label(top, "met3", net, left + 0.5, sum(channel.y(net)) / 2)
    return top


if __name__ == "__main__":
    dev.write_top(draw_gm_inverter, "gm_inverter", sys.argv[1:])
