#!/usr/bin/env python3
# ==============================================================================
# quad.py    Switching quad layout, writes build/gds/quad.gds
# ==============================================================================
"""The quad is one half cell placed twice, mirrored about x = 0, so both
sides are alike by construction. Only the IF tracks, whose nets cross the
centre line, are drawn in the top cell.

Usage: quad.py [OUT.gds]
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402
from devices import box, cuts, label  # noqa: E402


# ==============================================================================
# Device sizes
# ==============================================================================

SWITCH_KIND = "nfet_01v8_lvt"
SWITCH_W    = 48.0      # R_on 35.5 ohm at slow_cold, extracted
SWITCH_L    = 0.15
SWITCH_NF   = 8
DUMMY_NF    = 2
COUPLING_W  = 31.0      # 2 pF, 53 ohm at 1.5 GHz
COUPLING_L  = 31.0

# ==============================================================================
# Floor plan (um)
# ==============================================================================

ROW_GAP     = 1.0       # diffusion to diffusion along the row
RING_CLEAR  = 0.6       # diffusion to substrate ring
RING_WIDTH  = 0.34
PLATE_GAP   = 2.0       # between the two bottom plates
CAP_CLEAR   = 0.8       # ring to bottom plate
STRAP_EDGE  = 0.3       # source and drain straps from the finger ends and middle
LO_WIDTH    = 0.8
IF_WIDTH    = 0.8
TRACK_SPACE = 0.5
RISER_WIDTH = 1.0


class Plan:
    """Coordinates of the left half, shared by the half cell and the top cell."""

    def __init__(self):
        self.finger = SWITCH_W / SWITCH_NF
        self.width = dev.mosfet_width(SWITCH_L, SWITCH_NF)
        self.dummy_width = dev.mosfet_width(SWITCH_L, DUMMY_NF)

        # row, from the centre outwards
        self.inner_left = -ROW_GAP / 2 - self.width
        self.outer_left = self.inner_left - ROW_GAP - self.width
        self.dummy_left = self.outer_left - ROW_GAP - self.dummy_width

        # straps inside each switch
        self.source_strap = (STRAP_EDGE, self.finger / 2 - STRAP_EDGE)
        self.drain_strap = (self.finger / 2 + STRAP_EDGE, self.finger - STRAP_EDGE)

        # LO tracks above the gate bars, lo_m nearer the row
        gate_top = self.finger + dev.STRAP_GAP + dev.STRAP_HEIGHT - 0.02
        self.lo_near = gate_top + TRACK_SPACE
        self.lo_far = self.lo_near + LO_WIDTH + TRACK_SPACE

        # substrate ring
        self.ring_left = self.dummy_left - RING_CLEAR - RING_WIDTH
        self.ring_bottom = -RING_CLEAR - RING_WIDTH
        self.ring_top = self.lo_far + LO_WIDTH + RING_CLEAR + RING_WIDTH

        # coupling capacitor, bottom plate 0.2 um outside the capm
        self.plate_bottom = self.ring_top + CAP_CLEAR
        self.plate_right = -PLATE_GAP / 2

        # source drops end under the ring, IF tracks below
        self.drop_end = self.ring_bottom - TRACK_SPACE
        self.if_near = self.drop_end - IF_WIDTH
        self.if_far = self.if_near - TRACK_SPACE - IF_WIDTH


# ==============================================================================
# Half cell
# ==============================================================================

def draw_half(cell, plan):
    finger = plan.finger

    # switches and dummy
    inner = dev.mosfet(cell, SWITCH_KIND, plan.inner_left, 0, SWITCH_W, SWITCH_L, SWITCH_NF)
    outer = dev.mosfet(cell, SWITCH_KIND, plan.outer_left, 0, SWITCH_W, SWITCH_L, SWITCH_NF)
    dummy = dev.mosfet(cell, SWITCH_KIND, plan.dummy_left, 0, DUMMY_NF * finger, SWITCH_L, DUMMY_NF)

    # substrate ring, closed by the mirrored half at x = 0
    top_strip = plan.ring_top - RING_WIDTH
    dev.tap(cell, plan.ring_left, plan.ring_bottom, 0, plan.ring_bottom + RING_WIDTH)
    dev.tap(cell, plan.ring_left, top_strip, 0, plan.ring_top)
    dev.tap(cell, plan.ring_left, plan.ring_bottom + RING_WIDTH, plan.ring_left + RING_WIDTH, top_strip)

    # dummy shorted to the ring
    for stripe in dummy.stripes:
        box(cell, "met1", stripe.left, plan.ring_bottom, stripe.right, stripe.bottom)
    box(cell, "met1", plan.ring_left, dummy.gate.bottom, dummy.gate.right, dummy.gate.top)

    # coupling capacitor
    bottom_plate, _ = dev.mim(cell, plan.plate_right - 0.2 - COUPLING_W, plan.plate_bottom + 0.2, COUPLING_W, COUPLING_L)

    # LO tracks, the outer switches' lo_p on the far one
    lo_left = plan.ring_left + RING_WIDTH + 0.3
    near = box(cell, "met2", lo_left, plan.lo_near, 0, plan.lo_near + LO_WIDTH)
    far = box(cell, "met2", lo_left, plan.lo_far, 0, plan.lo_far + LO_WIDTH)

    for switch, track in ((outer, far), (inner, near)):
        left, right = switch.diff.left, switch.diff.right

        # drain up to the bottom plate
        low, high = plan.drain_strap
        drain = dev.strap(cell, switch.drains, low, high)
        box(cell, "met3", left, low, right, bottom_plate.bottom + 0.5)
        cuts(cell, "via2", drain)

        # source down out of the ring
        low, high = plan.source_strap
        dev.strap(cell, switch.sources, low, high)
        box(cell, "met2", left, plan.drop_end, right, high)

        # gate bar up to its LO track
        centre = switch.diff.center().x
        box(cell, "met1", centre - RISER_WIDTH / 2, switch.gate.bottom, centre + RISER_WIDTH / 2, track.top)
        cuts(cell, "via", db.DBox(centre - RISER_WIDTH / 2, track.bottom, centre + RISER_WIDTH / 2, track.top))


# ==============================================================================
# Top cell
# ==============================================================================

def draw_quad(layout):
    plan = Plan()
    top = layout.create_cell("quad")
    half = layout.create_cell("quad_half")
    draw_half(half, plan)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

    # IF tracks across the row: vg_p joins the outer left and inner right switches
    span = -plan.outer_left
    vg_p = box(top, "met3", -span, plan.if_near, span, plan.if_near + IF_WIDTH)
    vg_m = box(top, "met3", -span, plan.if_far, span, plan.if_far + IF_WIDTH)
    outer = (plan.outer_left, plan.outer_left + plan.width)
    inner = (plan.inner_left, plan.inner_left + plan.width)
    drops = (
        (outer, vg_p),                      # sw_ap
        (inner, vg_m),                      # sw_am
        ((-inner[1], -inner[0]), vg_p),     # sw_bp
        ((-outer[1], -outer[0]), vg_m),     # sw_bm
    )
    for (left, right), track in drops:
        box(top, "met2", left, track.bottom, right, plan.drop_end + 0.1)
        cuts(top, "via2", db.DBox(left, track.bottom, right, track.top))

    # ports
    plate_y = plan.plate_bottom + 0.2 + COUPLING_L / 2
    plate_x = plan.plate_right - 0.2 - COUPLING_W / 2
    label(top, "met4", "in_p", plate_x, plate_y)
    label(top, "met4", "in_m", -plate_x, plate_y)
    label(top, "met2", "lo_m", 0, plan.lo_near + LO_WIDTH / 2)
    label(top, "met2", "lo_p", 0, plan.lo_far + LO_WIDTH / 2)
    label(top, "met3", "vg_p", 0, vg_p.center().y)
    label(top, "met3", "vg_m", 0, vg_m.center().y)
    label(top, "met1", "vss", 0, plan.ring_bottom + RING_WIDTH / 2)
    return top


if __name__ == "__main__":
    dev.write_top(draw_quad, "quad", sys.argv[1:])
