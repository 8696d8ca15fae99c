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
CORNER``, and ``signoff run --only spec`` for the mismatch samples).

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
     - The model, not built yet (listed as pending).
   * - R7
     - low
     - Typical R and C were kept in the slow_cold budget, which overstates
       the loop gain at 10 MHz.
     - Budgets carry R and C at each corner, the model takes the TIA's loop
       gain from its own AC run at each corner.
     - The model, not built yet (listed as pending).
   * - R8
     - low
     - With the LO running, the output carries the OTA offset times about 2.4.
     - Input pair sized so that the running offset at 3 sigma stays under a
       tenth of the swing.
     - The model's running offset, not built yet (listed as pending). The
       static offset is the offset row.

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
     - The model, not built yet (listed as pending with this rule).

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
