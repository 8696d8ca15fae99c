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
parallel, so the conversion gain (2/pi) gm R_F rests on a resistor ratio. The
TIA's output common-mode reference is the V_GS of an nfet_01v8_lvt diode fed
from the same constant-gm current and divided 3:4 by res_high_po. On that
current the diode's threshold and overdrive shifts cancel, and the reference
stays within 0.441 V to 0.449 V over the three corners and the supply range.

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
and mixer joins them at the IP pins. The currents below are at tt from the
block benches (run 2026-12-23, ``signoff sim signoff/mixer.toml BENCH
--corner tt``, schematic).

=========== ============================================================ =========
Cell        Function                                                     Current
=========== ============================================================ =========
bias_ref    Beta multiplier, K = 4 of separate instances, L = 2 um,      0.149 mA
            start-up injector that turns off once the core conducts.
            Sources 49 uA on ibias_gm, sinks 49 uA on ibias_tia
gm_inverter Two split-gate inverters, nfet_01v8 90/0.15 and              2.22 mA
            pfet_01v8_lvt 45/0.35, each gate on its own MIM. PMOS gate
            tied to its own output through 42 kOhm. gm_eff 14.2 mS a
            side, 543 Ohm input a pin at 1.5 GHz
quad        Two 2 pF MIM couplings into four nfet_01v8_lvt 48/0.15       0
            switches, R_on 25 Ohm at tt and 35 Ohm at slow_cold
lo_driver   Self-biased lvt input inverter, two NAND2 stages, a          2.09 mA
            cross-coupled pair and the output inverter per side.
            Edges 62 ps and 49 ps, duty 50.5 %
tia         Folded-cascode first stage with a pfet_01v8_lvt pair,        3.20 mA
            NMOS second stage, Miller 1 pF with 590 Ohm, R_F 1.81 kOhm
            and C_F 3.5 pF, 5 pF input shunt, 80 uA input sinks,
            CMFB on the PMOS loads
=========== ============================================================ =========

4. Results
----------

The whole circuit was simulated on the schematic, with junction areas and
estimated wire loads, through the benches in tb/. Every figure below comes
from a run of 2026-12-23 on the schematic: the mixer_tran and short-bench rows
from ``signoff sim signoff/mixer.toml BENCH --corner CORNER``, and the mismatch
columns from ``signoff run signoff/mixer.toml --only spec``. No block is drawn
yet, so no figure is from an extracted layout, and the model is not built.

=============================== ======== ========= ======== ============ ============
Figure                          tt       slow_cold fast_hot Limit        Bench
=============================== ======== ========= ======== ============ ============
Conversion gain (dB)            23.98    22.98     24.60    >= 18        mixer_tran
Supply power (mW)               11.45    7.49      18.36    <= 14 at tt  mixer_tran
LO driver power (mW)            3.13     2.33      4.15     unbound      mixer_tran
vcm_if (V)                      0.453    0.421     0.490    0.45 +- 0.1  mixer_tran
vcm_vg (V)                      0.311    0.312     0.298    0.30 +- 0.1  mixer_tran
TIA phase margin, DM (deg)      71.7     71.9      70.1     >= 55        tia_loop
TIA phase margin, CM (deg)      86.7     91.9      82.7     >= 55        tia_loop
DM margin, worst of 20 samples  69.5     68.8      68.6     >= 55        tia_loop
Start-up, slowest start (us)    1.10     1.32      1.00     <= 10        powerup
=============================== ======== ========= ======== ============ ============

The static output offset at slow_cold, over 40 mismatch samples with the LO
parked, is 3.2 mV (one sigma) and 9.7 mV at 3 sigma against the limit of
40 mV (offset bench).

At the supply crossings (fast_hot at 1.35 V, slow_cold at 1.65 V) the
differential margin is 68.7 and 74.3 degrees, the worst sample 67.1 degrees,
and start-up takes at most 1.13 us (tia_loop and powerup, same date, with
``--at vdd=``). The conversion gain at fast_hot and 1.35 V is 22.93 dB
(mixer_tran, same date).

5. Plots
--------

The plots are drawn by doc/plots/make_plots.py (``make plots``) from runs at
tt on the schematic.

.. figure:: plots/if_output.png

   Differential IF output for -40 dBm available at 1.505 GHz. The shaded
   window (400 ns to 800 ns) is where the gain is measured.

.. figure:: plots/tia_loop_gain.png

   TIA loop gain of the differential and the common-mode loop, by Tian's
   injection between drv_x and if_x, with the quad parked.

6. Measurement
--------------

The benches print their figures through tb/measure.py. The gain is the ratio
of the differential IF amplitude at 5 MHz to the differential RF amplitude at
1.505 GHz at the transconductor pins, both taken by a Fourier integral over a
window of whole periods of both tones. A whole-circuit bench prints no value
for its row when vcm_if is more than 0.1 V from 0.45 V or vcm_vg more than
0.1 V from 0.30 V, so a dead or latched circuit can never pass. The power-up
bench starts three copies side by side: from a 1 us supply ramp, from if_x and
vg_x held at vdd through the operating point, and from the reference's gate
lines held at zero current at full supply. It prints the settling time of each
only when all three end in the same state inside the window.

7. Open items
-------------

The open items are listed in signoff/pending and printed by every CI run. The
Python model and its rows (IIP3, noise figure, model against transistors), the
layouts of the quad and the TIA, and the second circuit fault and the layout
fault are not built yet. conv_gain is judged on the schematic until the quad
and the TIA are drawn and extracted.

Known weaknesses that no row catches yet:

- The transconductor current moves 12 % over the supply range at tt, because
  its L = 0.15 um mirror sees unequal V_DS. The block bench's gain estimate
  (gm_inverter_ac, gain_est_db) spans 23.3 dB to 25.0 dB over corners and
  supply.
- The CM loop has only about 15 dB of DC gain, so vcm_if sits up to 41 mV
  from its reference (fast_hot).
- The TIA draws 3.2 mA against 2.9 mA planned, and the transconductor
  2.2 mA against 2.05 mA.
