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
at the outputs' own DC level. The gain then moves 0.29 dB over the supply
range at tt. The TIA's output common-mode reference is the V_GS of an
nfet_01v8_lvt diode fed from the same constant-gm current and divided 3:4 by
res_high_po. On that current the diode's threshold and overdrive shifts
cancel, and the reference stays within 0.446 V to 0.453 V over the three
corners. The CMFB senses a resistive average of the two outputs, so the
differential swing does not leak into the common mode that the switches'
sources follow.

The specification asks for no logic. lo_en is a static pin, so the IP holds no
SystemVerilog, goes through no OpenROAD flow and has no logic fault.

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
if_p, if_m  output    IF, 5 MHz, common mode about 0.45 V, 1 pF load each
=========== ========= ===================================================

3. Blocks
---------

Each block is a hand-written SPICE subcircuit in cells/. The top level,
cells/mixer.spice, only wires them: mixer_core brings out the TIA's drv_x
apart from if_x and the LO driver's supply apart from vdd for the benches,
and mixer joins them at the IP pins. The reference, the transconductor and
the TIA each wrap a core subcircuit that brings one inner loop out on two
pins, which the block joins, so a bench can break that loop. The currents
below are at tt from the block benches (run 2026-12-23 at commit 34a005a,
``signoff sim signoff/mixer.toml BENCH --corner tt``, quad and TIA extracted).

=========== ============================================================ =========
Cell        Function                                                     Current
=========== ============================================================ =========
bias_ref    Beta multiplier, K = 4 of separate instances, L = 4 um, an   0.155 mA
            amplifier that holds the branch drains equal, start-up that
            turns off once the core conducts. Sources 50.4 uA on
            ibias_gm, sinks 50.5 uA on ibias_tia
gm_inverter Two split-gate inverters, nfet_01v8 90/0.15 and              2.26 mA
            pfet_01v8_lvt 45/0.35, each gate on its own MIM. PMOS gate
            tied to its own output through 42 kOhm. NMOS gates from a
            replica half-inverter servo. gm_eff 14.1 mS a side,
            543 Ohm input a pin at 1.5 GHz
quad        Two 2 pF MIM couplings into four nfet_01v8_lvt 48/0.15       0
            switches, R_on 24.9 Ohm at tt and 35.5 Ohm at slow_cold
lo_driver   Self-biased lvt input inverter, two NAND2 stages, a          2.42 mA
            cross-coupled pair and the output inverter per side, LVT
            NMOS in the last two stages. Edges 57 ps and 35 ps, duty
            50.3 %
tia         Folded-cascode first stage with a pfet_01v8_lvt pair,        3.20 mA
            NMOS second stage, Miller 1 pF with 590 Ohm, R_F 1.81 kOhm
            and C_F 3.4 pF, 4.9 pF input shunt, 79 uA input sinks,
            CMFB on the PMOS loads from the averaged outputs
=========== ============================================================ =========

4. Electrical characteristics
-----------------------------

The table below gives every row of the specification and the main figures
beside them at the three corners: tt (1.5 V, 27 C), slow_cold (ss, 1.35 V,
0 C, resistors and capacitors high) and fast_hot (ff, 1.65 V, 70 C, resistors
and capacitors low). Every run is of 2026-12-23 and was made with ``signoff
sim signoff/mixer.toml BENCH --corner CORNER``. "Extracted" means that the quad
and the TIA were simulated from their extracted layouts (capacitance only) and
the other blocks from their schematics, with junction areas and estimated wire
loads. "Model" means the model bench of section 5. The transistor figures are
from commit 34a005a and the model's from commit 1a7d6ab, which changes no
circuit.

================================ ======== ========= ======== ============= ========== =========
Figure                           tt       slow_cold fast_hot Limit         Bench      Source
================================ ======== ========= ======== ============= ========== =========
Conversion gain (dB)             23.89    23.81     23.80    >= 18         mixer_tran extracted
Model gain (dB)                  23.88    23.80     23.74                  model      model
Model less transistors (dB)      -0.01    -0.01     -0.05    within +-1    model      model
IIP3 (dBm)                       -2.85    -4.81     -2.09    >= -10        model      model
IIP3 of the whole circuit (dBm)  -1.73    -3.87     -0.79    >= -10 (own)  model      extracted
DSB noise figure (dB)            7.02     7.01      7.31     <= 15 at tt   model      model
Supply power (mW)                12.10    8.51      18.25    <= 14 at tt   mixer_tran extracted
LO driver power (mW)             3.63     2.75      4.86     unbound       mixer_tran extracted
vcm_if (V)                       0.447    0.414     0.486    0.45 +- 0.1   mixer_tran extracted
vcm_vg (V)                       0.303    0.298     0.297    0.30 +- 0.1   mixer_tran extracted
TIA phase margin, DM (deg)       70.9     71.6      69.2     >= 55         tia_loop   extracted
TIA phase margin, CM (deg)       76.5     82.9      71.4     >= 55         tia_loop   extracted
DM margin, worst of 20 samples   69.8     70.2      68.4     >= 55         tia_loop   extracted
Start-up, slowest start (us)     1.99     2.84      1.66     <= 10         powerup    extracted
(2/pi) gm R_F, stand-in quad     24.22    24.42     23.97    >= 19.5 (own) gm_inverter_ac schematic
================================ ======== ========= ======== ============= ========== =========

The noise figure meets the stretch limit of 12 dB as well. The specification
binds it at tt only, and the other corners are printed for information. The
static output offset at slow_cold, over 40 mismatch samples with the LO
parked, is 2.62 mV at one sigma and 7.90 mV at 3 sigma against the limit of
40 mV (offset bench, extracted, commit 34a005a). The last row is the
transconductor's share of the gain budget, a row of the project's own
(gm_inverter_ac at commit 77e0e87, which changes no circuit).

The gain against supply at the three corners is given below, from mixer_tran
with ``--at vdd=1.35,1.5,1.65`` (extracted, commit 1f899e4, which changes no
circuit since 34a005a). The gain moves at most 0.32 dB over the supply range.

========= ======== ======== ======== ================ ================
Corner    1.35 V   1.5 V    1.65 V   Power at 1.35 V  Power at 1.65 V
========= ======== ======== ======== ================ ================
tt        23.72    23.89    24.01    10.39 mW         13.93 mW
slow_cold 23.81    24.01    24.13    8.51 mW          11.64 mW
fast_hot  23.51    23.68    23.80    13.91 mW         18.25 mW
========= ======== ======== ======== ================ ================

The inner loops of the reference and the transconductor were run alone with
Tian's injection at the three corners (bias_ref_loop and gm_servo_loop, commit
34a005a). Their phase margins and their slowest start from three starting
states are given below.

================================== ======== ========= ========
Figure                             tt       slow_cold fast_hot
================================== ======== ========= ========
Reference loop margin (deg)        85.1     91.1      80.0
Reference start (us)               1.87     2.70      1.63
Transconductor servo margin (deg)  74.4     72.2      83.1
Transconductor servo start (us)    2.04     2.89      1.69
================================== ======== ========= ========

The whole-circuit benches and every block bench were also run at four
crossings of the ranges: slow and cold at 1.65 V, fast and hot at 1.35 V, and
each with the passives at the opposite corner to the transistors. The figures
are in doc/crossings.rst, which tb/crossings.py generates. Every row judged
there was met. The lowest figures are a gain of 23.34 dB (slow_cold_rc_low),
a differential margin of 67.5 degrees (slow_cold_rc_low), an IIP3 of
-5.06 dBm (fast_hot_1v35) and a sink margin of 0.035 V over V_dsat
(fast_hot_1v35). signoff sim words each verdict "on the schematic" because
no such run is a sign-off. The quad and the TIA were extracted there as in
the table above.

5. Model
--------

The Python model (model/mixer.py) computes the conversion gain, the DSB noise
figure and IIP3 from block simulations at each corner. Its command bench,
model/characterise.py (bench ``model``), runs the block decks of model/decks
with the corner's header and netlist, so the quad and the TIA are their
extracted netlists there as in every other bench. It then runs the whole
circuit once with two RF tones for the comparison, and prints the figures
below. Each block run writes only into the bench's own folder.

The gain is CG = (2/pi) |g_m eta| |Z_T| k_gap, differential IF over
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

The terms at each corner are given below, from the model bench's block runs
(commit 1a7d6ab, quad and TIA extracted). The gain terms are per side, and
each intercept is referred to the available source power.

=============================== ======== ========= ========
Term                            tt       slow_cold fast_hot
=============================== ======== ========= ========
g_m at the pins (mS)            15.41    14.04     17.36
eta (dB)                        -0.82    -0.84     -0.95
R_F, Z_T at 100 kHz (kOhm)      1.791    1.991     1.575
abs(Z_T) at 5 MHz (kOhm)        1.753    1.928     1.553
Switch gap (ps)                 10.6     29.5      4.1
Z_bb a side (Ohm)               599      706       461
TIA loop gain at 5 / 10 MHz     16.1/8.1 12.8/6.4  17.4/9.0
Transconductor's IIP3 (dBm)     +6.02    +5.15     +6.04
TIA's IIP3 (dBm)                +0.81    -0.88     +1.19
Quad's IIP3 (dBm)               +0.73    -1.74     +2.17
1 + R_F/Z_bb                    3.99     3.82      4.42
=============================== ======== ========= ========

The model's gain is within 0.05 dB of the whole circuit at every corner. Its
IIP3 reads 1.0 dB to 1.3 dB under the whole circuit's, because the terms are
added as if their products were in phase. The baseband impedance is lower than
the 1 kOhm that the plan estimated, so the OTA's noise gain and the running
offset gain (1 + R_F/Z_bb) are near 4 rather than 2.4. The TIA's loop gain at
10 MHz is 6.4 at slow_cold against the 10 that the plan assumed, and the TIA
and the quad are now the two largest third-order terms.

At tt the transconductor's folded channel noise is the largest part of F - 1,
and the TIA's output noise is the second. In the TIA the fold devices and the
input sinks give most of it. These shares are from per-device .noise
contributions at 5 MHz at tt (quad and TIA extracted), in a run outside the
model bench with a stand-in Z_bb of 1 kOhm.

6. Layout
---------

The quad and the TIA are drawn by klayout.db scripts (layout/quad.py and
layout/tia.py, ``make gds``), which share the device drawers of
layout/devices.py. Each passes the kit's KLayout DRC deck and Magic's full
rules with zero errors, matches its schematic in LVS, and is simulated from
Magic's capacitance extraction in every bench that uses it. The figures below
are from ``signoff run signoff/quad.toml`` at commit a3a9bb9 and ``signoff
run signoff/tia.toml`` at commit fa4df02, both on 2026-12-23, each with one
row of the project's own on the block alone. Later commits change no drawn
shape and no device of either block.

===== ============== ============ =================================== ========================
Cell  Size (um)      Wiring (fF)  Row, tt / slow_cold / fast_hot      Limit
===== ============== ============ =================================== ========================
quad  64.8 x 45.8    286          R_on 24.9 / 35.5 / 21.1 Ohm         at most 40 Ohm
tia   156.0 x 240.3  2826         Z_T 1.790 / 1.975 / 1.588 kOhm      1.55 kOhm to 2.05 kOhm
===== ============== ============ =================================== ========================

The quad is one half cell placed twice, mirrored about its centre line, with
the four switches in one row, shorted dummies at the row ends, equal LO and IF
routes for both phases and the two coupling MIMs placed alike. The TIA's input
pair is a common-centroid row (dummy, p, m, m, p, dummy), the R_F units
alternate between the sides, the CMFB pair, the second stage and the Miller
networks are mirrored about the centre line, and C_F and the input shunt are
2 x 2 arrays of MIM units. The extracted TIA costs about 10 degrees of CM
margin against its schematic at tt (76.5 against 85.4 degrees).

.. figure:: plots/quad_layout.png

   The quad, drawn by layout/quad.py.

.. figure:: plots/tia_layout.png

   The TIA, drawn by layout/tia.py.

7. Plots
--------

The plots are drawn by doc/plots/make_plots.py (``make plots``) from the runs
named in section 4, all with the quad and the TIA extracted, and the layout
plots by layout/render.py (``make layout-plots``).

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

The model's whole-circuit run uses the two_tone stimulus over 0.8 us, with
the window 0.4 us to 0.8 us (one beat period). Its gain is read at the 5 MHz
tone as mixer_tran reads it, and the whole circuit's IIP3 as two_tone reads
it. The two_tone bench itself, with its window of two beat periods, is kept
for the spectrum plot and is not run in CI.

9. Open items
-------------

The open items are listed in signoff/pending and printed by every CI run.
Three cases of the review of the whole circuit stay open, and one rule of the
review of the plan is not met:

- At slow_cold the LO's rising edge is still the slower one (80.8 ps against
  44.3 ps), and both switch pairs are off for 29.5 ps at each crossing.
- The split between the TIA's output and input common modes is still the
  constant-gm current through R_F, and the cascodes have no V_dsat-tracking
  bias. Every device keeps at least 0.07 V of V_DS over V_dsat.
- The first stage's local CM loop has no margin from a run. Broken at the
  fold gates, its return ratio is negative at DC, so no phase margin can be
  read there.
- With the LO running, the output offset is the OTA's offset times
  1 + R_F/Z_bb, 3.82 at slow_cold. Applied to the whole static offset of
  7.90 mV at 3 sigma, that bounds the running offset at 30.2 mV, over the
  tenth of the swing (25 mV) that the input pair was to keep it under. The
  static offset was not split into the OTA's and the sinks' shares.

Known weaknesses that no row catches:

- The CM loop has only about 15 dB of DC gain, so vcm_if sits up to 39 mV
  from its reference (slow_cold).
- The supply power at fast_hot is 18.25 mW. The specification bounds power at
  tt only.
- The TIA draws 3.2 mA against 2.9 mA planned, and the transconductor
  2.26 mA against 2.05 mA.
