#!/usr/bin/env python3
# ==============================================================================
# lo_driver.py    LO driver layout, writes build/gds/lo_driver.gds
# ==============================================================================
"""One half cell holds the p phase and is placed twice, mirrored about
x = 0. The signal runs down the cell: coupling MIMs at the top edge, then
stages 1, 2 and 3, the cross-coupled pair and the output stage at the
bottom edge, where lo_p and lo_m leave. In every stage the NMOS stand
towards the centre line and the PMOS outside them, with the gates joined
and the drains joined across the gap between the two. What differs between
the phases (the enable gates, the cross-coupled gates) is drawn in the top
cell.

Usage: lo_driver.py [OUT.gds]
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev  # noqa: E402
from devices import box, cuts, label  # noqa: E402


# ==============================================================================
# Devices
# ==============================================================================

class Fet:
    def __init__(self, kind, w, l, nf=1):
        self.kind = kind
        self.w = w
        self.l = l
        self.nf = nf

    @property
    def width(self):
        return dev.mosfet_width(self.l, self.nf)

    @property
    def finger(self):
        return self.w / self.nf


NLVT = "nfet_01v8_lvt"
PLVT = "pfet_01v8_lvt"
NSTD = "nfet_01v8"
PSTD = "pfet_01v8"

# self-biased input inverter
N1  = Fet(NLVT, 4,  0.3)
P1  = Fet(PLVT, 7,  0.35)

# gated NAND stages, a on the signal, b on the enable
N2A = Fet(NSTD, 7,  0.15)
N2B = Fet(NSTD, 7,  0.15)
P2A = Fet(PSTD, 12, 0.15)
P2B = Fet(PSTD, 1,  0.15)
N3A = Fet(NLVT, 14, 0.15, 2)
N3B = Fet(NLVT, 14, 0.15, 2)
P3A = Fet(PSTD, 30, 0.15, 4)
P3B = Fet(PSTD, 2,  0.15)

# cross-coupled pair and output stage
NX  = Fet(NSTD, 1.5, 0.15)
PX  = Fet(PSTD, 5.2, 0.15)
N4  = Fet(NLVT, 36,  0.15, 4)
P4  = Fet(PSTD, 88,  0.15, 10)

# passives
COUPLING = 15.5
RF_W     = 0.35
RF_L     = 60.0

# ==============================================================================
# Floor plan (um), as distances from the centre line
# ==============================================================================

AXIS_TAP     = 0.4       # half width of the substrate tap on the centre line
TAP_CLEAR    = 0.6       # tap to diffusion
N_OUTER      = AXIS_TAP + TAP_CLEAR + N3B.width + 1.0 + N3A.width
GAP          = 2.0       # NMOS to PMOS diffusion, holds the joins and risers
P_INNER      = N_OUTER + GAP
P_OUTER      = P_INNER + P4.width
NTAP_INNER   = P_OUTER + TAP_CLEAR
NTAP_OUTER   = NTAP_INNER + 0.6
WELL_INNER   = N_OUTER + 0.6
WELL_OUTER   = NTAP_OUTER + dev.NWELL_EDGE
DEVICE_GAP   = 1.0       # diffusion to diffusion in one column

SPINE        = N_OUTER + 0.5     # signal riser down the gap
DROP         = N_OUTER + 1.5     # cross-coupled gate riser
RISER_WIDTH  = 0.6
EXIT_WIDTH   = 1.2

CAP_INNER    = 2.0       # capm from the centre line, clear of the enable spine
CAP_OUTER    = CAP_INNER + COUPLING
INPUT_TRACK  = CAP_OUTER - 1.0   # in_p riser on met2, under the plate's edge
S1_TRACK     = CAP_OUTER + 1.9   # s1 riser on met3, clear of the plate (capm.11)
RES_INNER    = S1_TRACK + 0.1
HALF_WIDTH   = RES_INNER + RF_W + 0.9

# vertical (um)
ROW_BOTTOM   = 0.4       # output stage's own tap row and the vdd bus
ROW_TOP      = 1.0
STRAP        = 0.5
STRAP_WIDE   = 0.9
STRAP_EDGE   = 0.3
BAR_BOTTOM   = 0.18      # gate bar above the diffusion
BAR_TOP      = 0.47
LANDING      = 0.5       # gate join and its via stack
ENABLE_GAP   = 0.75      # gate bar bottom to the enable wire
SLICE_CLEAR  = 1.0       # one stage's top wiring to the next diffusion
TRACK        = 0.6
TRACK_SPACE  = 0.4


def xs(near, far):
    """x range of a span given by its distances from the centre line."""
    return -far, -near


# ==============================================================================
# Wiring helpers
# ==============================================================================

def extend(cell, layer, rect, left=None, right=None):
    """Widens a box sideways to new x edges on the same layer."""
    return box(cell, layer, rect.left if left is None else min(left, rect.left), rect.bottom,
               rect.right if right is None else max(right, rect.right), rect.top)


def stack(cell, x, bottom, top, low, high, width=RISER_WIDTH):
    """A via stack centred on x, from one metal to another."""
    return dev.via_stack(cell, db.DBox(x - width / 2, bottom, x + width / 2, top), low, high)


def to_axis_tap(cell, rect):
    """met2 strap carried onto the centre tap, with via1 there."""
    box(cell, "met2", rect.left, rect.bottom, 0, rect.top)
    cuts(cell, "via", db.DBox(-AXIS_TAP + 0.1, rect.bottom, -0.15, rect.top), enclose_x=0, enclose_y=0.085)


def to_well_tap(cell, rect):
    """met2 strap carried onto the n-tap strip, with via1 there."""
    left, right = xs(NTAP_INNER, NTAP_OUTER)
    box(cell, "met2", left, rect.bottom, rect.right, rect.top)
    cuts(cell, "via", db.DBox(left, rect.bottom, right, rect.top), enclose_x=0.055, enclose_y=0.085)


def stub_to_axis(cell, stripe, y):
    box(cell, "met1", stripe.left, y, -AXIS_TAP + 0.1, y + 0.3)


def stub_to_well_tap(cell, stripe, y):
    box(cell, "met1", -NTAP_INNER - 0.1, y, stripe.right, y + 0.3)


# ==============================================================================
# Stage
# ==============================================================================

class Stage:
    """One slice: NMOS from the centre line out, PMOS from the gap out, tops level.

    The first NMOS and PMOS named are the a devices next to the gap, whose
    gates and drains are joined across it. b devices take the enable wire.
    """

    def __init__(self, name, top, nmos, pmos, enable=False):
        self.name = name
        self.top = top
        self.nmos = nmos
        self.pmos = pmos
        self.enable = enable
        tallest = max(fet.finger for fet in nmos + pmos)
        self.bottom = top - tallest
        self.bar = (top + BAR_BOTTOM, top + BAR_TOP)
        self.landing = (top + BAR_BOTTOM, top + BAR_BOTTOM + LANDING)
        self.enable_wire = (top + BAR_BOTTOM + ENABLE_GAP, top + BAR_BOTTOM + ENABLE_GAP + STRAP)
        self.head = self.enable_wire[1] if enable else self.landing[1]

    def draw(self, cell):
        """Places the devices; the NMOS list runs inwards from the gap."""
        self.n = []
        near = N_OUTER
        for fet in self.nmos:
            left, _ = xs(near - fet.width, near)
            self.n.append(dev.mosfet(cell, fet.kind, left, self.top - fet.finger, fet.w, fet.l, fet.nf))
            near -= fet.width + DEVICE_GAP
        self.p = []
        near = P_INNER
        for fet in self.pmos:
            left, _ = xs(near, near + fet.width)
            self.p.append(dev.mosfet(cell, fet.kind, left, self.top - fet.finger, fet.w, fet.l, fet.nf, well=False))
            near += fet.width + DEVICE_GAP

        # gates of the a devices joined across the gap
        n_bar, p_bar = self.n[0].gate, self.p[0].gate
        box(cell, "met1", p_bar.right - 0.1, self.landing[0], n_bar.left + 0.1, self.landing[1])

        # enable wire over the b gates
        if self.enable:
            low, high = self.enable_wire
            for mos in (self.n[1], self.p[1]):
                centre = mos.gate.center().x
                box(cell, "met1", centre - 0.16, mos.gate.bottom, centre + 0.16, high)
                cuts(cell, "via", db.DBox(centre - 0.16, low, centre + 0.16, high), enclose_x=0.055, enclose_y=0.085)
            box(cell, "met2", self.p[1].gate.center().x - 0.3, low, -0.12, high)

    def join_drains(self, cell, n_strap, p_strap, wide=False):
        """met2 across the gap between the two drain straps."""
        bottom = min(n_strap.bottom, p_strap.bottom)
        top = max(n_strap.top, p_strap.top)
        left, right = xs(N_OUTER - 0.2, P_INNER + 0.2)
        self.drain_join = box(cell, "met2", left, bottom, right, top)
        extend(cell, "met2", n_strap, left=left)
        extend(cell, "met2", p_strap, right=right)
        return self.drain_join

    def bottom_strap(self, mos, fet, wide=False):
        low = self.top - fet.finger + STRAP_EDGE
        return low, low + (STRAP_WIDE if wide else STRAP)

    def top_strap(self, wide=False):
        high = self.top - STRAP_EDGE
        return high - (STRAP_WIDE if wide else STRAP), high


def draw_stage1(cell, stage):
    n, p = stage.n[0], stage.p[0]
    stub_to_axis(cell, n.stripes[1], stage.top - N1.finger / 2 - 0.15)
    stub_to_well_tap(cell, p.stripes[0], stage.top - P1.finger / 2 - 0.15)
    n_strap = dev.strap(cell, [n.stripes[0]], *stage.bottom_strap(n, N1))
    p_strap = dev.strap(cell, [p.stripes[1]], *stage.bottom_strap(p, P1))
    stage.join_drains(cell, n_strap, p_strap)


def draw_stage2(cell, stage):
    na, nb = stage.n
    pa, pb = stage.p

    # NMOS stack: a on the signal, n2 along the top, b to the tap
    dev.strap(cell, [na.stripes[1], nb.stripes[0]], *stage.top_strap())
    stub_to_axis(cell, nb.stripes[1], stage.top - N2B.finger / 2 - 0.15)
    n_strap = dev.strap(cell, [na.stripes[0]], *stage.bottom_strap(na, N2A))

    # PMOS in parallel: sources along the top, drains along the bottom
    to_well_tap(cell, dev.strap(cell, [pa.stripes[0], pb.stripes[0]], *stage.top_strap()))
    low, high = stage.bottom_strap(pa, P2A)
    box(cell, "met1", pb.stripes[1].left, low, pb.stripes[1].right, pb.stripes[1].bottom)
    p_strap = dev.strap(cell, [pa.stripes[1], pb.stripes[1]], low, high)
    stage.join_drains(cell, n_strap, p_strap)


def draw_stage3(cell, stage):
    na, nb = stage.n
    pa, pb = stage.p

    # NMOS stack: n3 along the top, b's sources along the bottom to the tap
    dev.strap(cell, na.sources + [nb.drains[0]], *stage.top_strap())
    to_axis_tap(cell, dev.strap(cell, nb.sources, *stage.bottom_strap(nb, N3B)))
    n_strap = dev.strap(cell, na.drains, *stage.bottom_strap(na, N3A))

    # PMOS in parallel
    to_well_tap(cell, dev.strap(cell, pa.sources + [pb.stripes[0]], *stage.top_strap()))
    low, high = stage.bottom_strap(pa, P3A)
    box(cell, "met1", pb.stripes[1].left, low, pb.stripes[1].right, pb.stripes[1].bottom)
    p_strap = dev.strap(cell, pa.drains + [pb.stripes[1]], low, high)
    stage.join_drains(cell, n_strap, p_strap)


def draw_cross(cell, stage):
    n, p = stage.n[0], stage.p[0]
    stub_to_axis(cell, n.stripes[1], stage.top - NX.finger / 2 - 0.15)
    stub_to_well_tap(cell, p.stripes[0], stage.top - PX.finger / 2 - 0.15)
    n_strap = dev.strap(cell, [n.stripes[0]], *stage.bottom_strap(n, NX))
    p_strap = dev.strap(cell, [p.stripes[1]], *stage.bottom_strap(p, PX))
    stage.join_drains(cell, n_strap, p_strap)


def draw_output(cell, stage):
    n, p = stage.n[0], stage.p[0]
    to_axis_tap(cell, dev.strap(cell, n.sources, *stage.top_strap(wide=True)))
    to_well_tap(cell, dev.strap(cell, p.sources, *stage.top_strap(wide=True)))
    n_strap = dev.strap(cell, n.drains, *stage.bottom_strap(n, N4, wide=True))
    p_strap = dev.strap(cell, p.drains, *stage.bottom_strap(p, P4, wide=True))
    stage.join_drains(cell, n_strap, p_strap)


# ==============================================================================
# Plan
# ==============================================================================

class Plan:
    """Stages from the output edge up, and the heights of the tracks between them."""

    def __init__(self):
        y = ROW_TOP + SLICE_CLEAR
        self.output = Stage("output", y + max(N4.finger, P4.finger), [N4], [P4])
        y = self.output.head + SLICE_CLEAR
        self.cross = Stage("cross", y + max(NX.finger, PX.finger), [NX], [PX])
        y = self.cross.head + SLICE_CLEAR
        self.stage3 = Stage("stage3", y + max(N3A.finger, P3A.finger, P3B.finger), [N3A, N3B], [P3A, P3B], enable=True)
        y = self.stage3.head + SLICE_CLEAR
        self.stage2 = Stage("stage2", y + max(N2A.finger, P2A.finger), [N2A, N2B], [P2A, P2B], enable=True)
        y = self.stage2.head + SLICE_CLEAR
        self.stage1 = Stage("stage1", y + max(N1.finger, P1.finger), [N1], [P1])

        # cross-coupled tracks on met4 above the cross pair's gates
        self.track_p = self.cross.top + 0.9
        self.track_m = self.track_p + TRACK + TRACK_SPACE

        # coupling capacitor on top
        self.plate_bottom = self.stage1.head + SLICE_CLEAR
        self.cap_bottom = self.plate_bottom + 0.2
        self.cap_top = self.cap_bottom + COUPLING
        self.top = self.cap_top + 0.2 + 0.3

        # feedback resistor body, its s1 head at the top
        self.res_bottom = self.top - 0.3 - RF_L - 2 * 2.08
        self.transistor_top = self.stage1.head


# ==============================================================================
# Half cell
# ==============================================================================

def draw_half(cell, plan):
    stages = [plan.stage1, plan.stage2, plan.stage3, plan.cross, plan.output]
    for stage in stages:
        stage.draw(cell)
    draw_stage1(cell, plan.stage1)
    draw_stage2(cell, plan.stage2)
    draw_stage3(cell, plan.stage3)
    draw_cross(cell, plan.cross)
    draw_output(cell, plan.output)

    # well and its tap strip, which also carries the output stage's tap row
    left, right = xs(WELL_INNER, WELL_OUTER)
    box(cell, "nwell", left, ROW_BOTTOM - dev.NWELL_EDGE, right, plan.transistor_top)
    dev.tap(cell, -NTAP_OUTER, ROW_BOTTOM, -NTAP_INNER, plan.stage1.top, "n")
    dev.tap(cell, -NTAP_INNER, ROW_BOTTOM, -(WELL_INNER + 0.6), ROW_TOP, "n")

    # signal risers down the gap: each stage's drains to the next one's gates,
    # stage 3's past the cross pair, picking up its drains
    x = -SPINE
    chain = [plan.stage1, plan.stage2, plan.stage3, plan.output]
    for upper, lower in zip(chain, chain[1:]):
        join = upper.drain_join
        stack(cell, x, join.bottom, join.top, "met2", "met3")
        box(cell, "met3", x - RISER_WIDTH / 2, lower.landing[0], x + RISER_WIDTH / 2, join.top)
        stack(cell, x, *lower.landing, "met1", "met3")
    stack(cell, x, plan.cross.drain_join.bottom, plan.cross.drain_join.top, "met2", "met3")

    # cross-coupled gate riser, up to both tracks (the top cell places the via)
    x = -DROP
    stack(cell, x, *plan.cross.landing, "met1", "met3")
    box(cell, "met3", x - RISER_WIDTH / 2, plan.cross.landing[0], x + RISER_WIDTH / 2, plan.track_m + TRACK)

    # output down to the bottom edge
    join = plan.output.drain_join
    centre = -(N_OUTER + GAP / 2)
    exit_rect = db.DBox(centre - EXIT_WIDTH / 2, join.bottom, centre + EXIT_WIDTH / 2, join.top)
    dev.via_stack(cell, exit_rect, "met2", "met3")
    box(cell, "met3", exit_rect.left, 0, exit_rect.right, join.top)

    # coupling capacitor; in_p comes down to stage 1's gates
    left, right = xs(CAP_INNER, CAP_OUTER)
    bottom_plate, top_plate = dev.mim(cell, left, plan.cap_bottom, COUPLING, COUPLING)
    box(cell, "met3", -SPINE - RISER_WIDTH / 2, plan.stage1.landing[0], -SPINE + RISER_WIDTH / 2, bottom_plate.bottom + 0.5)
    stack(cell, -SPINE, *plan.stage1.landing, "met1", "met3")

    # feedback resistor at the outer edge
    left, _ = xs(RES_INNER, RES_INNER + RF_W)
    lower_head, upper_head = dev.poly_resistor(cell, left, plan.res_bottom + 2.08, RF_W, RF_L)

    # in_p from the lower head up the outer edge to the plate
    x = -INPUT_TRACK
    low = lower_head.center().y - 0.3
    box(cell, "met2", lower_head.left, low, x + 0.3, low + 0.6)
    cuts(cell, "via", db.DBox(lower_head.left, low, lower_head.right, low + 0.6), enclose_x=0.055, enclose_y=0.085)
    tab_bottom = plan.plate_bottom - 1.2
    box(cell, "met2", x - 0.3, low, x + 0.3, tab_bottom + 0.8)
    box(cell, "met3", x - 0.4, tab_bottom, x + 0.4, bottom_plate.bottom + 0.3)
    cuts(cell, "via2", db.DBox(x - 0.3, tab_bottom, x + 0.3, tab_bottom + 0.8))

    # s1 from stage 1's drains out to the upper head
    join = plan.stage1.drain_join
    x = -S1_TRACK
    box(cell, "met3", x - 0.3, join.bottom, -SPINE, join.bottom + TRACK)
    box(cell, "met3", x - 0.3, join.bottom, x + 0.3, upper_head.top)
    low = upper_head.center().y - 0.3
    box(cell, "met2", upper_head.left - 0.05, low, x + 0.3, low + 0.6)
    cuts(cell, "via", db.DBox(upper_head.left, low, upper_head.right, low + 0.6), enclose_x=0.055, enclose_y=0.085)
    cuts(cell, "via2", db.DBox(x - 0.3, low, x + 0.3, low + 0.6))
    return bottom_plate, top_plate


# ==============================================================================
# Top cell
# ==============================================================================

def mirrored(rect):
    return db.DBox(-rect.right, rect.bottom, -rect.left, rect.top)


def draw_lo_driver(layout):
    plan = Plan()
    top = layout.create_cell("lo_driver")
    half = layout.create_cell("lo_driver_half")
    _, top_plate = draw_half(half, plan)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90)))

    # substrate tap on the centre line and the output stage's tap row
    dev.tap(top, -AXIS_TAP, ROW_TOP, AXIS_TAP, plan.stage1.top, "p")
    dev.tap(top, -N_OUTER, ROW_BOTTOM, N_OUTER, ROW_TOP, "p")

    # vdd bus across both wells' tap rows
    bus = box(top, "met2", -NTAP_OUTER, ROW_BOTTOM, NTAP_OUTER, ROW_TOP)
    for sign in (-1, 1):
        left, right = sorted((sign * (WELL_INNER + 0.6), sign * NTAP_OUTER))
        cuts(top, "via", db.DBox(left + 0.3, ROW_BOTTOM, right - 0.3, ROW_TOP))

    # enable spine on the centre line from the top edge to stage 3
    low, _ = plan.stage3.enable_wire
    spine = box(top, "met3", -0.5, low, 0.5, plan.top)

    # enable gates: lo_en on the p side's stage 2 and the m side's stage 3,
    # vdd through the outer b gate's bar on the others
    for stage, sign in ((plan.stage2, -1), (plan.stage3, 1)):
        low, high = stage.enable_wire
        left, right = sorted((sign * 0.4, sign * 0.2))
        box(top, "via2", left, low + 0.15, right, low + 0.35)
    for stage, sign in ((plan.stage3, -1), (plan.stage2, 1)):
        bar = stage.p[1].gate
        rect = bar if sign < 0 else mirrored(bar)
        if sign < 0:
            box(top, "met1", -NTAP_INNER - 0.1, rect.bottom, rect.right, rect.top)
        else:
            box(top, "met1", rect.left, rect.bottom, NTAP_INNER + 0.1, rect.top)

    # cross-coupled tracks: s3_p on the lower one, s3_m on the upper one
    for y, sign in ((plan.track_p, -1), (plan.track_m, 1)):
        own, other = sign * SPINE, -sign * DROP
        left, right = sorted((own, other))
        box(top, "met4", left - 0.4, y, right + 0.4, y + TRACK)
        for x in (own, other):
            cuts(top, "via3", db.DBox(x - 0.3, y, x + 0.3, y + TRACK), enclose_x=0.065, enclose_y=0.065)

    # ports
    plate_x = -(CAP_INNER + COUPLING / 2)
    label(top, "met4", "lo_in_p", plate_x, plan.cap_top - 1.0)
    label(top, "met4", "lo_in_m", -plate_x, plan.cap_top - 1.0)
    label(top, "met3", "lo_en", 0, plan.top - 0.5)
    exit_x = N_OUTER + GAP / 2
    label(top, "met3", "lo_p", -exit_x, 0.3)
    label(top, "met3", "lo_m", exit_x, 0.3)
    label(top, "met2", "vdd", -NTAP_INNER + 0.3, (ROW_BOTTOM + ROW_TOP) / 2)
    label(top, "met1", "vss", 0, plan.output.top - 2.0)
    return top


if __name__ == "__main__":
    dev.write_top(draw_lo_driver, "lo_driver", sys.argv[1:])
