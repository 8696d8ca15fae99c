.. ==============================================================================
.. design_review.rst    Review findings and the runs that cover them
.. ==============================================================================

Design review
=============

1. Plan review
--------------

The plan was reviewed against the specification before any block was designed,
by working concrete cases through it at the worst corner. Each finding below
changed the plan. The table gives the failing case, its severity, the fix, and
the run or test that covers it in this repository. The figures are from runs of
2026-12-23 on the schematic (``signoff sim signoff/mixer.toml BENCH --corner
CORNER``, and ``signoff run --only spec`` for the mismatch samples), made
before the repairs of section 4, which gives the later figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - With the TIA input at 0.45 V the quad switches (nfet_01v8_lvt, about
       0.73 V threshold with halo and body effect at slow_cold) keep only
       0.17 V of overdrive, and both pairs are off for about a quarter of the
       LO period.
     - The TIA input and output common modes are split by matched DC sinks
       through R_F, so vg_x sits near 0.30 V and the overdrive is about 0.34 V.
     - mixer_tran at slow_cold: vcm_vg 0.312 V, switch gate drive
       (vgs_sw_v) 1.026 V, gain 22.98 dB. quad_ron at slow_cold: V_GS minus
       V_th 0.349 V at vg = 0.30 V, so about 0.33 V in the circuit.
   * - R2
     - high
     - A pfet_01v8 transconductor PMOS needs about 1.07 V of V_SG at
       slow_cold and leaves the NMOS 0.28 V. The low-threshold PMOS is larger,
       and its gate against a small coupling capacitor loses 1.8 dB.
     - pfet_01v8_lvt, each coupling capacitor at least five times its gate,
       the input divider budgeted on its own, R_F raised to about 1.8 kOhm.
     - gm_inverter_ac at slow_cold: output DC level 0.468 V, so the NMOS
       keeps 0.47 V of V_DS. mixer_tran at slow_cold: 22.98 dB.
   * - R3
     - high
     - The LO driver was budgeted 1.5 mA, but switching the quad gates alone
       takes 1.8 mA, so the total reached 13 to 16 mW against 14 mW.
     - Switches sized from R_on, about 0.2 pF a phase, the driver budgeted at
       3 mA, its current printed apart.
     - mixer_tran at tt: power_mw 11.45, lo_power_mw 3.13.
   * - R4
     - medium
     - The second pole was sized for 1 pF, but each output carries about 4 pF
       above the loop crossover, which leaves under 20 degrees of margin.
     - Load taken as 4 pF, gm2 of at least 7.9 mS, a nulling resistor with
       each Miller capacitor, 62 degrees as the target.
     - tia_loop at all three corners and 20 mismatch samples at each:
       at least 68.6 degrees differential (``signoff run --only spec``) and
       81 degrees common mode (``signoff sim`` with its mismatch samples).
   * - R5
     - high
     - The TIA has a second stable state with if_x = vg_x = vdd, which a
       supply ramp or a source-stepped operating point can reach. The offset
       bench would then read about 0 mV and pass.
     - The CMFB can pull the outputs down whatever the first stage does, and
       every whole-circuit bench gives no value for its row outside the
       planned common-mode window.
     - powerup start 2 (TIA held at vdd) recovers in under 0.06 us at every
       corner, and the window in tb/measure.py has its own tests.
   * - R6
     - medium
     - The OTA's noise gain with the LO running is about 3, set by the
       running quad's baseband impedance, not the 1.5 seen with the quad held.
     - The model applies the running impedance to the TIA's held-quad noise.
     - The model bench (commit 1a7d6ab, quad and TIA extracted) computes
       Z_bb from the transconductor's output admittance and the held quad at
       the first five odd harmonics, 599, 706 and 461 Ohm a side at tt,
       slow_cold and fast_hot, and places it at vg_x as a noiseless resistor
       in the TIA's .noise. nf_dsb 7.02 dB at tt. tests/test_model.py checks
       that a pure conductance gives Z_bb equal to its resistance.
   * - R7
     - low
     - Typical R and C were kept in the slow_cold budget, which overstates
       the loop gain at 10 MHz.
     - Budgets carry R and C at each corner, the model takes the TIA's loop
       gain from its own AC run at each corner.
     - The model bench at each corner (commit 1a7d6ab): the TIA's own AC run
       through Z_bb gives a loop gain at 10 MHz of 8.1, 6.4 and 9.0 at tt,
       slow_cold and fast_hot, under the 10 assumed. The corner's R and C
       are in every block run. Model IIP3 -2.85, -4.81 and -2.09 dBm, and
       model less transistors -0.01, -0.01 and -0.05 dB.
   * - R8
     - low
     - With the LO running, the output carries the OTA offset times about 2.4.
     - Input pair sized so that the running offset at 3 sigma stays under a
       tenth of the swing.
     - The model prints 1 + R_F/Z_bb, 3.99, 3.82 and 4.42 at tt, slow_cold
       and fast_hot, against 2.4 planned. With the whole static offset of
       7.90 mV at 3 sigma (offset, slow_cold) the running offset is at most
       30.2 mV, over the tenth of the swing (25 mV). Not met; listed in
       signoff/pending as running_offset.

2. Second review
----------------

A second reading of the plan gave two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - A 1 us supply ramp from 0 V with uic charges the reference's gate
       lines through their own diodes and starts the core even when the
       start-up device never conducts. A real battery ramps in milliseconds
       and would leave such a chip dead. The start from vdd had the same flaw,
       because uic leaves the bias lines at 0 V and overdrives the CMFB.
     - powerup uses no uic. The latched start holds if_x and vg_x at vdd
       through the operating point with .ic, so the bias is settled when they
       are let go. A third start at full supply holds the reference's gate
       lines at zero current, so only the start-up circuit can wake it.
     - powerup, all three starts at every corner, at most 1.32 us. Start 3
       begins with no current in ibias_tia and recovers.
   * - S2
     - medium
     - The IIP3 model holds terms for the transconductor and the TIA only.
       At slow_cold both switch pairs are off for tens of picoseconds at each
       crossing, and the signal then moves the transconductor's output node
       and the switching instant, a third-order term that no model row sees.
     - The model must take the quad's third-order term from a two-tone
       transient of the transconductor, running quad and TIA at each corner.
     - The model bench runs the whole circuit with two tones at every corner
       and reads the quad's own term as the difference between the complex
       product ratios of the IF current into the TIA and the RF current into
       the quad: +0.73, -1.74 and +2.17 dBm at tt, slow_cold and fast_hot
       (commit 1a7d6ab). It is the smallest intercept at slow_cold.

3. Changes since the plan
-------------------------

The blocks depart from the plan in the ways listed below. These changes have
not yet had a review of their own.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Block
     - Change
     - Reason
   * - tia
     - The first stage is a folded cascode, with the fold nodes near 0.23 V.
     - With simple NMOS loads the input pair sat in triode, because its
       drains were one NMOS V_GS above ground while its gates are at 0.30 V.
   * - tia
     - The output common-mode reference is a diode V_GS on the constant-gm
       current, divided 3:4, with a 1 pF bypass.
     - I*R of that current moved by a third over corners. On that current
       the diode's V_GS moves by under 10 mV.
   * - gm_inverter
     - gm is 14.2 mS a side at tt, not 16 mS, with most of it in the NMOS.
     - The PMOS gate sets the input capacitance, and 16 mS would leave less
       than 530 Ohm a pin at 1.5 GHz.
   * - bias_ref
     - R_ref is two R_F units in parallel.
     - R_ref and R_F are then the same structure, so gm*R_F is a ratio of
       like resistors.
   * - tia
     - The CMFB sense pair sees the midpoint of two 42 kOhm res_high_po
       units from if_p and if_m, each bypassed by 0.3 pF.
     - Sense devices on the outputs squared the differential swing into a
       common-mode error at the tones' beat (W1 below).
   * - tia
     - C_F and the input shunt are four equal MIM units a side, and the
       block is tia_core (first-stage CM loop on two pins) inside tia.
     - The kit's DRC limits a MIM plate to 40 um on its narrower side, and
       the local CM loop needs a break for its bench.
   * - gm_inverter
     - The NMOS gates are set by a replica half-inverter and a small
       amplifier that holds the reference copy's drain at the replica's
       level, with a switched start-up. The core brings the servo loop out.
     - The diode mirror saw V_GS while the main devices saw vdd - V_SG, so
       the current moved 27 % over the supply (W4 below).
   * - bias_ref
     - An amplifier holds the two branch drains of the beta multiplier
       equal, the mirrors are L = 4 um, and the start-up pulls pgate down.
     - The reference current itself rose 4.9 % over the supply at tt.
   * - lo_driver
     - LVT NMOS in stage 3 and the output stage, wider pull-ups, smaller
       enable pull-ups.
     - The gap with both switch pairs off at slow_cold (W2 below).

4. Review of the whole circuit on transistors
---------------------------------------------

A review of the whole circuit on transistors gave the cases W1 to W5 and
asked for a margin of the first stage's local CM loop (L1). Each case was
reproduced with a run of the project's own before it was mended. The figures
below are from ``signoff sim signoff/mixer.toml BENCH --corner CORNER`` on
2026-12-23. "Schematic" means that no block was drawn yet; "extracted" means
that the quad and the TIA were simulated from their extracted layouts
(capacitance only) and the other blocks from their schematics. The final runs
were made at commit 34a005a. Later commits change comments, benches and the
TIA's hierarchy, but no device.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case, as reproduced
     - Fix
     - Covered by, with the figures after the fix
   * - W1
     - high
     - two_tone (tones of -40 dBm available each at 1.505 and 1.5075 GHz,
       IM3 at 2.5 and 10 MHz, window 0.4 us to 1.2 us), schematic: IIP3
       -11.51, -13.05 and -9.35 dBm at tt, slow_cold and fast_hot, with
       12.3, 11.7 and 9.7 mV of output common mode at the 2.5 MHz beat.
     - The CMFB sense pair sees a resistive average of the outputs. On the
       schematic this gave -0.87, -4.21 and -6.10 dBm, with 0.17, 0.36 and
       0.08 mV at the beat. fast_hot then rose to -4.94 dBm with the
       transconductor's servo (W4), and to -0.74 dBm once the reference
       amplifier and the LO driver (W2) were added together. A larger coupling MIM (4 pF) gave
       -6.55 dBm at fast_hot and wider switches (72 um) -9.10 dBm, so both
       were set aside.
     - two_tone at every corner, extracted: -1.71, -3.83 and -0.74 dBm,
       beat 0.16, 0.37 and 0.05 mV. The row iip3_transistors now reads the
       model bench's whole-circuit run (window of one beat period): -1.73,
       -3.87 and -0.79 dBm (commit 1a7d6ab). Slope at slow_cold on
       the schematic: IM3 rose 16.2 dB from -46 to -40 dBm and 17.1 dB from
       -40 to -34 dBm, about 3:1. Gain at slow_cold 23.81 dB (mixer_tran,
       extracted), power 12.10 mW at tt.
   * - W2
     - medium
     - lo_driver_tran at slow_cold: rise 88.2 ps, fall 65.5 ps, both switch
       pairs off for 55.7 ps at each crossing once the driver's input bias
       has settled (the old bench read 44.5 ps before it settled).
     - Faster pull-downs and pull-ups, LVT NMOS in the last two stages, the
       duty trimmed again, and the bench measures over 80 ns to 90 ns.
     - lo_driver_tran with the drawn quad: gap 29.5 ps at slow_cold,
       10.6 ps at tt, 4.1 ps at fast_hot; duty 50.3 %, 51.0 % and 49.6 %.
       The rising edge is still the slower one at slow_cold (80.8 ps
       against 44.3 ps), so the case stays open in signoff/pending.
   * - W3
     - medium
     - tia_op, schematic: vcm_if - vcm_vg is 0.144, 0.117 and 0.189 V at
       tt, slow_cold and fast_hot, and the fold nodes sit at 0.23, 0.19 and
       0.30 V. The smallest V_DS over V_dsat is 0.07 V (sinks at fast_hot)
       and 0.08 V (fold devices at slow_cold).
     - None yet. vg_x stays at 0.296 V to 0.303 V over the corners, because
       vcm_if moves the other way.
     - tia_op at the three corners and the crossings. Open in
       signoff/pending.
   * - W4
     - low
     - mixer_tran at tt with the supply at 1.35 V and 1.65 V: 23.11 and
       24.70 dB (1.59 dB). gm_inverter_ac: 27 % more current a side at
       1.65 V.
     - Replica servo on the transconductor's NMOS gates (W4 itself), then an
       amplifier in the reference, whose own current had risen 4.9 %.
     - mixer_tran at tt, extracted: 23.72 and 24.01 dB (0.29 dB).
       gm_servo_loop margin 74.4, 72.2 and 83.1 degrees and gm_servo_startup
       at most 2.89 us; bias_ref_loop 85.1, 91.1 and 80.0 degrees and
       bias_ref_startup at most 2.70 us, at tt, slow_cold and fast_hot.
   * - W5
     - low
     - The quad's comment called its 2 pF coupling a few ohms at 1.5 GHz.
     - It is 53 Ohm. The size comments of the quad, the transconductor, the
       LO driver and the reference were rewritten from their benches. The
       TIA's current and margin comments were rewritten from tia_op at the
       three corners; its passive values were left as computed.
     - Reading of the cells.
   * - L1
     - medium
     - No run showed the margin of the first stage's local CM loop.
     - tia_core brings the loop out (xc, xc_gate) and tia_cm1_loop breaks it
       with Tian's injection, schematic. The return ratio at DC is negative,
       -91.5, -69.0 and -114.6 at tt, slow_cold and fast_hot. With the fold
       gates held, the rest of the circuit has a positive CM loop of its own
       (x falls, if_x and vg_x rise, the input pair's tail loses V_SD and
       current, the cascodes take more), so a phase margin cannot be read at
       this break.
     - Closed by W8 (section 6): tia_cm_step reads the loop's modes from a
       common-mode current step at every gain step, and the row
       tia_cm_damping holds them.


5. Routes and far blockers
--------------------------

The review of the whole circuit left two cases for the rest of the layout:
the routes between blocks carried no load (W6), and two blockers far from
the LO gave a lower intercept than the in-band tones (W7). The figures below
are from ``signoff run signoff/mixer.toml`` at commit cfa5426 and from
``make blocker`` at the same commit, both on 2026-12-23, with all five
blocks simulated from their extracted layouts (capacitance only) and the
route loads in place.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figures after the fix
   * - W6
     - medium
     - cells/mixer.spice carried no wire load between blocks, so lo_p and
       lo_m (1.5 GHz into four 48 um switch gates), out_p and out_m (RF
       current) and vg_p and vg_m were free, while every block's own wiring
       was extracted or estimated.
     - layout/floorplan.py places the five drawn blocks 10 um apart
       (301.4 x 431.5 um) and measures each route from pin to pin. Each
       route has a cw_* load in cells/mixer.spice at 0.1 fF/um: out_p and
       out_m 3.3 fF, lo_p and lo_m 4.9 fF, vg_p 10.3 fF, vg_m 8.6 fF,
       ibias_gm 5.0 fF and ibias_tia 11.5 fF (doc/floorplan.rst, generated).
     - lo_driver_tran on the drawn driver into the drawn quad with the
       route loads: rise 57.9, 80.9 and 49.1 ps, fall 35.6, 44.8 and
       32.9 ps, duty 50.48, 50.86 and 49.72 %, switch gap 9.6, 30.6 and
       3.2 ps at tt, slow_cold and fast_hot (inside the model bench).
       mixer_tran: gain 22.92, 22.32 and 23.15 dB. The slow_cold gap stays
       open as lo_rising_edge in signoff/pending.
   * - W7
     - medium
     - Blockers 55 and 105 MHz above the LO at -30 dBm available each put
       their IM3 on the 5 MHz IF at an intercept of -4.7 dBm at tt and
       -5.8 dBm at slow_cold (the review's probe), against -1.6 and
       -3.8 dBm in band. The model's block runs at that spacing, on the
       schematic, gave the transconductor +0.29 dBm and the TIA -1.55 dBm
       at tt.
     - Three attempts, each in doc/failures.rst section 7: the
       transconductor's PMOS gates fed from both outputs through
       res_high_po (kept), the vg shunt doubled (set aside), and C_F
       doubled to eight units a side, moving the R_F*C_F pole from about
       26 to 13 MHz (kept). A new bench, tb/blocker.sp (``make blocker``),
       and a new model row, iip3_oob.
     - iip3_oob in the model: +2.37, +1.29 and +1.30 dBm at tt, slow_cold
       and fast_hot (transconductor +6.03, +5.53 and +5.18 dBm, TIA
       +4.81, +3.34 and +3.58 dBm). make blocker on the whole circuit:
       -0.33, -1.20 and -1.41 dBm. The 0 dBm target on transistors is
       missed at every corner and stays open as iip3_oob_target in
       signoff/pending. In band, iip3_transistors is -0.17, -0.86 and
       +0.07 dBm, the gain 22.92, 22.32 and 23.15 dB and the power at tt
       12.35 mW, against -1.73, -3.87 and -0.79 dBm, 23.89, 23.81 and
       23.80 dB and 12.10 mW before the repair, when only the quad and
       the TIA were drawn (commit 34a005a).

6. Gain steps
-------------

The plan's gain steps in R_F (section 8.2 of the architecture) were reviewed
before they were built, and three cases were left for the design: the
input common mode moving with R_F (M1), the loop's margin as C_F grows (M2)
and the first stage's local CM loop (W8). The figures below are from
``signoff run signoff/mixer.toml`` inside ``.ci/run`` on a clean clone of
commit a858929 on 2026-12-24, with all five blocks simulated from their
extracted layouts and the TIA drawn with its step branches, and from ``make
steps`` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figures after the fix
   * - M1
     - high
     - With fixed sinks, R_F/4 cuts the split I_sink R_F from 0.144 V to
       0.036 V, so vg_x rises to about 0.41 V at tt and the switches lose
       about 0.1 V of overdrive at slow_cold.
     - One sink unit on nsink for every two R_F units, switched at its gate
       through a transmission gate, never in series. Each sink unit has a
       matched pfet_01v8_lvt source into drv_x, switched with it, because
       without it the CM loop let vcm_if fall to 0.391 V at step 2 at tt
       (doc/failures.rst 8.1).
     - tia_loop's operating point at every step: vcm_vg 0.306, 0.306 and
       0.306 V at tt, 0.301, 0.301 and 0.302 V at slow_cold, 0.300, 0.300
       and 0.299 V at fast_hot; the quad switch's gate drive over vg_x
       (vgs_sw_v) 1.194, 1.049 and 1.350 V at tt, slow_cold and fast_hot,
       the same within 1 mV at every step. The model's tia_bb gives vcm_vg
       0.306 V at every step at tt.
   * - M2
     - high
     - Stepping the vg shunt with C_F to hold the feedback factor leaves
       about 41 degrees at the lowest step.
     - The shunt stays 4.9 pF and the Miller capacitors step with the
       feedback factor (1.0, 1.6 and 2.27 pF). The step capacitors are
       switched on the drv_x side, because on the nulling side their
       switches barely conducted at slow_cold (doc/failures.rst 8.2). The
       nulling zero, 1/(2 pi C_c (R_z - 1/g_m2)), moves from about 310 to
       190 and 140 MHz (computed), in the left half-plane and above the
       loop's crossing.
     - tia_loop at every step: differential margin 62.2, 66.6 and
       70.7 degrees at tt, 63.8, 68.4 and 72.9 at slow_cold, 61.8, 66.0 and
       70.0 at fast_hot; common mode 83.5 to 98.2 degrees. Worst of 20
       mismatch samples at steps 1 and 2: 66.3 and 70.4 (tt), 68.0 and
       72.5 (slow_cold), 65.4 and 69.5 degrees (fast_hot). The unity-gain
       frequency stays within 5 % of the top step's at every corner (107,
       110 and 111 MHz at tt).
   * - W8
     - medium
     - The first stage's local CM loop has no stability figure, because its
       return ratio at the fold gates is negative at DC.
     - tb/tia_cm_step.sp steps a common-mode current into vg_p and vg_m
       with the LO parked, and the modes shared by xc and the TIA's common
       modes are fitted to the response. The row tia_cm_damping fails on a
       least damping ratio under 0.5, which steady ringing (0) and a
       right-half-plane pole (below 0) cannot pass. The drawn TIA first
       read 0.478 at fast_hot, and the sense bypasses were doubled
       (doc/failures.rst 8.3).
     - tia_cm_damping: 0.665, 0.655 and 0.655 at tt, 0.657, 0.648 and
       0.646 at slow_cold, 0.704, 0.692 and 0.688 at fast_hot, at steps 0,
       1 and 2.

The whole circuit at each step (``make steps``, tb/mixer_steps.sp) gives
step sizes of -5.91, -5.90 and -5.92 dB at step 1 and -11.87, -11.87 and
-11.88 dB at step 2 at tt, slow_cold and fast_hot, and the model stays within
0.07 dB of it at every step. The review's estimate of 0.09 dB for a switch at
1 % of its branch holds: the step switches are 0.8 % of their branches at
slow_cold, and the steps fall short of nominal by 0.1 to 0.2 dB. The TIA's
transimpedance through Z_bb shows the same shortfall (the model's -5.94 and
-11.92 dB at tt), so it lies in the TIA and not in the RF side.

7. Fully drawn core and the I/Q pair
------------------------------------

The review of the fully drawn core and of the plan for the I/Q pair left four
repairs of the single path (W9 to W12) and six cases for the I/Q pair (M6 to
M11). Unless an entry says otherwise, the figures below are from
``signoff run signoff/mixer_iq.toml`` at commit 35bd106 (2026-12-24), with
the reference and the transconductor simulated from their extracted layouts
and quad_iq, lo_quadrature and tia_iq from their schematics with estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, with the figures after the fix
   * - W9
     - medium
     - The reference's loop, the transconductor's servo, both blocks'
       start-ups and the TIA's escape from its latched state had benches
       but no row, so CI did not run them.
     - Rows of the project's own in signoff/mixer.toml at every corner. The
       two loop benches break the drawn blocks in a core built from their
       extracted netlists (tb/loop_break.py, doc/failures.rst 5.7).
     - ref_loop_pm, gm_servo_pm (at least 55 degrees), six start-up rows
       and tia_escape (at most 10 us). At slow_cold, extracted: servo loop
       70.6 degrees, reference loop 89.5 degrees, start-ups 2.81 us and
       2.97 us at worst, escape 0.05 us (signoff sim, 2026-12-24). All met
       in ``signoff run signoff/mixer.toml`` at commit 801bffc.
   * - W10
     - medium
     - doc/crossings.rst predated the last changes, and the whole circuit's
       in-band IIP3 at fast_hot with 1.35 V was its lowest figure.
     - ``make crossings`` again, with every block extracted, each gain
       step, and the I/Q pair's shortest benches.
     - doc/crossings.rst, generated by ``make crossings`` (108 minutes,
       245 CPU-minutes, commits dea8a01 and 407bfe6). The lowest in-band
       IIP3 is -5.02 dBm at fast_hot with 1.35 V (the model's whole-circuit
       run; -4.83 dBm from two_tone). Its terms there are +5.47 dBm for the
       transconductor into a held quad, -1.05 dBm for the TIA and -3.38 dBm
       for the quad, whose input current already carries the products:
       from 1.65 to 1.35 V the quad's share falls 6.6 dB and the
       transconductor's output current in the running circuit 3.8 dB, so
       it is the transconductor's output node as the running quad loads it
       that binds. Missed at a crossing: power 14.25 mW at fast_hot with
       1.35 V (the row binds at tt only), and the first lo_quadrature's
       rows, since replaced.
   * - W11
     - medium
     - The model's out-of-band IIP3 had no term for the quad and read 2.5
       to 2.7 dB above the whole-circuit blocker run.
     - The quad's term from a block run at the blockers' spacing
       (model/decks/quad_blocker.sp, doc/failures.rst 7.5), and ``make
       blocker`` prints the model less the whole circuit at each corner.
     - Model -0.91, -2.13 and -1.34 dBm against the whole circuit's -0.74,
       -1.85 and -1.68 dBm at tt, slow_cold and fast_hot, within 0.34 dB
       (every block extracted, 2026-12-24).
   * - W12
     - low
     - ``make run`` printed nothing for about 13 minutes.
     - ``make run`` says what it runs and that one run takes about 8
       minutes (450 s of CPU at tt, extracted); ``make quick`` runs the
       same bench on the schematics in about 2 minutes (70 s at tt).
     - The README's commands.
   * - M6
     - high
     - The whole I/Q circuit twice a corner would not fit CI.
     - It runs once a corner inside the I/Q model's bench
       (model/characterise_iq.py), which prints the transistor figures
       beside the model's, and the rows read those. The offset benches and
       mixer_tran end where their waveforms show them settled (the offset
       reads the same to 0.1 uV over 1 to 2 us and 4 to 5 us). The runs
       under mismatch that do not fit run in ``make iq``.
     - One whole I/Q run takes 339 s of CPU at tt. The CI time is in the
       README.
   * - M7
     - high
     - Pulse samples and R_on spread alone would miss the TIAs' share of
       the I/Q gain error.
     - model/iq_mismatch.py takes each sample's pulse widths and timing,
       the RF path through each held phase and both TIAs at 5 MHz from
       block runs, and combines them in the model's balance equations,
       which are tested on known spreads.
     - ``make iq``; the pulse-width spread of lo_quadrature dominates
       (signoff/pending, iq_mismatch_balance).
   * - M8
     - medium
     - The I/Q pair's power was over 21 mW and the work order named no
       step.
     - Power rows at every step, and rows for lo_quadrature (7.0 mW) and
       each TIA (2.9 mA).
     - 22.15, 22.51 and 23.22 mW at steps 0, 1 and 2 at tt (model_iq);
       lo_quadrature 8.94 mW and each TIA 3.20 mA, all over and listed in
       signoff/pending.
   * - M9
     - medium
     - 25 % commutation and four switch gaps leave about 18.6 dB at
       slow_cold with the single path's R_F.
     - R_F of 2.41 kOhm around the same tia_ota, with sinks, C_F and
       Miller capacitors to match, and every TIA row of its own.
     - I and Q gain 22.46, 21.54 and 22.70 dB at tt, slow_cold and
       fast_hot. I/Q TIA rows in signoff/mixer_iq.toml at every step.
   * - M10
     - medium
     - Read at +5 MHz of I + jQ, a correct circuit fails and a swapped one
       passes.
     - Image rejection is the +5 MHz bin of I - jQ over the -5 MHz bin,
       negative on the wrong side, tested on synthetic I and Q in both
       orders (tests/test_measure_iq.py).
     - image_rejection: 123.6, 94.9 and 130.1 dB nominal at tt,
       slow_cold and fast_hot.
   * - M11
     - low
     - The pulse rows gave no level and bounded the width too tightly.
     - Widths at mid-rail within 25 +- 1 %, the overlap at vg_x + V_th
       printed, the I less Q width within +-2.4 ps, and a planted skew
       (tests/faults/lo_quadrature_skew.patch) caught by that row.
     - Widths 24.81, 25.11 to 25.16 and 24.39 to 24.40 % at tt, slow_cold
       and fast_hot; overlap -13.5, -36.7 and -5.2 ps (schematic,
       lo_quadrature's third attempt).
