.. ==============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each failure met while the blocks were designed and joined is kept below with
its cause and its fix. Figures are from the schematic.

1. TIA
------

1.1 TIA common mode out of its window at the corners
    Cause: the output common-mode reference was 25 uA of the constant-gm
    current through 4.5 res_high_po units. That current goes as 1/(K' R^2),
    so I*R moved from 0.33 V (slow_cold) to 0.59 V (fast_hot) once the real
    bias_ref fed it, and mixer_tran, tia_loop and powerup printed no value
    there. Block benches with an ideal 50 uA source had not shown it.
    Fix: the reference is now the V_GS of an nfet_01v8_lvt diode on the same
    current, divided 3:4 by res_high_po. With the constant-gm current the
    diode's threshold and overdrive shifts cancel, and vref stays within
    0.441 V to 0.449 V over corners and supply.

1.2 CM phase margin fell to 60 degrees after the reference change
    Cause: the divider leaves 31 kOhm at vref, and the gate capacitance of
    the CMFB reference pair coupled the moving pair tail into it.
    Fix: a 1 pF MIM bypass on vref, which restored 83 to 92 degrees.

1.3 Input pair in triode
    Cause: simple NMOS loads held the pair drains at one nfet_01v8_lvt V_GS
    (0.67 V to 0.75 V) while the gates sit at 0.30 V, so the first stage
    gained about 3.
    Fix: a folded-cascode first stage with the fold nodes near 0.23 V.

1.4 Tail current doubled
    Cause: the PMOS mirror diode was re-fingered without rescaling the
    copies.
    Fix: every mirror ratio is kept in fingers of equal width.

1.5 CMFB pair out of saturation at slow_cold and fast_hot
    Cause: sense devices at 0.4 V overdrive over nfet_01v8 diodes.
    Fix: wider sense devices, lvt diodes and a wider mirror.

1.6 Output common mode 27 mV to 60 mV off its reference
    Cause: DIBL of the short PMOS loads turned the 8:1 load mirror into
    about 10:1, against a CM loop gain of about 14 dB.
    Fix: the CMFB diode width was set against the loads at their own V_SD.

1.7 Differential phase margin 61 degrees at fast_hot
    Cause: nulling resistor at about 1/gm2.
    Fix: 590 Ohm, which puts the zero in the left half plane (66 degrees).

2. Transconductor and reference
-------------------------------

2.1 gm target against the input impedance
    Cause: pfet_01v8_lvt at L = 0.35 um has a gm over gate capacitance of
    only about 4.6 GHz, so its gate sets the input capacitance, and 16 mS
    per side would leave about 470 Ohm per pin against the 530 Ohm needed.
    Fix: most of the gm moved to the NMOS and the PMOS cut to 45 um. The
    remaining shortfall (14.2 mS at tt) is carried by the gain margin.

2.2 Reference current moved 5 % over supply
    Cause: channel-length modulation of the core devices at L = 1 um.
    Fix: L = 2 um on the core and its mirrors (3 %).

2.3 Transconductor current moves 12 % over supply
    Cause: the L = 0.15 um mirror has its output at vdd - V_SG and its
    diode at V_GS.
    Fix: still open. A replica-biased mirror or a longer main device is the
    candidate.

3. LO driver and quad
---------------------

3.1 Driver dead at tt
    Cause: a 7 kOhm self-bias resistor loaded the input inverter with the
    antiphase swing, and a standard-threshold inverter at its trip point
    passed about 5 uA.
    Fix: about 55 kOhm of res_high_po and a larger lvt input inverter.

3.2 LO stalled after lo_en rose
    Cause: parking at the input nodes let the coupling capacitor recharge
    through 55 kOhm (27 ns).
    Fix: lo_en acts at the second and third stages, after the self-biased
    inverter.

3.3 55 % duty on lo_m with a NAND on one side and a NOR on the other
    Cause: the NOR's stacked PMOS is slow at ss, so the paths differ.
    Fix: the same NAND2 on both sides, lo_en on stage 2 (p) and stage 3 (m),
    idle inputs tied to vdd.

3.4 No toggling at slow_cold with 0.4 V of LO
    Cause: a standard-threshold input inverter in weak inversion has a gain
    of about 1 at 1.5 GHz.
    Fix: nfet_01v8_lvt and pfet_01v8_lvt in the input inverter.

3.5 Quad R_on of 43 Ohm at slow_cold
    Cause: only about 0.35 V of overdrive at ss, 1.35 V and 0 C with 40 um
    switches.
    Fix: 48 um in 8 fingers (35 Ohm).

3.6 Duty spread of 2.9 points over corners
    Cause: the stage-2 pull-up trim is 2.7 times stronger at ss than at tt.
    Fix: the duty is trimmed with both the stage-2 pull-up and the output
    pull-down (1.5 points).

4. Benches
----------

4.1 Plain ngspice and signoff disagreed by 15 % on a device current
    Cause: signoff's ngspice start-up sets ngbehavior=hsa.
    Fix: any run by hand takes the same start-up lines.

4.2 Figures lost between analyses in a .control section
    Cause: each analysis starts a new plot, so earlier vectors go out of
    scope.
    Fix: values are kept in set variables or named by plot, and every
    whole-circuit bench writes its vectors to a file for tb/measure.py.
