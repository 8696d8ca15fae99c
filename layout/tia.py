#!/usr/bin/env python3
# ==============================================================================
# tia.py    TIA layout, writes build/gds/tia.gds
# ==============================================================================
"""The transistors stand in seven rows, each with a tap rail under it and a
channel of met3 tracks over its gate bars. Gates reach their tracks on met1,
sources and drains on met2, and vertical met4 spines join the tracks of one
net across rows. Under the rows a bank of poly resistors sits between two
more channels, with the small MIMs beside it and the large MIM arrays at the
bottom. The step branches of C_F hang under those arrays and reach the lower
channel through met4 lines beside them. Every p/m pair stands mirrored about
x = 0.

Usage: tia.py [OUT.gds]
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402
from devices import Channel, Fet, box, cuts, label  # noqa: E402


# ==============================================================================
# Devices
# ==============================================================================

NLVT = "nfet_01v8_lvt"
NSTD = "nfet_01v8"
PLVT = "pfet_01v8_lvt"
PSTD = "pfet_01v8"


# first-stage mirror row, all gates on ibias
BIAS_DIODE = Fet("bias_diode", PLVT, 60,  1, 5,  "ibias",   "ibias", "vdd")
TAIL_A     = Fet("tail_a",     PLVT, 300, 1, 25, "tail",    "ibias", "vdd")
TAIL_B     = Fet("tail_b",     PLVT, 300, 1, 25, "tail",    "ibias", "vdd")
TOP_P      = Fet("top_p",      PLVT, 180, 1, 15, "x_p",     "ibias", "vdd")
TOP_M      = Fet("top_m",      PLVT, 180, 1, 15, "x_m",     "ibias", "vdd")
SINK_FEED  = Fet("sink_feed",  PLVT, 60,  1, 5,  "nsink",   "ibias", "vdd")

# loads and the rest of the mirror
PLOAD_P    = Fet("pload_p",    PLVT, 160, 0.35, 16, "drv_p",   "vcmfb", "vdd")
PLOAD_M    = Fet("pload_m",    PLVT, 160, 0.35, 16, "drv_m",   "vcmfb", "vdd")
CM_PDIODE  = Fet("cm_pdiode",  PLVT, 22,  0.35, 4,  "vcmfb",   "vcmfb", "vdd", gate_at=0.5)
CM_TAIL_A  = Fet("cm_tail_a",  PLVT, 120, 1,    10, "cs",      "ibias", "vdd")
CM_TAIL_B  = Fet("cm_tail_b",  PLVT, 120, 1,    10, "cs",      "ibias", "vdd")
CAS_FEED   = Fet("cas_feed",   PLVT, 30,  1,    3,  "vcasn",   "ibias", "vdd")
REF_FEED   = Fet("ref_feed",   PLVT, 30,  1,    3,  "vgs_ref", "ibias", "vdd")

# input pair in halves, and the CMFB pair; wells on tail and cs
IN_P_A     = Fet("in_p_a",     PLVT, 200, 0.35, 16, "f_m",  "vg_p",  "tail")
IN_P_B     = Fet("in_p_b",     PLVT, 200, 0.35, 16, "f_m",  "vg_p",  "tail")
IN_M_A     = Fet("in_m_a",     PLVT, 200, 0.35, 16, "f_p",  "vg_m",  "tail")
IN_M_B     = Fet("in_m_b",     PLVT, 200, 0.35, 16, "f_p",  "vg_m",  "tail")
IN_DUMMY   = Fet("in_dummy",   PLVT, 25,  0.35, 2,  "tail", "tail",  "tail")
CM_SENSE_P = Fet("cm_sense_p", PLVT, 30,  0.5,  3,  "na",   "if_cm", "cs", gate_at=0.2, drain_at=0.7)
CM_SENSE_M = Fet("cm_sense_m", PLVT, 30,  0.5,  3,  "na",   "if_cm", "cs", gate_at=0.2, drain_at=0.7)
CM_REF_P   = Fet("cm_ref_p",   PLVT, 30,  0.5,  3,  "nb",   "vref",  "cs", gate_at=0.2, drain_at=0.7)
CM_REF_M   = Fet("cm_ref_m",   PLVT, 30,  0.5,  3,  "nb",   "vref",  "cs", gate_at=0.2, drain_at=0.7)

# second stage and folded cascode
DRIVE_P    = Fet("drive_p",    NLVT, 192, 0.5, 16, "drv_p", "x_p",   "vss")
DRIVE_M    = Fet("drive_m",    NLVT, 192, 0.5, 16, "drv_m", "x_m",   "vss")
FOLD_P     = Fet("fold_p",     NLVT, 96,  0.5, 8,  "f_p",   "xc",    "vss")
FOLD_M     = Fet("fold_m",     NLVT, 96,  0.5, 8,  "f_m",   "xc",    "vss")
CAS_P      = Fet("cas_p",      NLVT, 24,  0.5, 4,  "x_p",   "vcasn", "f_p", gate_at=0.8)
CAS_M      = Fet("cas_m",      NLVT, 24,  0.5, 4,  "x_m",   "vcasn", "f_m", gate_at=0.8)

# sinks, CMFB mirror and bias diodes
SINK_DIODE = Fet("sink_diode", NSTD, 25, 2,   2, "nsink",   "nsink",   "vss", gate_at=0.5)
SINK_P     = Fet("sink_p",     NSTD, 40, 2,   4, "vg_p",    "nsink",   "vss")
SINK_M     = Fet("sink_m",     NSTD, 40, 2,   4, "vg_m",    "nsink",   "vss")
CM_DIODE   = Fet("cm_diode",   NLVT, 20, 0.5, 4, "na",      "na",      "vss", gate_at=0.5)
CM_RDIODE  = Fet("cm_rdiode",  NLVT, 20, 0.5, 4, "nb",      "nb",      "vss", gate_at=0.5)
CM_MIRROR  = Fet("cm_mirror",  NLVT, 20, 0.5, 4, "vcmfb",   "na",      "vss", gate_at=0.8, drain_at=0.4)
REF_DIODE  = Fet("ref_diode",  NLVT, 10, 1,   1, "vgs_ref", "vgs_ref", "vss", gate_at=0.5)
CAS_DIODE  = Fet("cas_diode",  NLVT, 4,  0.5, 1, "vcasn",   "vcasn",   "cas_s", gate_at=-0.6)

# step sinks, each unit a copy of sink_p or sink_m
SINK_P1    = Fet("sink_p1",    NSTD, 40, 2, 4, "vg_p", "gsink1", "vss")
SINK_M1    = Fet("sink_m1",    NSTD, 40, 2, 4, "vg_m", "gsink1", "vss")
SINK_P2A   = Fet("sink_p2a",   NSTD, 40, 2, 4, "vg_p", "gsink2", "vss")
SINK_M2A   = Fet("sink_m2a",   NSTD, 40, 2, 4, "vg_m", "gsink2", "vss")
SINK_P2B   = Fet("sink_p2b",   NSTD, 40, 2, 4, "vg_p", "gsink2", "vss")
SINK_M2B   = Fet("sink_m2b",   NSTD, 40, 2, 4, "vg_m", "gsink2", "vss")

# step sources into the outputs
SRC_P1     = Fet("src_p1",     PLVT, 90, 1, 8, "drv_p", "gsrc1", "vdd")
SRC_M1     = Fet("src_m1",     PLVT, 90, 1, 8, "drv_m", "gsrc1", "vdd")
SRC_P2A    = Fet("src_p2a",    PLVT, 90, 1, 8, "drv_p", "gsrc2", "vdd")
SRC_M2A    = Fet("src_m2a",    PLVT, 90, 1, 8, "drv_m", "gsrc2", "vdd")
SRC_P2B    = Fet("src_p2b",    PLVT, 90, 1, 8, "drv_p", "gsrc2", "vdd")
SRC_M2B    = Fet("src_m2b",    PLVT, 90, 1, 8, "drv_m", "gsrc2", "vdd")

# R_F branch switches and Miller step switches
SW1_P      = Fet("sw1_p",      NLVT, 96,  0.15, 8,  "rb1_p", "s1", "vg_p")
SW1_M      = Fet("sw1_m",      NLVT, 96,  0.15, 8,  "rb1_m", "s1", "vg_m")
SW2_P      = Fet("sw2_p",      NLVT, 192, 0.15, 16, "rb2_p", "s2", "vg_p")
SW2_M      = Fet("sw2_m",      NLVT, 192, 0.15, 16, "rb2_m", "s2", "vg_m")
COMP_S1P   = Fet("comp_s1p",   NLVT, 60,  0.15, 6,  "cm1_p", "s1", "drv_p", drain_at=0.6)
COMP_S1M   = Fet("comp_s1m",   NLVT, 60,  0.15, 6,  "cm1_m", "s1", "drv_m", drain_at=0.6)
COMP_S2P   = Fet("comp_s2p",   NLVT, 60,  0.15, 6,  "cm2_p", "s2", "drv_p", drain_at=0.6)
COMP_S2M   = Fet("comp_s2m",   NLVT, 60,  0.15, 6,  "cm2_m", "s2", "drv_m", drain_at=0.6)

# sink and source gate switches, step 1 left and step 2 right
GS1_N      = Fet("gs1_n",      NLVT, 1, 0.15, 1, "gsink1", "s1",  "nsink")
GS2_N      = Fet("gs2_n",      NLVT, 1, 0.15, 1, "gsink2", "s2",  "nsink")
GS1_P      = Fet("gs1_p",      PLVT, 1, 0.35, 1, "gsink1", "s1b", "nsink")
GS2_P      = Fet("gs2_p",      PLVT, 1, 0.35, 1, "gsink2", "s2b", "nsink")
GS1_OFF    = Fet("gs1_off",    NSTD, 1, 0.15, 1, "gsink1", "s1b", "vss")
GS2_OFF    = Fet("gs2_off",    NSTD, 1, 0.15, 1, "gsink2", "s2b", "vss")
GC1_N      = Fet("gc1_n",      NLVT, 1, 0.15, 1, "gsrc1",  "s1",  "ibias")
GC2_N      = Fet("gc2_n",      NLVT, 1, 0.15, 1, "gsrc2",  "s2",  "ibias")
GC1_P      = Fet("gc1_p",      PLVT, 1, 0.35, 1, "gsrc1",  "s1b", "ibias")
GC2_P      = Fet("gc2_p",      PLVT, 1, 0.35, 1, "gsrc2",  "s2b", "ibias")
GC1_OFF    = Fet("gc1_off",    PLVT, 1, 0.35, 1, "gsrc1",  "s1",  "vdd")
GC2_OFF    = Fet("gc2_off",    PLVT, 1, 0.35, 1, "gsrc2",  "s2",  "vdd")

# step decode, an inverter pair a pin
STEP1_IN_N = Fet("step1_in_n", NSTD, 1, 0.15, 1, "s1b", "step1", "vss")
STEP2_IN_N = Fet("step2_in_n", NSTD, 1, 0.15, 1, "s2b", "step2", "vss")
STEP1_IN_P = Fet("step1_in_p", PSTD, 2, 0.15, 1, "s1b", "step1", "vdd")
STEP2_IN_P = Fet("step2_in_p", PSTD, 2, 0.15, 1, "s2b", "step2", "vdd")
STEP1_DR_N = Fet("step1_dr_n", NSTD, 2, 0.15, 1, "s1",  "s1b",   "vss")
STEP2_DR_N = Fet("step2_dr_n", NSTD, 2, 0.15, 1, "s2",  "s2b",   "vss")
STEP1_DR_P = Fet("step1_dr_p", PSTD, 4, 0.15, 2, "s1",  "s1b",   "vdd")
STEP2_DR_P = Fet("step2_dr_p", PSTD, 4, 0.15, 2, "s2",  "s2b",   "vdd")

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------
# poly resistors: name, w, l, net at the top head, net at the bottom head
RF_W, RF_L         = 1.0, 10.0
SENSE_W, SENSE_L   = 1.0, 55.0
AVG_W, AVG_L       = 0.35, 40.0
COMP_W, COMP_L     = 4.0, 6.0
REF_W, REF_L       = 0.35, 40.0
CAS_W, CAS_L       = 1.0, 27.0

# MIM plates (um): C_F as two columns of four units a side, the shunt as 2 x 2,
# the step branches of C_F in four columns a side under them
CF_UNIT     = 20.5
CF_ROWS     = 4
SHUNT_UNIT  = 24.5
COMP_C      = 22.0
REF_BYPASS  = 22.0
CM_BYPASS   = 12.0
X_BYPASS    = 14.0
BRANCH_COLS = 4
RB1_ROWS    = 2
RB2_ROWS    = 4
STEP_C1     = 17.0
STEP_C2     = 18.0

# ==============================================================================
# Floor plan (um)
# ==============================================================================

RAIL          = 0.6       # tap rail height
RAIL_CLEAR    = 0.7       # rail to diffusion
DEVICE_GAP    = 1.5       # diffusion to diffusion along a row
WELL_GAP      = 3.0       # between the tail and cs wells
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
PLATE_GAP     = 2.0       # capm to capm of separate capacitors
PLATE_CLEAR   = 1.5       # capm to an unrelated met3 track
LINE_CLEAR    = 1.4       # capm to the first met4 line beside the branch arrays
LINE_PITCH    = 2.0       # line to line
SMALL_FINGER  = 3.0       # a finger under this gets its risers beside its stripes
SMALL_GATE    = 0.9       # small device to its gate riser's centre
SMALL_GAP     = 1.0       # more space between small devices


# ==============================================================================
# Channels and spines
# ==============================================================================


def gate_riser(cell, channel, net, x, bar_top):
    """met1 from a gate bar (or a resistor head) up or down to a track, via1 and via2 there."""
    low, high = channel.y(net)
    left, right = x - GATE_RISER / 2, x + GATE_RISER / 2
    if bar_top <= low:
        box(cell, "met1", left, bar_top - 0.1, right, high)
    else:
        box(cell, "met1", left, low, right, bar_top + 0.1)
    box(cell, "met2", left, low, right, high)
    cuts(cell, "via", db.DBox(left, low, right, high))
    cuts(cell, "via2", db.DBox(left, low, right, high))
    channel.reach(net, left, right)


def metal2_riser(cell, channel, net, left, right, start):
    """met2 from a strap up or down to a track, with via2 there."""
    low, high = channel.y(net)
    box(cell, "met2", left, min(start, low), right, max(start, high))
    cuts(cell, "via2", db.DBox(left, low, right, high))
    channel.reach(net, left, right)


class Spine:
    """A vertical met4 wire joining the tracks of one net in several channels."""

    def __init__(self, net, x, channels, extra=()):
        self.net = net
        self.x = x
        self.channels = [channel for channel in channels if net in channel.nets]
        self.extra = list(extra)

    def draw(self, cell):
        left, right = self.x - SPINE_WIDTH / 2, self.x + SPINE_WIDTH / 2
        heights = list(self.extra)
        for channel in self.channels:
            low, high = channel.y(self.net)
            cuts(cell, "via3", db.DBox(left, low, right, high))
            channel.reach(self.net, left - 0.1, right + 0.1)
            heights += [low, high]
        box(cell, "met4", left, min(heights), right, max(heights))


def stack(cell, left, bottom, right, top, low="met1", high="met4"):
    """A via stack over a rectangle, from one metal to another."""
    return dev.via_stack(cell, db.DBox(left, bottom, right, top), low, high)


# ==============================================================================
# Transistor rows
# ==============================================================================

class Row:
    """Transistors on one tap rail, gate bars up, with a channel above them.

    Entries run from the centre line outwards: a pair is mirrored about x = 0,
    a single device is centred on it, and a number is extra space.
    """

    def __init__(self, name, base, rail_net, tap_kind, entries, nets):
        self.name = name
        self.base = base
        self.rail_net = rail_net
        self.tap_kind = tap_kind
        self.entries = entries
        self.diff_bottom = base + RAIL + RAIL_CLEAR
        self.placed = []
        self.place()
        tallest = max(fet.finger for fet, _, _ in self.placed)
        self.bar_top = self.diff_bottom + tallest + BAR_TOP
        self.channel = Channel(self.bar_top + CHANNEL_CLEAR, nets)
        self.top = self.channel.top + ROW_SPACE

    def place(self):
        offset = 0.0
        for entry in self.entries:
            if isinstance(entry, (int, float)):
                offset += entry
            elif isinstance(entry, tuple):
                left, right = entry
                if offset == 0:
                    offset = DEVICE_GAP / 2
                if left:
                    self.placed.append((left, -offset - left.width, False))
                if right:
                    self.placed.append((right, offset, True))
                offset += max(fet.width for fet in entry if fet) + DEVICE_GAP
            else:
                self.placed.append((entry, -entry.width / 2, False))
                offset = entry.width / 2 + DEVICE_GAP

    @property
    def left(self):
        return min(x for _, x, _ in self.placed)

    @property
    def right(self):
        return max(x + fet.width for fet, x, _ in self.placed)

    def extent(self, fets):
        xs = [(x, x + fet.width) for fet, x, _ in self.placed if fet in fets]
        return min(x for x, _ in xs), max(x for _, x in xs)

    def draw(self, cell, rails=None):
        """Draws the devices and their wiring; rails lists (net, left, right) segments."""
        rails = rails or [(self.rail_net, self.left - 0.5, self.right + 0.5)]
        self.rails = {}
        for net, left, right in rails:
            self.rails.setdefault(net, []).append(dev.tap(cell, left, self.base, right, self.base + RAIL, self.tap_kind))
        for fet, x, mirrored in self.placed:
            mos = dev.mosfet(cell, fet.kind, x, self.diff_bottom, fet.w, fet.l, fet.nf, well=False)
            self.wire(cell, fet, mos, x, mirrored)

    def rail_net_at(self, x):
        for net, taps in self.rails.items():
            if any(tap.left <= x <= tap.right for tap in taps):
                return net
        return None

    def wire(self, cell, fet, mos, x, mirrored):
        if fet.finger < SMALL_FINGER:
            self.wire_small(cell, fet, mos, x)
            return
        rail = self.rail_net_at(x + fet.width / 2)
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
            reach_left = min(bar.left, centre - GATE_RISER / 2)
            reach_right = max(bar.right, centre + GATE_RISER / 2)
            box(cell, "met1", reach_left, bar.bottom, reach_right, bar.top)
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
            strap = dev.strap(cell, mos.drains, top - STRAP_EDGE - STRAP_HEIGHT, top - STRAP_EDGE)
            centre = at(fet.drain_at)
            metal2_riser(cell, self.channel, fet.drain, centre - DRAIN_RISER / 2, centre + DRAIN_RISER / 2, strap.bottom)

        # source
        if fet.source == rail:
            for stripe in mos.sources:
                box(cell, "met1", stripe.left, rail_top - 0.1, stripe.right, stripe.bottom + 0.1)
        else:
            # With an odd count over one the last stripe is a drain, and a
            # riser on the inner source would cross the drain strap.
            if mirrored and fet.nf % 2 and fet.nf > 1:
                raise ValueError(f"{fet.name}: mirrored with an odd finger count and its source off the rail")
            strap = dev.strap(cell, mos.sources, bottom + STRAP_EDGE, bottom + STRAP_EDGE + STRAP_HEIGHT)
            edge = mos.sources[-1] if mirrored else mos.sources[0]
            if mirrored:
                left, right = edge.left, edge.right + SOURCE_RISER - 0.26
            else:
                left, right = edge.left - SOURCE_RISER + 0.26, edge.right
            metal2_riser(cell, self.channel, fet.source, left, right, strap.bottom)

    def wire_small(self, cell, fet, mos, x):
        """A finger too short for a source strap under a drain strap.

        The gate riser stands left of the device, and the source and drain
        rise from their own stripes, side by side. Off the rail only one
        stripe a side can be joined, which limits such a device to one finger,
        or two with its sources on the rail.
        """
        rail = self.rail_net_at(x + fet.width / 2)
        rail_top = self.base + RAIL
        bar = mos.gate
        middle = self.diff_bottom + fet.finger / 2

        # gate
        centre = x - SMALL_GATE
        box(cell, "met1", centre - GATE_RISER / 2, bar.bottom, bar.right, bar.top)
        gate_riser(cell, self.channel, fet.gate, centre, bar.top)

        # source and drain
        for net, stripes, side in ((fet.source, mos.sources, -1), (fet.drain, mos.drains, 1)):
            if net == rail:
                for stripe in stripes:
                    box(cell, "met1", stripe.left, rail_top - 0.1, stripe.right, stripe.bottom + 0.1)
                continue
            if len(stripes) > 1:
                raise ValueError(f"{fet.name}: two {net} stripes off the rail")
            stripe = stripes[0]
            strap = dev.strap(cell, [stripe], middle - 0.16, middle + 0.16)
            if side < 0:
                left, right = stripe.right - SOURCE_RISER, stripe.right
            else:
                left, right = stripe.left, stripe.left + SOURCE_RISER
            metal2_riser(cell, self.channel, net, left, right, strap.bottom)


def well(cell, left, bottom, right, top):
    box(cell, "nwell", left - dev.NWELL_EDGE, bottom - dev.NWELL_EDGE, right + dev.NWELL_EDGE, top + dev.NWELL_EDGE)


# ==============================================================================
# Rows and channels of the floor plan
# ==============================================================================

ROW_F = [(SINK_P1, SINK_M1), (SINK_P2A, SINK_M2A), (SINK_P2B, SINK_M2B), SMALL_GAP,
         (GS1_N, GS2_N), SMALL_GAP, (GS1_OFF, GS2_OFF), SMALL_GAP, (GC1_N, GC2_N), SMALL_GAP,
         (STEP1_IN_N, STEP2_IN_N), SMALL_GAP, (STEP1_DR_N, STEP2_DR_N)]
ROW_G = [(SRC_P1, SRC_M1), (SRC_P2A, SRC_M2A), (SRC_P2B, SRC_M2B), SMALL_GAP,
         (GS1_P, GS2_P), SMALL_GAP, (GC1_P, GC2_P), SMALL_GAP, (GC1_OFF, GC2_OFF), SMALL_GAP,
         (STEP1_IN_P, STEP2_IN_P), SMALL_GAP, (STEP1_DR_P, STEP2_DR_P)]
ROW_E = [SINK_DIODE, (SINK_P, SINK_M), (CM_DIODE, CM_RDIODE), (CM_MIRROR, REF_DIODE), (None, CAS_DIODE),
         (SW1_P, SW1_M), (SW2_P, SW2_M)]
ROW_A = [(IN_M_A, IN_M_B), (IN_P_A, IN_P_B), (IN_DUMMY, IN_DUMMY), WELL_GAP - DEVICE_GAP,
         (CM_SENSE_P, CM_SENSE_M), (CM_REF_P, CM_REF_M)]
ROW_D = [(DRIVE_P, DRIVE_M), (FOLD_P, FOLD_M), (CAS_P, CAS_M), (COMP_S1P, COMP_S1M), (COMP_S2P, COMP_S2M)]
ROW_C = [CM_PDIODE, (PLOAD_P, PLOAD_M), (CM_TAIL_A, CM_TAIL_B), (CAS_FEED, REF_FEED)]
ROW_B = [(TAIL_A, TAIL_B), (TOP_P, TOP_M), (SINK_FEED, BIAS_DIODE)]

# a tuple shares one track between a net on the left and one on the right
NETS_F = ["vg_p", "vg_m", "gsink1", "gsink2", "nsink", "ibias", ("s1", "s2"), ("s1b", "s2b"),
          ("gsrc1", "gsrc2"), ("step1", "step2")]
NETS_G = ["drv_p", "drv_m", "gsrc1", "gsrc2", ("gsink1", "gsink2"), "nsink", "ibias", ("s1", "s2"),
          ("s1b", "s2b"), ("step1", "step2")]
NETS_E = ["nsink", "vg_p", "vg_m", "na", "nb", "vcmfb", "vgs_ref", "vcasn", "cas_s",
          ("rb1_p", "rb1_m"), ("rb2_p", "rb2_m"), "s1", "s2"]
NETS_A = ["vg_p", "vg_m", "f_p", "f_m", "if_cm", "vref", "na", "nb"]
NETS_D = ["xc", "vcasn", "x_p", "x_m", "f_p", "f_m", "drv_p", "drv_m",
          "s1", "s2", ("comp_p", "comp_m"), ("cm1_p", "cm1_m"), ("cm2_p", "cm2_m")]
NETS_C = ["ibias", "vcmfb", "drv_p", "drv_m", "cs", "vcasn", "vgs_ref"]
NETS_B = ["ibias", "tail", "x_p", "x_m", "nsink"]

NETS_LOW  = ["vg_m", "vg_p", "if_m", "if_p", "xc", "if_cm", "comp_p", "comp_m",
             "drv_p", "drv_m", "x_p", "x_m", "vgs_ref", "vss", "rb1_p", "rb1_m", "rb2_p", "rb2_m"]
NETS_HIGH = ["vref", "vss", "x_p", "x_m", "if_p", "if_m", "cas_s"]


# ==============================================================================
# Resistor bank
# ==============================================================================

class Resistor:
    def __init__(self, name, w, l, top, bottom):
        self.name = name
        self.w = w
        self.l = l
        self.top = top
        self.bottom = bottom


# left to right; the divider's links join neighbouring heads
DIVIDER = [
    Resistor("ref_bot3", REF_W, REF_L, "ref_2",  "vss"),
    Resistor("ref_bot2", REF_W, REF_L, "ref_2",  "ref_1"),
    Resistor("ref_bot1", REF_W, REF_L, "vref",   "ref_1"),
    Resistor("ref_top",  REF_W, REF_L, "vref",   "vgs_ref"),
]
CORE_LEFT = [
    Resistor("sense_xp", SENSE_W, SENSE_L, "x_p",  "xc"),
    Resistor("cm_avg_p", AVG_W,   AVG_L,   "if_p", "if_cm"),
    Resistor("comp_rp",  COMP_W,  COMP_L,  "x_p",  "comp_p"),
]
# R_F with the step units outside the top-step ones, each p unit mirrored by an m unit
FEEDBACK = [
    Resistor("rf_p5", RF_W, RF_L, "if_p", "rb2_p"),
    Resistor("rf_m5", RF_W, RF_L, "if_m", "rb2_m"),
    Resistor("rf_p6", RF_W, RF_L, "if_p", "rb2_p"),
    Resistor("rf_m6", RF_W, RF_L, "if_m", "rb2_m"),
    Resistor("rf_p3", RF_W, RF_L, "if_p", "rb1_p"),
    Resistor("rf_m3", RF_W, RF_L, "if_m", "rb1_m"),
    Resistor("rf_p1", RF_W, RF_L, "if_p", "vg_p"),
    Resistor("rf_m1", RF_W, RF_L, "if_m", "vg_m"),
    Resistor("rf_p2", RF_W, RF_L, "if_p", "vg_p"),
    Resistor("rf_m2", RF_W, RF_L, "if_m", "vg_m"),
    Resistor("rf_p4", RF_W, RF_L, "if_p", "rb1_p"),
    Resistor("rf_m4", RF_W, RF_L, "if_m", "rb1_m"),
    Resistor("rf_p7", RF_W, RF_L, "if_p", "rb2_p"),
    Resistor("rf_m7", RF_W, RF_L, "if_m", "rb2_m"),
    Resistor("rf_p8", RF_W, RF_L, "if_p", "rb2_p"),
    Resistor("rf_m8", RF_W, RF_L, "if_m", "rb2_m"),
]
CORE_RIGHT = [
    Resistor("comp_rm",  COMP_W,  COMP_L,  "x_m",  "comp_m"),
    Resistor("cm_avg_m", AVG_W,   AVG_L,   "if_m", "if_cm"),
    Resistor("sense_xm", SENSE_W, SENSE_L, "x_m",  "xc"),
]
CAS_RES = Resistor("cas_r", CAS_W, CAS_L, "cas_s", "vss")
LOCAL_NETS = {"ref_1", "ref_2"}


def bank_positions():
    """x of each resistor's left edge, with the mirrored core centred on x = 0."""
    feedback_width = sum(r.w for r in FEEDBACK) + (len(FEEDBACK) - 1) * RES_SPACE
    positions = {}
    x = -feedback_width / 2
    for resistor in FEEDBACK:
        positions[resistor.name] = x
        x += resistor.w + RES_SPACE
    right = feedback_width / 2 + RES_SPACE
    left = -feedback_width / 2 - RES_SPACE
    for inner, outer in zip(CORE_LEFT[::-1], CORE_RIGHT):
        positions[outer.name] = right
        positions[inner.name] = left - inner.w
        right += outer.w + RES_SPACE
        left -= inner.w + RES_SPACE
    positions[CAS_RES.name] = right
    for resistor in DIVIDER[::-1]:
        positions[resistor.name] = left - resistor.w
        left -= resistor.w + RES_SPACE
    return positions


def draw_bank(cell, bottom, low, high):
    """Resistors with their bodies from bottom up; heads wired to the two channels."""
    positions = bank_positions()
    resistors = DIVIDER + CORE_LEFT + FEEDBACK + CORE_RIGHT + [CAS_RES]
    heads = {}
    for resistor in resistors:
        x = positions[resistor.name]
        lower, upper = dev.poly_resistor(cell, x, bottom + HEAD, resistor.w, resistor.l)
        heads[resistor.name] = (lower, upper)
        centre = x + resistor.w / 2
        if resistor.top not in LOCAL_NETS:
            gate_riser(cell, high, resistor.top, centre, upper.top)
        if resistor.bottom not in LOCAL_NETS:
            gate_riser(cell, low, resistor.bottom, centre, lower.bottom)

    # divider links between neighbouring heads
    for first, second in zip(DIVIDER, DIVIDER[1:]):
        for index, net in ((0, first.bottom), (1, first.top)):
            other = second.bottom if index == 0 else second.top
            if net == other:
                a, b = heads[first.name][index], heads[second.name][index]
                box(cell, "met1", a.left, a.bottom, b.right, a.top)

    # one implant and marker over the whole bank
    left = min(positions.values()) - 0.4
    right = max(positions[r.name] + r.w for r in resistors) + 0.4
    top = bottom + 2 * HEAD + max(r.l for r in resistors)
    box(cell, "rpm", left, bottom - 0.2, right, top + 0.2)
    box(cell, "psdm", left, bottom - 0.2, right, top + 0.2)
    return left, right, top


# ==============================================================================
# MIM capacitors
# ==============================================================================

def plate_stub(cell, channel, net, x, edge, top_plate=None):
    """Joins a MIM plate to a track below or above it with a met4 stub.

    A top plate's met4 is extended straight to the track. A bottom plate gets
    a met3 tab past the capm edge and a via3 onto the stub.
    """
    left, right = x - SPINE_WIDTH / 2, x + SPINE_WIDTH / 2
    low, high = channel.y(net)
    if top_plate is not None:
        start = top_plate.top if high > top_plate.top else top_plate.bottom
    else:
        tab_far = edge + (1.0 if high > edge else -1.0)
        box(cell, "met3", left - 0.1, min(edge, tab_far), right + 0.1, max(edge, tab_far))
        cuts(cell, "via3", db.DBox(left, min(edge, tab_far) + 0.1, right, max(edge, tab_far) - 0.1))
        start = edge
    box(cell, "met4", left, min(start, low), right, max(start, high))
    cuts(cell, "via3", db.DBox(left, low, right, high))
    channel.reach(net, left - 0.1, right + 0.1)


def mim_unit(cell, x, y, size):
    """One plate; returns its capm box, met3 bottom and met4 top."""
    bottom, top = dev.mim(cell, x, y, size, size)
    return db.DBox(x, y, x + size, y + size), bottom, top


def mim_block(cell, x, y, size, columns, rows):
    """An array of units; returns its outline, shared bottom plate and top plates."""
    plate, tops = dev.mim_array(cell, x, y, size, size, columns, rows)
    gap = 1.2
    outline = db.DBox(x, y, x + columns * (size + gap) - gap, y + rows * (size + gap) - gap)
    return outline, plate, tops


def side_tabs(cell, block, columns, sign, top_line, top_row, bottom_line, bottom_row):
    """Joins an array to met4 lines beside its outer edge; returns the tabs' heights.

    The top plates reach the nearest line with a met4 tab from one unit of the
    outer column. The bottom plate reaches a line further out with a met3 tab
    that passes under the nearer lines, and a via3 there.
    """
    outline, plate, tops = block
    rows = len(tops) // columns
    column = 0 if sign < 0 else columns - 1
    pitch = CF_UNIT + 1.2
    heights = []

    # top plates
    unit = tops[column * rows + top_row]
    low = outline.bottom + top_row * pitch + CF_UNIT / 3
    high = low + CF_UNIT / 3
    inner = unit.left + 0.5 if sign < 0 else unit.right - 0.5
    far = top_line + sign * SPINE_WIDTH / 2
    box(cell, "met4", min(inner, far), low, max(inner, far), high)
    heights += [low, high]

    # bottom plate
    low = outline.bottom + bottom_row * pitch + CF_UNIT / 3
    high = low + CF_UNIT / 3
    edge = plate.left if sign < 0 else plate.right
    far = bottom_line + sign * (SPINE_WIDTH / 2 + 0.1)
    box(cell, "met3", min(edge, far), low, max(edge, far), high)
    cuts(cell, "via3", db.DBox(bottom_line - SPINE_WIDTH / 2, low, bottom_line + SPINE_WIDTH / 2, high))
    heights += [low, high]
    return heights


# ==============================================================================
# Spines
# ==============================================================================

# net, x; every spine lands on each channel that has a track for its net
SPINES = [
    ("xc",       0.0),
    ("vg_p",    -2.0), ("vg_m",     2.0),
    ("if_p",    -4.0), ("if_m",     4.0),
    ("if_cm",   -6.0),
    ("drv_p",   -8.0), ("drv_m",    8.0),
    ("x_p",    -10.0), ("x_m",     10.0),
    ("vgs_ref", -12.0), ("cas_s",  12.0),
    ("vref",   -14.0),
    ("vcmfb",   16.0),
    ("ibias",  -18.0), ("nsink",   18.0),
    ("f_p",    -22.0), ("f_m",     22.0),
    ("na",     -26.0), ("nb",      26.0),
    ("vcasn",  -30.0),
    ("rb1_p",  -20.0), ("rb1_m",   20.0),
    ("rb2_p",  -22.0), ("rb2_m",   22.0),
    ("s1",     -24.0), ("s2",      24.0),
    ("comp_p", -28.0), ("comp_m",  28.0),
    ("gsink1", -32.0), ("gsink2",  32.0),
    ("gsrc1",  -34.0), ("gsrc2",   34.0),
    ("s1b",    -36.0), ("s2b",     36.0),
    ("step1",  -38.0), ("step2",   38.0),
]

# spines from a channel down to a tap rail of row A or between the vdd rails
RAIL_SPINES = [
    ("tail", -20.0, "B", "A"), ("tail", 20.0, "B", "A"),
    ("cs",   -34.0, "C", "A"), ("cs",   34.0, "C", "A"),
    ("vdd",  -32.0, "B", "C"), ("vdd",  32.0, "B", "C"),
    ("vdd",  -44.0, "B", "G"), ("vdd",  44.0, "B", "G"),
]


# ==============================================================================
# Top cell
# ==============================================================================

def draw_tia(layout):
    top = layout.create_cell("tia")

    # large MIMs at the bottom
    cf_width = 2 * CF_UNIT + 1.2
    shunt_size = 2 * SHUNT_UNIT + 1.2
    shunt = mim_block(top, -shunt_size / 2, 0, SHUNT_UNIT, 2, 2)
    cf_p = mim_block(top, -shunt_size / 2 - PLATE_GAP - cf_width, 0, CF_UNIT, 2, CF_ROWS)
    cf_m = mim_block(top, shunt_size / 2 + PLATE_GAP, 0, CF_UNIT, 2, CF_ROWS)
    plates_top = max(cf_p[0].top, shunt[0].top)

    # step branches of C_F under them, step 2 nearest
    branch_width = BRANCH_COLS * (CF_UNIT + 1.2) - 1.2
    rb2_bottom = -PLATE_GAP - RB2_ROWS * (CF_UNIT + 1.2) + 1.2
    rb1_bottom = rb2_bottom - PLATE_GAP - RB1_ROWS * (CF_UNIT + 1.2) + 1.2
    branches = {}
    for side, sign in (("p", -1), ("m", 1)):
        left = -PLATE_GAP / 2 - branch_width if sign < 0 else PLATE_GAP / 2
        branches["rb2_" + side] = mim_block(top, left, rb2_bottom, CF_UNIT, BRANCH_COLS, RB2_ROWS)
        branches["rb1_" + side] = mim_block(top, left, rb1_bottom, CF_UNIT, BRANCH_COLS, RB1_ROWS)
    line_first = PLATE_GAP / 2 + branch_width + LINE_CLEAR

    # channels around the resistor bank
    low = Channel(plates_top + PLATE_CLEAR, NETS_LOW)
    bank_bottom = low.top + 1.0
    bank_top = bank_bottom + 2 * HEAD + max(SENSE_L, AVG_L, REF_L, CAS_L)
    lower_tier = low.top + PLATE_CLEAR
    upper_tier = lower_tier + COMP_C + PLATE_GAP
    high = Channel(max(bank_top, upper_tier + REF_BYPASS + PLATE_CLEAR) + 1.0, NETS_HIGH)
    bank_left, bank_right, _ = draw_bank(top, bank_bottom, low, high)

    # small MIMs beside the bank, mirrored; stubs go down to the lower channel
    edge = max(-bank_left, bank_right) + PLATE_GAP
    smalls = {}
    for side, sign in (("p", -1), ("m", 1)):
        x = edge
        for name, size in (("bypass_x", X_BYPASS), ("cm_byp", CM_BYPASS), ("comp_c", COMP_C)):
            left = x if sign > 0 else -x - size
            smalls[name + side] = mim_unit(top, left, lower_tier, size)
            x += size + PLATE_GAP
    ref_left = smalls["comp_cp"][0].left
    ref_bypass = mim_unit(top, ref_left, upper_tier, REF_BYPASS)

    # rows, bottom up
    rows = {}
    base = high.top + ROW_SPACE
    for name, entries, nets, rail, kind in (
        ("F", ROW_F, NETS_F, "vss", "p"),
        ("G", ROW_G, NETS_G, "vdd", "n"),
        ("E", ROW_E, NETS_E, "vss", "p"),
        ("A", ROW_A, NETS_A, "tail", "n"),
        ("D", ROW_D, NETS_D, "vss", "p"),
        ("C", ROW_C, NETS_C, "vdd", "n"),
        ("B", ROW_B, NETS_B, "vdd", "n"),
    ):
        rows[name] = Row(name, base, rail, kind, entries, nets)
        base = rows[name].top
    block_top = base

    # Miller step capacitors beside row C, over row D's channel
    step_caps = {}
    outer_spine = max(x for _, x, _, _ in RAIL_SPINES) + SPINE_WIDTH / 2
    x = max(rows["C"].right, outer_spine) + PLATE_GAP
    for name, size in (("cm1", STEP_C1), ("cm2", STEP_C2)):
        for side, sign in (("p", -1), ("m", 1)):
            left = x if sign > 0 else -x - size
            step_caps[name + "_" + side] = mim_unit(top, left, rows["D"].channel.top + PLATE_CLEAR, size)
        x += size + PLATE_GAP
    caps_right = x - PLATE_GAP

    # outline and substrate ring
    half_width = max(max(-row.left, row.right) for row in rows.values()) + 1.0
    half_width = max(half_width, -cf_p[0].left + 0.2, caps_right + 1.0,
                     line_first + 2 * LINE_PITCH + SPINE_WIDTH / 2)
    ring = db.DBox(-half_width - RING_CLEAR - RING_WIDTH, rb1_bottom - 0.2 - RING_CLEAR - RING_WIDTH,
                   half_width + RING_CLEAR + RING_WIDTH, block_top + RING_CLEAR + RING_WIDTH)
    dev.tap_ring(top, ring, RING_WIDTH)
    inner_left, inner_right = ring.left + RING_WIDTH, ring.right - RING_WIDTH

    # row A: tail well in the middle, a cs well each side
    row = rows["A"]
    pair = [IN_M_A, IN_M_B, IN_P_A, IN_P_B, IN_DUMMY]
    pair_left, pair_right = row.extent(pair)
    sense_left, sense_right = row.extent([CM_SENSE_P, CM_REF_P])
    rails_a = [("tail", pair_left - 0.5, pair_right + 0.5),
               ("cs", sense_left - 0.5, sense_right + 0.5),
               ("cs", -sense_right - 0.5, -sense_left + 0.5)]
    row.draw(top, rails_a)
    diff_top = row.diff_bottom + IN_P_A.finger
    for left, right in ((pair_left - 0.5, pair_right + 0.5), (sense_left - 0.5, sense_right + 0.5),
                        (-sense_right - 0.5, -sense_left + 0.5)):
        well(top, left, row.base, right, diff_top)

    # substrate rails run into the ring
    for name in ("F", "E", "D"):
        rows[name].draw(top, [("vss", inner_left - 0.1, inner_right + 0.1)])

    # row G has a well of its own
    row = rows["G"]
    row.draw(top)
    well(top, row.left - 0.5, row.base, row.right + 0.5, row.diff_bottom + SRC_P1.finger)

    # vdd rows share one well
    for name in ("C", "B"):
        rows[name].draw(top)
    left = min(rows[name].left for name in "BC") - 0.5
    right = max(rows[name].right for name in "BC") + 0.5
    well(top, left, rows["C"].base, right, rows["B"].diff_bottom + TAIL_A.finger)

    # large MIM stubs into the lower channel
    for outline, plate, tops, top_net, bottom_net, xs in (
        (*cf_p, "if_p", "vg_p", (-60.0, -40.0)),
        (*shunt, "vg_p", "vg_m", (-22.0, 22.0)),
        (*cf_m, "if_m", "vg_m", (60.0, 40.0)),
    ):
        top_x, bottom_x = xs
        top_row = max(unit.top for unit in tops)
        upper = [unit for unit in tops if unit.top == top_row]
        plate_top = min(upper, key=lambda t: abs(t.center().x - top_x))
        plate_stub(top, low, top_net, top_x, None, top_plate=plate_top)
        plate_stub(top, low, bottom_net, bottom_x, plate.top)

    # small MIM stubs into the lower channel
    for side, sign in (("p", -1), ("m", 1)):
        nets = {"bypass_x": ("x_" + side, "xc"), "cm_byp": ("if_" + side, "if_cm"),
                "comp_c": ("drv_" + side, "comp_" + side)}
        for name, (top_net, bottom_net) in nets.items():
            capm, plate, top_plate = smalls[name + side]
            centre = capm.center().x
            offset = capm.width() / 4
            plate_stub(top, low, top_net, centre - sign * offset, None, top_plate=top_plate)
            plate_stub(top, low, bottom_net, centre + sign * offset, plate.bottom)

    # step branch tabs onto lines beside the arrays, which rise to the lower channel
    for side, sign in (("p", -1), ("m", 1)):
        if_line, rb2_line, rb1_line = (sign * (line_first + k * LINE_PITCH) for k in range(3))
        rb2 = side_tabs(top, branches["rb2_" + side], BRANCH_COLS, sign, if_line, 0, rb2_line, RB2_ROWS - 1)
        rb1 = side_tabs(top, branches["rb1_" + side], BRANCH_COLS, sign, if_line, 0, rb1_line, RB1_ROWS - 1)
        Spine("if_" + side, if_line, [low], rb2[:2] + rb1[:2]).draw(top)
        Spine("rb2_" + side, rb2_line, [low], rb2[2:]).draw(top)
        Spine("rb1_" + side, rb1_line, [low], rb1[2:]).draw(top)

    # Miller step capacitors down to row D's channel
    for name, (capm, plate, top_plate) in step_caps.items():
        side = name[-1]
        sign = -1 if side == "p" else 1
        centre = capm.center().x
        offset = capm.width() / 4
        plate_stub(top, rows["D"].channel, name, centre - sign * offset, None, top_plate=top_plate)
        plate_stub(top, rows["D"].channel, "comp_" + side, centre + sign * offset, plate.bottom)

    # reference bypass up to the upper channel
    capm, plate, top_plate = ref_bypass
    plate_stub(top, high, "vref", capm.center().x + capm.width() / 4, None, top_plate=top_plate)
    plate_stub(top, high, "vss", capm.center().x - capm.width() / 4, plate.top)

    # spines
    channels = [low, high] + [row.channel for row in rows.values()]
    for net, x in SPINES:
        Spine(net, x, channels).draw(top)
    for net, x, upper, lower in RAIL_SPINES:
        landings = []
        for name in (upper, lower):
            rail_row = rows[name]
            if net in rail_row.channel.nets:
                continue
            y = rail_row.base
            stack(top, x - SPINE_WIDTH / 2, y, x + SPINE_WIDTH / 2, y + RAIL)
            landings += [y, y + RAIL]
        Spine(net, x, [rows[upper].channel, rows[lower].channel], landings).draw(top)

    # vss tracks of the passive channels reach the ring
    for channel in (low, high):
        low_y, high_y = channel.y("vss")
        for x in (inner_left - RING_WIDTH, inner_right):
            stack(top, x, low_y, x + RING_WIDTH, high_y, "met1", "met3")
        channel.reach("vss", inner_left - RING_WIDTH, inner_right + RING_WIDTH)

    for channel in channels:
        channel.draw(top)

    # ports
    b_channel, c_channel, a_channel = rows["B"].channel, rows["C"].channel, rows["A"].channel
    label(top, "met1", "vdd", 0, rows["B"].base + RAIL / 2)
    label(top, "met1", "vss", 0, ring.bottom + RING_WIDTH / 2)
    label(top, "met3", "ibias", b_channel.spans["ibias"][0] + 0.5, sum(b_channel.y("ibias")) / 2)
    f_channel = rows["F"].channel
    for net, x in (("step1", f_channel.spans["step1"][0] + 0.5), ("step2", f_channel.spans["step2"][1] - 0.5)):
        label(top, "met3", net, x, sum(f_channel.y(net)) / 2)
    for side in ("p", "m"):
        for net, channel in (("vg_" + side, a_channel), ("drv_" + side, c_channel), ("if_" + side, high)):
            left, right = channel.spans[net]
            x = left + 0.5 if side == "p" else right - 0.5
            label(top, "met3", net, x, sum(channel.y(net)) / 2)
    return top


if __name__ == "__main__":
    dev.write_top(draw_tia, "tia", sys.argv[1:])
