.. ==============================================================================
.. datasheet.rst    Datasheet of the 1.5 GHz current-mode downconverter
.. ==============================================================================

bolstermix: 1.5 GHz current-mode downconverter
==============================================

1. Description
--------------

bolstermix converts a 1.5 GHz RF voltage to a 5 MHz IF voltage on SKY130 and
runs from a 1.35 V to 1.65 V battery. A split-gate inverter transconductor
turns the RF voltage into a current with no device stacked on another. MIM
capacitors carry that current into a quad of nfet_01v8_lvt switches, which a
CMOS LO driver commutates at 50 % duty. A two-stage Miller TIA with R_F and C_F
in its feedback turns the IF current back into a voltage. Its input common mode
is held near 0.30 V, below its output common mode of 0.45 V, so the switches
keep their overdrive at 1.35 V, slow and cold.

A beta-multiplier reference biases the transconductor, so gm follows 1/R_ref.
R_ref is built of the same res_high_po units as R_F, two 1 um by 10 um units in
parallel, so the conversion gain (2/pi) gm R_F rests on a resistor ratio. An
amplifier holds the reference's two branch drains equal, and a replica servo
sets the transconductor's NMOS gates so that its current follows the reference
at the outputs' own DC level. The gain then moves 0.33 dB over the supply
range at tt (section 4, extracted). The TIA's output common-mode reference is
the V_GS of an nfet_01v8_lvt diode fed from the same constant-gm current and
divided 3:4 by res_high_po. On that current the diode's threshold and
overdrive shifts cancel to first order. No bench prints the reference itself;
vcm_if in section 4 shows where the loop holds the outputs. The CMFB senses a resistive average of the two outputs, so the
differential swing does not leak into the common mode that the switches'
sources follow.

Two static pins, step1 and step2, lower the gain by about 6 dB and 12 dB for
strong signals. They switch branches of R_F and C_F into the TIA's feedback
together with its input sinks and Miller capacitors, so both common modes
and the loop's margins hold at every step (section 9).

The specification asks for no logic. lo_en, step1 and step2 are static pins,
each buffered by an inverter pair inside its block, so the IP holds no logic
block, no SystemVerilog, goes through no OpenROAD flow and has no logic fault.

2. Pins
-------

The IP has the pins in the table below. The RF and LO inputs are AC-coupled
inside the IP.

=========== ========= ===================================================
Pin         Direction Description
=========== ========= ===================================================
vdd, vss    supply    1.35 V to 1.65 V, one domain
rf_p, rf_m  input     RF, 1.5 GHz, from a 100 Ohm differential source
lo_in_p/m   input     LO sine, 1.5 GHz, about 0.6 V peak a side from 50 Ohm
lo_en       input     CMOS level; low parks lo_p high and lo_m low
step1/2     input     Static CMOS levels in the vdd domain, gain step
if_p, if_m  output    IF, 5 MHz, common mode about 0.45 V, 1 pF load each
=========== ========= ===================================================

The step pins select the gain as in the table below. Each code switches the
TIA's R_F, C_F, input sinks and Miller capacitors together (section 9).

===== ===== ================== =========== ===================
step1 step2 R_F a side         C_F a side  Nominal gain change
===== ===== ================== =========== ===================
0     0     1.81 kOhm, 2 units 6.8 pF      0 dB (top step)
1     0     0.905 kOhm, 4      13.6 pF     -6.02 dB
1     1     0.452 kOhm, 8      27.2 pF     -12.04 dB
===== ===== ================== =========== ===================

Code 01 is not a gain step. It gives six R_F units with the C_F, sinks and
Miller capacitors of step 2's branch alone, about -9.5 dB, and is neither
simulated nor specified.

3. Blocks
---------

Each block is a hand-written SPICE subcircuit in cells/. The top level,
cells/mixer.spice, only wires them: mixer_core brings out the TIA's drv_x
apart from if_x and the LO driver's supply apart from vdd for the benches,
and mixer joins them at the IP pins. The reference, the transconductor and
the TIA each wrap a core subcircuit that brings one inner loop out on two
pins, which the block joins, so a bench can break that loop. The currents
below are at tt from the block benches, with every block simulated from its
extracted layout (runs of 2026-12-23, ``signoff sim signoff/mixer.toml BENCH
--corner tt`` or inside ``signoff run signoff/mixer.toml``, commit cfa5426).
The TIA's current is mixer_tran's supply current at tt less those of the
other blocks (8.24 mA less 2.59, 2.26 and 0.16 mA).

=========== ============================================================ =========
Cell        Function                                                     Current
=========== ============================================================ =========
bias_ref    Beta multiplier, K = 4 of separate instances, L = 4 um, an   0.155 mA
            amplifier that holds the branch drains equal, start-up that
            turns off once the core conducts. Sources 50.4 uA on
            ibias_gm, sinks 50.5 uA on ibias_tia
gm_inverter Two split-gate inverters, nfet_01v8 90/0.15 and              2.26 mA
            pfet_01v8_lvt 45/0.35, each gate on its own MIM. Each PMOS
            gate fed from both outputs through two res_high_po of
            1 x 11 um, which load the output common mode at the
            blockers' beat. NMOS gates from a replica half-inverter
            servo. gm_eff 13.5 mS a side, 458 Ohm input a pin at
            1.5 GHz
quad        Two 2 pF MIM couplings into four nfet_01v8_lvt 48/0.15       0
            switches, R_on 24.9 Ohm at tt and 35.5 Ohm at slow_cold
lo_driver   Self-biased lvt input inverter, two NAND2 stages, a          2.57 mA
            cross-coupled pair and the output inverter per side, LVT
            NMOS in the last two stages. Edges 58 ps and 36 ps, duty
            50.5 % into the drawn quad and its route loads
tia         Folded-cascode first stage with a pfet_01v8_lvt pair,        3.23 mA
            NMOS second stage, Miller 1 pF with 590 Ohm, R_F 1.81 kOhm
            and C_F 6.8 pF (eight MIM units a side, pole near 13 MHz),
            4.9 pF input shunt, 79 uA input sinks,
            CMFB on the PMOS loads from the averaged outputs. Two
            switched branches a side of R_F and C_F units, with sinks,
            matched sources and Miller capacitors that step with them
=========== ============================================================ =========

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification and the main figures
beside them at the three corners: tt (1.5 V, 27 C), slow_cold (ss, 1.35 V,
0 C, resistors and capacitors high) and fast_hot (ff, 1.65 V, 70 C, resistors
and capacitors low), all at the top gain step. Every figure is from one run,
``signoff run signoff/mixer.toml`` on 2026-12-24 inside ``.ci/run`` on a
clean clone of commit a858929, which ended in SIGNOFF PASS. "Extracted" means
that all five blocks were simulated from their extracted layouts
(capacitance only), with the route loads of section 6 on the wires between
them. "Model" means the model bench of section 5, whose block runs use the
same extracted netlists.

================================ ======== ========= ======== ============= ============== =========
Figure                           tt       slow_cold fast_hot Limit         Bench          Source
================================ ======== ========= ======== ============= ============== =========
Conversion gain (dB)             22.89    22.29     23.12    >= 18         mixer_tran     extracted
Model gain (dB)                  22.91    22.32     23.10                  model          model
Model less transistors (dB)      0.02     0.02      -0.04    within +-1    model          model
IIP3 (dBm)                       -1.63    -2.62     -1.49    >= -10        model          model
IIP3 of the whole circuit (dBm)  -0.42    -1.16     -0.19    >= -10 (own)  model          extracted
IIP3, far blockers (dBm)         +1.70    +0.49     +0.80    >= -10 (own)  model          model
DSB noise figure (dB)            7.66     7.76      7.95     <= 15 at tt   model          model
Supply power (mW)                12.37    8.56      18.77    <= 14 at tt   mixer_tran     extracted
LO driver power (mW)             3.89     2.90      5.24     unbound       mixer_tran     extracted
vcm_if (V)                       0.450    0.417     0.489    0.45 +- 0.1   mixer_tran     extracted
vcm_vg (V)                       0.306    0.301     0.300    0.30 +- 0.1   mixer_tran     extracted
TIA phase margin, DM (deg)       62.2     63.8      61.8     >= 55         tia_loop       extracted
TIA phase margin, CM (deg)       87.5     92.7      83.5     >= 55         tia_loop       extracted
DM margin, worst of 20 samples   61.8     63.4      61.2     >= 55         tia_loop       extracted
CM step, least damping ratio     0.665    0.657     0.704    >= 0.5 (own)  tia_cm_step    extracted
Start-up, slowest start (us)     2.05     2.92      1.71     <= 10         powerup        extracted
(2/pi) gm R_F, stand-in quad     23.86    23.86     23.73    >= 19.5 (own) gm_inverter_ac extracted
================================ ======== ========= ======== ============= ============== =========

The noise figure meets the stretch limit of 12 dB as well. The specification
binds it at tt only, and the other corners are printed for information. The
static output offset at slow_cold, over 40 mismatch samples with the LO
parked, lies between -8.55 mV and +7.69 mV at 3 sigma against the limit of
40 mV (offset bench, extracted, same run). The rows marked own are of the
project's own: the model's intercept for two blockers 55 and 105 MHz above
the LO (section 5), the damping of the TIA's common-mode step (section 9),
and the transconductor's share of the gain budget.

Against the figures of commit c32eedf, the same circuit with the TIA drawn
in fingers of 5 um to 10 um and the whole-circuit runs at 5 ps steps, the
gain is 0.01 to 0.02 dB lower, the model's IIP3 0.08 to 0.28 dB lower, the
whole circuit's IIP3 0.10 to 0.50 dB lower and the TIA's margins 0.8 to
0.9 degrees (differential) and 1.6 to 1.7 degrees (common mode) higher. The
redraw moved some devices into other model bins: at tt the input sink
draws 0.2 % less and the second stage 0.6 % more (operating point of
tia_op, schematic, section 6). The 10 ps step alone moves
the whole circuit's IIP3 at tt by -0.08 dB and its gain by -0.001 dB (same
circuit at both steps, doc/failures.rst 4.11). At slow_cold the whole circuit's IIP3 is
sensitive to where its window starts: on c32eedf's run, a window starting at
0.15 us instead of 0.2 us read -1.54 dBm instead of -0.66 dBm, while the gain
moved by 0.0003 dB. That figure is therefore good to about 1 dB, far inside
its row.

Before that, against commit cfa5426 (before the gain steps), the step
devices and the first stage's sense bypasses, doubled for the common-mode
step (doc/failures.rst 8.3), had lowered the TIA's differential margin by
3.9 to 4.2 degrees, raised its common-mode margin by 11.5 to 13.5
degrees and lowered the model's far-blocker intercept by 0.6 to 0.8 dB.

The gain against supply at the three corners is given below, from mixer_tran
with ``--at vdd=1.35,1.5,1.65`` (``make plots`` at commit cfa5426, 2026-12-23,
every block extracted, before the gain steps; not run again since). The
gain moves at most 0.34 dB over the supply range.
The power at 1.65 V is above 14 mW at tt and fast_hot; the specification
bounds power at tt and 1.5 V only.

========= ======== ======== ======== ================ ================
Corner    1.35 V   1.5 V    1.65 V   Power at 1.35 V  Power at 1.65 V
========= ======== ======== ======== ================ ================
tt        22.72    22.92    23.05    10.58 mW         14.25 mW
slow_cold 22.32    22.53    22.67    8.55 mW          11.81 mW
fast_hot  22.81    23.01    23.15    14.26 mW         18.77 mW
========= ======== ======== ======== ================ ================

The inner loops of the reference and the transconductor were run alone with
Tian's injection at the three corners (bias_ref_loop and gm_servo_loop,
schematic, because only the schematic brings each loop out on two pins), and
each block's start from three starting states (bias_ref_startup and
gm_servo_startup, extracted). All are ``signoff sim`` runs of 2026-12-23 at
commit cfa5426. The slowest of the three starts is given below.

================================== ======== ========= ======== =========
Figure                             tt       slow_cold fast_hot Source
================================== ======== ========= ======== =========
Reference loop margin (deg)        85.1     91.1      80.1     schematic
Reference start (us)               1.94     2.81      1.68     extracted
Transconductor servo margin (deg)  81.4     79.9      87.6     schematic
Transconductor servo start (us)    2.10     2.97      1.75     extracted
================================== ======== ========= ======== =========

The whole-circuit benches and every block bench were also run at four
crossings of the ranges: slow and cold at 1.65 V, fast and hot at 1.35 V, and
each with the passives at the opposite corner to the transistors. The figures
are in the crossings document, Crossings of the ranges (doc/crossings.rst),
which tb/crossings.py generates; ``make crossings`` made it on 2026-12-24 at
commits dea8a01 and 407bfe6, with no mismatch sample. At the top gain step
the lowest figures are a gain of 22.35 dB (fast_hot_rc_high; 22.37 dB at
slow_cold_rc_low; mixer_tran, extracted), a differential TIA margin of
58.07 degrees with the LO parked (slow_cold_rc_low; tia_loop, extracted), an
in-band IIP3 of -5.02 dBm (fast_hot_1v35; the model bench's whole-circuit
run, extracted; -4.83 dBm from two_tone, extracted) and a sink margin of
0.042 V over V_dsat (fast_hot_1v35; tia_op, schematic). The one row of the
single path missed at a crossing is the supply power, 14.25 mW at
fast_hot_1v35 against 14 mW (mixer_tran, extracted), a row that the
specification binds at tt only. The I/Q pair's rows at the crossings are in
section 2 of the crossings document.

5. Model
--------

The Python model (model/mixer.py) computes the conversion gain, the DSB noise
figure and IIP3 from block simulations at each corner. Its command bench,
model/characterise.py (bench ``model``), runs the block decks of model/decks
with the corner's header and netlist, so every block is its extracted
netlist there as in every other bench. It then runs the whole
circuit once with two RF tones for the comparison, and prints the figures
below. Each block run writes only into the bench's own folder.

The gain is CG = (2/pi) abs(g_m eta) abs(Z_T) k_gap, differential IF over
differential RF at the pins. The terms are taken as follows:

================= ============================================================
Term              Source
================= ============================================================
g_m               Short-circuit transconductance a side at 1.505 GHz,
                  referred to the pin, with the gate coupling included
eta               1 / (1 + Y_out Z_path), from the transconductor's output
                  admittance and the held quad into the extracted TIA
Z_T               TIA at 5 MHz, driven by a current beside the running
                  quad's baseband impedance Z_bb
k_gap             cos(pi t_gap f_LO), with t_gap the time both switch pairs
                  are off (lo_driver_tran)
Z_bb              1 / ((8/pi^2) sum Re Y_RF(n f_LO) / n^2) over n = 1 to 9,
                  the ninth harmonic standing for those above it
================= ============================================================

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. The transconductor's noise current into the held quad is taken
at the first five odd LO harmonics and folded with (2/(n pi))^2 from both
sidebands of each. The TIA's output noise comes from .noise with the quad held
in one state and the running Z_bb placed at vg_x as a noiseless resistor, so
the OTA sees the noise gain 1 + Z_F/Z_bb that it has with the LO running. The
source is 100 Ohm at 290 K, counted in both sidebands (DSB).

IIP3 combines three third-order terms on the pin amplitude,
1/A^2 = 1/A_gm^2 + 1/A_TIA^2 + 1/A_quad^2, and refers the result to the
available power of the source. The transconductor's term comes from a two-tone
run of the transconductor into the held quad. The TIA's term comes from a
two-tone run at 5 MHz and 7.5 MHz driven through Z_bb, referred to the pins by
the model's gain. The quad's term comes from the whole-circuit two-tone run:
the third-order share that the quad adds is the difference between the
product-to-tone ratio of the IF current into the TIA and that of the RF
current into the quad, taken as complex ratios.

The out-of-band intercept (iip3_oob, a row of the project's own) is for two
blockers 55 and 105 MHz above the LO, whose product 2 f_1 - f_2 lands on the
5 MHz IF. It combines two terms in the same way. The transconductor's term
comes from its two-tone run into the held quad at 1.555 GHz and 1.605 GHz,
so the tones beat at 50 MHz, and the product is read at 1.505 GHz. The TIA's
term comes from a two-tone run at the blockers' IFs, 55 MHz and 105 MHz,
driven through Z_bb with the current that the blockers carry into the quad,
and is referred to the pins by the model's gain. The quad has no block run at
that spacing, and its term is left out, so the model reads high against the
whole circuit (section 8).

At the two lower gain steps the model runs the TIA's own decks again
(tia_bb, tia_noise and both TIA two-tone runs) with the step pins set, and
shares the RF side's runs, which no step moves. The quad's in-band term is
the top step's at every step, because it comes from the swing at vg_x and at
the transconductor's output, which the step does not move to first order;
the whole-circuit run is made at the top step only. The transconductor's
two-tone runs take their bias from a current source set to the reference's
own output at that corner, read first by an operating point of the reference
into the same load (gm_bias), so the reference is not carried through their
window.

The terms at each corner are given below, from the model bench's block runs
in ``signoff run signoff/mixer.toml`` at commit cfa5426 (2026-12-23, every
block extracted, before the gain steps). The gain terms are per side, and each intercept is referred
to the available source power. g_m, eta and abs(Z_T) were read from the block
runs' logs in that run's folder; the model prints the rest.

=============================== ========= ========= =========
Term                            tt        slow_cold fast_hot
=============================== ========= ========= =========
g_m at the pins (mS)            15.20     13.46     17.46
eta (dB)                        -1.06     -1.06     -1.23
R_F, Z_T at 100 kHz (kOhm)      1.787     1.987     1.571
abs(Z_T) at 5 MHz (kOhm)        1.637     1.745     1.483
Switch gap (ps)                 9.6       30.6      3.2
Z_bb a side (Ohm)               482       569       380
TIA loop gain at 5 / 10 MHz     14.2/8.0  11.6/6.7  15.2/8.5
Transconductor's IIP3 (dBm)     +7.98     +6.76     +6.86
TIA's IIP3 (dBm)                +2.18     +1.42     +1.97
Quad's IIP3 (dBm)               +1.91     +0.79     +3.26
Transconductor, far (dBm)       +6.03     +5.53     +5.18
TIA, far (dBm)                  +4.81     +3.34     +3.58
1 + R_F/Z_bb                    4.71      4.49      5.14
=============================== ========= ========= =========

The model's gain is within 0.06 dB of the whole circuit at every corner. Its
IIP3 reads 1.2 dB to 1.6 dB under the whole circuit's, because the terms are
added as if their products were in phase. The baseband impedance is lower than
the 1 kOhm that the plan estimated, and lower than the 599 Ohm at tt with
only the quad and the TIA drawn (the change was not split between the
transconductor's drawn layout and its cross-fed gates), so the OTA's noise gain and the running offset gain
(1 + R_F/Z_bb) are near 4.7 rather than 2.4. The TIA and the quad are the two
largest in-band third-order terms, and the TIA the larger far one.

At tt the transconductor's folded channel noise is the largest part of F - 1,
and the TIA's output noise is the second. In the TIA the fold devices and the
input sinks give most of it. These shares are from per-device .noise
contributions at 5 MHz at tt (quad and TIA extracted), in a run outside the
model bench with a stand-in Z_bb of 1 kOhm, made before C_F was doubled and
the other blocks were drawn, and not repeated since.

6. Layout
---------

All five leaf blocks are drawn by klayout.db scripts (layout/quad.py,
layout/tia.py, layout/gm_inverter.py, layout/lo_driver.py and
layout/bias_ref.py, ``make gds``), which share the device drawers of
layout/devices.py. Each passes the kit's KLayout DRC deck and Magic's full
rules with zero errors, matches its schematic in LVS, and is simulated from
Magic's capacitance extraction in every bench that uses it. The figures below
are from ``signoff run signoff/CELL.toml`` for each cell at commit cfa5426 on
2026-12-23, and for the TIA on 2026-12-24 inside ``.ci/run`` on a clean
clone of commit a858929, each ending in SIGNOFF PASS with one row of the project's own on the block
alone (the TIA's also at its two lower steps).

=========== ============= =========== ============================================ ====================
Cell        Size (um)     Wiring (fF) Row, tt / slow_cold / fast_hot               Limit
=========== ============= =========== ============================================ ====================
quad        64.8 x 45.8   285         R_on 24.9 / 35.5 / 21.1 Ohm                  at most 40 Ohm
tia         190.3 x 485.0 6697        Z_T 1.690 / 1.813 / 1.531 kOhm               1.49 to 1.88 kOhm
                                      step 1: 0.846 / 0.908 / 0.766 kOhm           0.745 to 0.940 kOhm
                                      step 2: 0.422 / 0.454 / 0.382 kOhm           0.372 to 0.470 kOhm
gm_inverter 96.5 x 90.1   498         gm_eff 13.54 / 14.15 / 11.95 mS              11.5 to 15.5 mS
lo_driver   40.6 x 68.8   318         duty 50.60 / 51.10 / 49.82 %                 48 % to 52 %
bias_ref    132.0 x 83.0  628         gm R_ref 0.837 / 0.858 / 0.808, worse line   0.758 to 0.926
=========== ============= =========== ============================================ ====================

The quad is one half cell placed twice, mirrored about its centre line, with
the four switches in one row, shorted dummies at the row ends, equal LO and IF
routes for both phases and the two coupling MIMs placed alike. The TIA's input
pair is a common-centroid row (dummy, p, m, m, p, dummy), the R_F units
alternate between the sides, the CMFB pair, the second stage and the Miller
networks are mirrored about the centre line, C_F is two columns of four MIM
units a side and the input shunt a 2 x 2 array. The step branches' C_F units
(8 and 16 a side) stand in two more mirrored arrays under the top step's,
their R_F units sit in the resistor bank beside the top step's, the branch
switches at the ends of the row that holds the vg_x tracks, and the step
sinks and sources with their gate switches and the step pins' inverters in
two rows of their own. The transconductor's two
sides mirror about one axis, each coupling MIM beside its gate, with the
servo's replica and reference copy between the two main NMOS. The LO driver's
two phases mirror about one axis, with the last stage at the edge that faces
the quad. The reference's MN1 and four MN2 units sit in one row with MN1 in the
middle, and its two R_ref units are drawn like the R_F units (same width,
length, heads and orientation). The TIA's extracted differential margin is
62.2 degrees at tt in the whole circuit (section 4).

The TIA's larger transistors are drawn in fingers of 10 um to 12.5 um, and
its small bias, CMFB and step-logic devices in narrower ones, so Magic
extracts 478 transistors from it. Each row has its tap rail under it, which keeps every
diffusion within the 15 um of Magic's latch-up rules. The first drawing used
fingers of 5 um to 10 um and gave 727 transistors, which made every
simulation of the extracted TIA about 2.6 times slower (one tia_zt run at tt,
14.3 s against 5.4 s) for the same circuit (doc/failures.rst 4.11).

.. figure:: plots/quad_layout.png

   The quad, drawn by layout/quad.py.

.. figure:: plots/tia_layout.png

   The TIA, drawn by layout/tia.py.

.. figure:: plots/gm_inverter_layout.png

   The transconductor, drawn by layout/gm_inverter.py.

.. figure:: plots/lo_driver_layout.png

   The LO driver, drawn by layout/lo_driver.py.

.. figure:: plots/bias_ref_layout.png

   The reference, drawn by layout/bias_ref.py.

The top level is not drawn. layout/floorplan.py (``make floorplan``) places
the five drawn blocks 10 um apart and measures each route between them from
pin to pin, and cells/mixer.spice loads each route at 0.1 fF/um (cw_*). The
route table below is generated with it.

.. include:: floorplan.rst

.. figure:: plots/floorplan.png

   The five blocks as placed by layout/floorplan.py: the TIA at the top, the
   quad and the LO driver below it, the reference and the transconductor at
   the bottom.

7. Plots
--------

The plots are drawn by doc/plots/make_plots.py (``make plots``, run on
2026-12-23 at commit cfa5426, before the gain steps and before mixer_tran's
window moved to 0.2 us) from its own runs of the benches named, with every
block extracted, and the layout plots by layout/render.py (``make
layout-plots`` and ``make floorplan``, from the drawing of commit 2ebc52c
for the TIA and the floor plan). The gain-step plot of section 9 is drawn by
doc/plots/gain_steps.py from ``make steps``.

.. figure:: plots/gain_supply.png

   Conversion gain against supply at the three corners (mixer_tran).

.. figure:: plots/gain_if.png

   Conversion gain against IF from 1 MHz to 30 MHz (model). The model scales
   its gain at 5 MHz by the TIA's transimpedance through Z_bb, so the RF side
   is taken as flat over the band.

.. figure:: plots/nf_if.png

   DSB noise figure against IF (model estimate from .noise). The dashed line
   is the limit at tt and the dotted line the stretch limit.

.. figure:: plots/if_output.png

   Differential IF output for -40 dBm available at 1.505 GHz. The shaded
   window (400 ns to 800 ns) is where the gain is measured.

.. figure:: plots/tia_loop_gain.png

   TIA loop gain of the differential and the common-mode loop, by Tian's
   injection between drv_x and if_x, with the quad parked.

.. figure:: plots/two_tone.png

   Output spectrum for two tones of -40 dBm available each at tt (two_tone,
   window 0.4 us to 1.2 us). IM3 falls at 2.5 MHz and 10 MHz.

8. Measurement
--------------

The benches print their figures through tb/measure.py. The gain is the ratio
of the differential IF amplitude at 5 MHz to the differential RF amplitude at
1.505 GHz at the transconductor pins, both taken by a Fourier integral over a
window of whole periods of both tones. IIP3 is referred to the available
power of each tone, P = V^2/(8 x 100 Ohm) for a differential EMF amplitude V,
as the tone's level less half of the larger IM3 product in dBc, each product
taken against the tone beside it. Its window must hold a whole number of beat
periods. A whole-circuit bench prints no value for its row when vcm_if is
more than 0.1 V from 0.45 V or vcm_vg more than 0.1 V from 0.30 V, so a dead
or latched circuit can never pass. The power-up bench starts three copies side
by side: from a 1 us supply ramp, from if_x and vg_x held at vdd through the
operating point, and from the reference's gate lines held at zero current at
full supply. It prints the settling time of each only when all three end in
the same state inside the window.

The model's whole-circuit run uses the two_tone stimulus over 0.6 us, with
the window 0.2 us to 0.6 us (one beat period). mixer_tran measures over the
same 0.2 us to 0.6 us. Both runs start from their operating point and are
settled by 0.2 us, and both take steps of at most 10 ps (doc/failures.rst
4.11). Its gain is read at the 5 MHz
tone as mixer_tran reads it, and the whole circuit's IIP3 as two_tone reads
it. The two_tone bench itself, with its window of two beat periods, is kept
for the spectrum plot and is not run in CI.

The far-blocker bench (tb/blocker.sp, ``make blocker``) is too long for CI
and runs the three corners side by side, keeping each log in build/blocker.
It drives the whole circuit with two blockers of -30 dBm available each at
1.555 GHz and 1.605 GHz, 55 and 105 MHz above the LO, whose product
2 f_1 - f_2 falls on 1.505 GHz and so on the 5 MHz IF, and a wanted tone of
-50 dBm at 1.5075 GHz, whose 7.5 MHz IF gives the gain in the same run. The
window, 0.4 us to 0.8 us, holds two periods of the product and three of the
wanted tone. The product at the IF is referred to the pins through the
wanted tone's gain, and the intercept to the available power of a blocker.
It also prints the blocker's differential swing on vg_x at 55 MHz. The run
below was made on 2026-12-23 at commit cfa5426, with every block extracted,
and every corner ended with its figures printed (none failed).

=================================== ======== ========= ======== =========
Figure                              tt       slow_cold fast_hot Source
=================================== ======== ========= ======== =========
Far-blocker IIP3 (dBm)              -0.33    -1.20     -1.41    extracted
IM3 at the pins (dBc)               -59.35   -57.60    -57.19   extracted
Gain at 7.5 MHz (dB)                22.04    21.14     22.53    extracted
vg_p - vg_m at 55 MHz (mV)          14.5     15.2      14.5     extracted
Model's iip3_oob, same commit (dBm) +2.37    +1.29     +1.30    model
Review's probe, before repair (dBm) -4.7     -5.8                extracted
=================================== ======== ========= ======== =========

The gain at 7.5 MHz is 0.6 dB to 1.2 dB under mixer_tran's at 5 MHz, because
the R_F*C_F pole sits near 13 MHz, so the product is referred through too
little gain and the intercept reads 0.3 dB to 0.6 dB low. The model reads
2.5 dB to 2.7 dB higher than the whole circuit: it has no term for the quad
at this spacing. The review's probe was of the circuit with only the quad
and the TIA drawn, before the three attempts of doc/failures.rst section 7;
it was not repeated on that circuit, so the comparison spans the layout
change as well as the repair. The 0 dBm target on transistors is missed at
every corner and stays open in signoff/pending (iip3_oob_target). The
bench was not run again with the gain steps, whose drawn devices and
doubled sense bypasses lowered the model's iip3_oob to +1.70, +0.46 and
+0.71 dBm (section 4).

The gain steps have a bench of their own, tb/mixer_steps.sp, which ``make
steps`` runs at the three corners side by side outside CI. It holds the top
step for mixer_tran's first 0.8 us and window (0.4 us to 0.8 us), then
raises step1 at 0.8 us and step2 at 1.3 us, and measures each lower step
over two IF periods after 0.1 us of settling. It prints each step's gain,
common modes and supply power, and each step's gain less the top step's.
The TIA's common-mode step (tb/tia_cm_step.sp) drives a current step of
5 uA for each R_F unit into vg_p and vg_m together with the LO parked, and
fits the modes that xc and the TIA's two common modes share (a matrix pencil
over the first 100 ns). It prints the least damping ratio of the modes that
reach 1 % of a response, which is -1 for a real pole in the right half-plane
and 0 or below for a response that has not settled by the end of the run.

9. Gain steps
-------------

The step pins lower the gain by switching branches into the TIA's feedback.
Each added branch of R_F units and C_F units is switched at its vg_x end by
an nfet_01v8_lvt switch (96 um for step 1's two units, 192 um for step 2's
four), whose R_on is 0.8 % of its branch at slow_cold. vg_x is a virtual
ground, so the switch carries no signal swing. C_F steps with R_F, so the
R_F*C_F pole stays near 13 MHz at every step. One input sink unit is added
for every two R_F units, so vg_x stays I_sink*R_F below if_x, and each sink
unit has a matched pfet_01v8_lvt source into drv_x so the output common mode
does not move either. The sinks and the sources are switched at their gates.
The vg shunt stays 4.9 pF, and Miller capacitors of 0.6 pF and 0.67 pF are
switched in on the drv_x side as C_F grows the feedback factor, so the
loop's unity-gain frequency moves under 5 % from step to step. Each pin
drives its switches through an inverter pair.

The table below gives the figures at each step and corner. Gain, IIP3 and
noise figure are the model's (model bench, block runs at each step, the
TIA extracted), and the margins and the damping ratio are tia_loop's and
tia_cm_step's in the whole circuit, extracted, all from ``signoff run
signoff/mixer.toml`` inside ``.ci/run`` on a clean clone of commit a858929
on 2026-12-24. The whole circuit's gain and power at each step and the
margins under mismatch at steps 1 and 2 are from ``make steps`` on the same
commit (tb/mixer_steps.sp and tia_loop, every block extracted).

============================== ==== ======== ========= ======== ===============
Figure                         Step tt       slow_cold fast_hot Limit
============================== ==== ======== ========= ======== ===============
Gain, model (dB)               0    22.91    22.32     23.10    >= 18 (step 0)
Gain, model (dB)               1    16.97    16.39     17.15
Gain, model (dB)               2    11.00    10.44     11.17
Step size, model (dB)          1    -5.94    -5.92     -5.94    -6.02 +- 0.3
Step size, model (dB)          2    -11.92   -11.88    -11.93   -12.04 +- 0.3
Gain, whole circuit (dB)       0    22.89    22.29     23.12
Gain, whole circuit (dB)       1    16.97    16.38     17.21
Gain, whole circuit (dB)       2    11.02    10.42     11.24
Step size, whole circuit (dB)  1    -5.91    -5.90     -5.92    -6.02 +- 0.3
Step size, whole circuit (dB)  2    -11.87   -11.87    -11.88   -12.04 +- 0.3
Model less whole circuit (dB)  0    +0.03    +0.03     -0.03    within +-1
Model less whole circuit (dB)  1    0.00     +0.01     -0.05    within +-1
Model less whole circuit (dB)  2    -0.02    +0.02     -0.07    within +-1
IIP3, model (dBm)              0    -1.63    -2.62     -1.49    >= -10
IIP3, model (dBm)              1    +0.10    -1.09     +0.58    >= -10
IIP3, model (dBm)              2    +0.60    -0.58     +1.10    >= -10
IIP3, far blockers (dBm)       0    +1.70    +0.49     +0.80    >= -10
IIP3, far blockers (dBm)       1    +2.60    +1.35     +1.68    >= -10
IIP3, far blockers (dBm)       2    +2.96    +1.56     +2.12    >= -10
DSB noise figure (dB)          0    7.66     7.76      7.95     <= 15 at tt
DSB noise figure (dB)          1    8.43     8.56      8.74
DSB noise figure (dB)          2    9.85     10.04     10.18
TIA margin, DM (deg)           0    62.2     63.8      61.8     >= 55
TIA margin, DM (deg)           1    66.6     68.4      66.0     >= 55
TIA margin, DM (deg)           2    70.7     72.9      70.0     >= 55
DM, worst of 20 samples (deg)  0    61.8     63.4      61.2     >= 55
DM, worst of 20 samples (deg)  1    66.3     68.0      65.4     >= 55
DM, worst of 20 samples (deg)  2    70.4     72.5      69.5     >= 55
TIA margin, CM (deg)           0    87.5     92.7      83.5     >= 55
TIA margin, CM (deg)           1    89.9     94.7      86.1     >= 55
TIA margin, CM (deg)           2    93.6     98.2      91.1     >= 55
CM step, least damping ratio   0    0.665    0.657     0.704    >= 0.5
CM step, least damping ratio   1    0.655    0.648     0.692    >= 0.5
CM step, least damping ratio   2    0.655    0.646     0.688    >= 0.5
vcm_vg, LO parked (V)          0    0.306    0.301     0.300    0.30 +- 0.1
vcm_vg, LO parked (V)          1    0.306    0.301     0.300
vcm_vg, LO parked (V)          2    0.306    0.302     0.299
Supply power (mW)              0    12.37    8.56      18.77    <= 14 at tt
Supply power (mW)              1    12.60    8.70      19.17
Supply power (mW)              2    13.07    8.90      19.94
============================== ==== ======== ========= ======== ===============

The gain falls in steps of 5.90 to 5.94 dB and 11.87 to 11.93 dB against
the nominal 6.02 and 12.04 dB. The TIA's transimpedance through Z_bb gives
the same shortfall, so it lies in the TIA: the switches take 0.8 % of their
branches, and the loop gain changes with the feedback factor (the model's
loop gain at 10 MHz is 7.6, 7.9 and 8.0 at tt); the two were not split. IIP3 rises at the lower steps,
since the TIA's output swings less for the same input, while the
transconductor's and the quad's terms stay. The noise figure rises by about
0.8 and 2.2 dB, because R_F's noise current grows as R_F falls and the OTA's
noise gain 1 + R_F/Z_bb falls less than the gain. The margins rise with the
step, because the stepped Miller capacitors hold the unity-gain frequency
while the nulling zero, in the left half-plane, moves down towards it.

The whole-circuit gains, step sizes and supply powers are mixer_steps'
figures, and the model is compared with them step by step. When a step pin
rises, the branch's C_F, whose far end sat at if_x's level, joins vg_x and
lifts the input common mode by 60 to 80 mV. It settles within about 100 ns
at tt, where the step's window starts, but at slow_cold it takes about
400 ns, so there the two halves of the step-2 window differ by 0.06 dB
(10.39 and 10.45 dB, make steps at commit a858929) and the slow_cold step
figures read up to 0.06 dB low.
The static pins are not meant to switch during reception.

The offset at slow_cold over 40 mismatch samples with the LO parked lies
between -7.81 mV and +7.16 mV at step 1 and between -7.29 mV and +6.95 mV at
step 2 at 3 sigma (``signoff sim signoff/mixer.toml offset --corner
slow_cold --samples 40 --at gain_step=1,2``, the run that ``make steps``
holds, at commit a858929; the specification's row binds the top step). With
the running offset gains of the model (2.75 and 1.88 at slow_cold) that
bounds the offset with the LO running at 21.5 mV and 13.7 mV.

The differential margins under mismatch at steps 1 and 2 come from the
signoff run above, which then still held that row; it now runs in ``make
steps``, because its 120 runs do not fit CI's time. The whole-circuit gain at
each step does not fit either, and the model's comparison with it is made
from ``make steps`` rather than inside the model bench.

.. figure:: plots/gain_steps.png

   Conversion gain of the whole circuit at each gain step (make steps,
   every block extracted).

10. Open items
--------------

The open items are listed in signoff/pending and printed by every CI run.
Two cases of the review of the whole circuit stay open, one rule of the
review of the plan is not met, and one target of the project's own is missed:

- At slow_cold the LO's rising edge is still the slower one (80.9 ps against
  44.8 ps into the drawn quad with its route loads), and both switch pairs
  are off for 30.6 ps at each crossing.
- The split between the TIA's output and input common modes is still the
  constant-gm current through R_F, and the cascodes have no V_dsat-tracking
  bias. Every device keeps at least 0.07 V of V_DS over V_dsat (tia_op,
  schematic, commit cfa5426; the bench reads schematic device names).
- With the LO running, the output offset is the OTA's offset times
  1 + R_F/Z_bb, 4.49 at slow_cold at the top step. Applied to the whole
  static offset of 8.55 mV at 3 sigma, that bounds the running offset at
  38.4 mV, over the tenth of the swing (25 mV) that the input pair was to
  keep it under. At steps 1 and 2 the bound is 21.5 mV and 13.7 mV
  (section 9). The static offset was not split into the OTA's and the
  sinks' shares.
- Against far blockers the whole circuit gives -0.33, -1.20 and -1.41 dBm
  (section 8, before the gain steps), short of the 0 dBm target at every
  corner after three attempts (doc/failures.rst section 7).

Known weaknesses that no row catches:

- The CM loop has only about 15 dB of DC gain, so vcm_if moves from
  0.417 V at slow_cold to 0.489 V at fast_hot (mixer_tran, section 4).
- The supply power at fast_hot is 18.77 mW (section 4). The specification
  bounds power at tt only.
- The gain is 0.97 dB lower at tt than with only the quad and the TIA drawn,
  partly from the R_F*C_F pole moved to 13 MHz (section 4). The IF band
  narrowed with it: the model's gain falls 3 dB under its 1 MHz value at
  11.9, 9.5 and 15.0 MHz at tt, slow_cold and fast_hot, and under 18 dB
  above 18.9, 15.0 and 23.8 MHz (model curves of ``make plots``, commit
  cfa5426). The specification binds the gain at 5 MHz only.
- vg_p and vg_m reach the TIA by routes of 114.4 um and 100.0 um, so their
  loads differ by 1.4 fF (doc/floorplan.rst). The top level is not drawn.
- The TIA draws 3.23 mA against 2.9 mA planned, and the transconductor
  2.26 mA against 2.05 mA.
