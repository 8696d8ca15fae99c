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

4. Results
----------

Every figure below comes from a run of 2026-12-23 at commit 34a005a with
``signoff sim signoff/mixer.toml BENCH --corner CORNER``. The quad and the
TIA were simulated from their extracted layouts (capacitance only) and the
other blocks from their schematics, with junction areas and estimated wire
loads. The mismatch figures are the samples that the same command runs. No
figure is from the model yet.

=============================== ======== ========= ======== ============ ============
Figure                          tt       slow_cold fast_hot Limit        Bench
=============================== ======== ========= ======== ============ ============
Conversion gain (dB)            23.89    23.81     23.80    >= 18        mixer_tran
IIP3, -40 dBm per tone (dBm)    -1.71    -3.83     -0.74    >= -10       two_tone
Supply power (mW)               12.10    8.51      18.25    <= 14 at tt  mixer_tran
LO driver power (mW)            3.63     2.75      4.86     unbound      mixer_tran
vcm_if (V)                      0.447    0.414     0.486    0.45 +- 0.1  mixer_tran
vcm_vg (V)                      0.303    0.298     0.297    0.30 +- 0.1  mixer_tran
TIA phase margin, DM (deg)      70.9     71.6      69.2     >= 55        tia_loop
TIA phase margin, CM (deg)      76.5     82.9      71.4     >= 55        tia_loop
DM margin, worst of 20 samples  69.8     70.2      68.4     >= 55        tia_loop
Start-up, slowest start (us)    1.99     2.84      1.66     <= 10        powerup
=============================== ======== ========= ======== ============ ============

The IIP3 row above is the project's own (iip3_transistors), on the whole
circuit. The specification's IIP3 row is judged on the model. The two tones
sit at 1.505 and 1.5075 GHz, and IM3 rose about 3 dB for each dB of input
between -46 and -34 dBm at slow_cold (schematic, before the repair of the
transconductor bias).

At tt the conversion gain is 23.72 dB at 1.35 V and 24.01 dB at 1.65 V, and
the supply power 10.39 mW and 13.93 mW (mixer_tran with ``--at
vdd=1.35,1.65``). The static output offset at slow_cold, over 40 mismatch
samples with the LO parked, is 2.62 mV at one sigma and 7.90 mV at 3 sigma
against the limit of 40 mV (offset bench).

The inner loops of the reference and the transconductor were run alone with
Tian's injection at the three corners (bias_ref_loop and gm_servo_loop, same
date and commit). Their phase margins and their slowest start from three
starting states are given below.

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
no such run is a sign-off; the quad and the TIA were extracted there as in
the table above.

5. Layout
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

6. Plots
--------

The plots are drawn by doc/plots/make_plots.py (``make plots``) from runs at
tt with the quad and the TIA extracted, and the layout plots by
layout/render.py (``make layout-plots``).

.. figure:: plots/if_output.png

   Differential IF output for -40 dBm available at 1.505 GHz. The shaded
   window (400 ns to 800 ns) is where the gain is measured.

.. figure:: plots/tia_loop_gain.png

   TIA loop gain of the differential and the common-mode loop, by Tian's
   injection between drv_x and if_x, with the quad parked.

.. figure:: plots/two_tone.png

   Output spectrum for two tones of -40 dBm available each. IM3 falls at
   2.5 MHz and 10 MHz.

7. Measurement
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

8. Open items
-------------

The open items are listed in signoff/pending and printed by every CI run. The
Python model and its rows (IIP3, noise figure, model against transistors) and
the second circuit fault, which must move a figure of the model, are not
built yet. Three cases of the review of the whole circuit stay open:

- At slow_cold the LO's rising edge is still the slower one (80.8 ps against
  44.3 ps), and both switch pairs are off for 29.5 ps at each crossing.
- The split between the TIA's output and input common modes is still the
  constant-gm current through R_F, and the cascodes have no V_dsat-tracking
  bias. Every device keeps at least 0.07 V of V_DS over V_dsat.
- The first stage's local CM loop has no margin from a run. Broken at the
  fold gates, its return ratio is negative at DC, so no phase margin can be
  read there.

Known weaknesses that no row catches:

- The CM loop has only about 15 dB of DC gain, so vcm_if sits up to 39 mV
  from its reference (slow_cold).
- The supply power at fast_hot is 18.25 mW. The specification bounds power at
  tt only.
- The TIA draws 3.2 mA against 2.9 mA planned, and the transconductor
  2.26 mA against 2.05 mA.
