.. ==============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each failure met while the blocks were designed and joined is kept below with
its cause and its fix. Figures are from the schematic unless the entry says
otherwise.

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

1.8 IIP3 of -11.5 dBm at tt and -13.1 dBm at slow_cold
    Cause: the CMFB sense devices sat on if_p and if_m at about 0.15 V of
    overdrive and squared the differential swing into a common-mode error at
    the tones' beat (12.3 mV at 2.5 MHz at tt). vg_x followed through R_F and
    modulated the switches' overdrive. Found with two_tone at the three
    corners.
    Fix: both sense devices now see the midpoint of two 42 kOhm res_high_po
    units, each bypassed by 0.3 pF. The beat fell to 0.17 mV and IIP3 rose to
    -0.9 dBm at tt and -4.2 dBm at slow_cold.

1.9 IIP3 of -6.1 dBm at fast_hot after the CMFB repair
    Cause: with a linear stand-in for the transconductor (a run outside the
    project) the rest of the circuit gave -2.9 dBm, so about half of the
    third-order product came from the transconductor at 70 C.
    Tried: a 4 pF coupling MIM gave -6.55 dBm and 72 um switches -9.10 dBm
    (two_tone at fast_hot, schematic), so both were set aside.
    Fix: the transconductor's replica servo (2.3) brought fast_hot to
    -4.94 dBm. With the reference amplifier (2.8) and the LO driver's faster
    stages (3.7) added together, it reached -0.74 dBm, extracted. Their
    shares were not run apart.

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
    diode at V_GS. gm_inverter_ac showed 27 % more current per side at
    1.65 V than at 1.35 V, and mixer_tran 1.59 dB more gain.
    Fix: a replica half-inverter at the main current density and a small
    amplifier that holds the reference copy's drain at the replica's level.
    The spread fell to 0.62 dB. The rest comes from the reference itself.

2.4 Servo dead at slow_cold
    Cause: with a PMOS tail gated by the replica and an NMOS follower from
    ibias, a starved replica capped the pair's V_SG, and ngate stopped near
    0.6 V (0.13 mA against 1.69 mA after 10 us).
    Fix: a resistor tail and a switched start-up (detector, weak pull-down,
    PMOS pull-up).

2.5 Slow servo start from a held-low gate
    Cause: a 2/1 amplifier pair took 4 us to 5 us to settle at tt.
    Fix: an 8/0.5 pair, 1.14 us.

2.6 Start-up left on in normal operation
    Cause: a 0.42/8 pull-down passed about 7 uA, so the detector never
    released the pull-up, and the transconductor drew 2.61 mA at tt.
    Fix: l = 15 and a 2/0.35 detector, 2.3 uA. At l = 20 the slow_cold
    operating point with no supply failed, so the cell comment keeps l = 15.

2.7 Servo margin 57.5 degrees at ss, 0 C, 1.65 V
    Cause: a 2 pF gate capacitor left the pole of the amplifier's output too
    close to the loop's unity gain.
    Fix: 3 pF, 67.5 degrees.

2.8 Gain still 0.62 dB apart over the supply
    Cause: the constant-gm current itself rose 4.9 % from 1.35 V to 1.65 V
    at tt, because the output side of the PMOS mirror and the K = 4 NMOS,
    in weak inversion, see drains that follow vdd. Doubling every mirror's
    W and L left 2.9 % (0.52 dB), and a plain cascode on the K = 4 device
    starved the reference at 1.35 V.
    Fix: an amplifier that holds the two branch drains equal, 0.29 dB.

2.9 Reference stalled at slow_cold with the amplifier
    Cause: the old injector pulled pgate into ngate, and the core settled in
    a weak state with the amplifier's tail nearly off (start_us 19.0).
    Fix: the injector pulls pgate to vss, 1.49 us.

2.10 Positive loop around the reference amplifier
    Cause: the Miller capacitor sat on the amplifier's side of the loop
    break, which left a right-half-plane pole in the loop gain.
    Fix: the capacitor runs from pgate to the amplifier's inner node.

2.11 Reference loop margin 13.6 degrees, then a slew-limited start
    Cause: no compensation, then 2.45 pF with a 0.74 uA tail, which slewed
    at 0.3 V/us (start_us 2.96 at tt).
    Fix: a 31 kOhm nulling resistor and a 3.45 uA tail, 85, 91 and 80
    degrees at tt, slow_cold and fast_hot, and 0.86 us at tt.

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

3.7 Both switch pairs off for 56 ps at slow_cold
    Cause: the phases crossed at 0.42 vdd while the switches conduct only
    above vg_x + V_th (1.00 V). The bench had read 44.5 ps because it
    measured before the driver's input bias settled (about 20 ns).
    Fix: LVT NMOS and wider devices in the last stages, the duty trimmed
    again, and the bench measures over 80 ns to 90 ns. The gap is 29.5 ps.
    The rest is listed as open.

3.8 LVT output PMOS too slow
    Cause: pfet_01v8_lvt at L = 0.35 um has 2.3 times the gate capacitance
    per um. At 55 um the slow_cold duty went to 54.3 % and the tt rise to
    89 ps.
    Fix: LVT NMOS in stage 3 and the output instead, with the output PMOS
    kept a pfet_01v8.

3.9 Duty too sensitive to the corner with a long stage-2 pull-up
    Cause: at 12/0.2 the slow_cold duty fell to 44.1 % while tt fell to
    49.0 %.
    Fix: L = 0.15 kept.

3.10 Duty spread of 0.60 points over mismatch at slow_cold
    Cause: the stage-2 pull-up, the stage-1 NMOS and the stage-3 PMOS,
    found by a 10 mV gate offset on each device scaled by the kit's V_th
    mismatch.
    Fix: resized, 0.43 points over 20 samples.

4. Layout
---------

4.1 quad_ron void on the extracted quad
    Cause: the bench read the overdrive from @m.xquad.xsw_ap, a name that
    extraction renumbers, and the ngspice error voided every corner.
    Fix: a lone switch in the bench, biased like sw_ap, reports the
    overdrive (0.349 V at slow_cold).

4.2 PMOS gate contact too close to its diffusion
    Cause: a strap gap of 0.15 um put the contact 0.23 um from p-diffusion,
    under Magic's 0.235 um.
    Fix: a 0.16 um strap gap.

4.3 LO gate load 1.1 fF apart between the phases
    Cause: the shorted dummy's gate sits beside the outer (lo_p) switches.
    Moving the substrate ring changed it by 0.4 fF at most, so the row order
    was kept and the 0.7 % imbalance stands.

4.4 TIA row rail reached vdd only through the n-well
    Cause: the vdd spines sat outside one row's rail, and LVS reported that
    the rail reached its net only through the well.
    Fix: the spines moved in to x = +-44 um.

4.5 Whole-circuit runs ten times slower with the TIA drawn
    Cause: the extraction gives one device a finger, about 450 transistors
    in the TIA against 45 instances in the schematic. With nine runs at once
    on eight cores, mixer_tran took 11 to 12 minutes at a corner and
    two_tone 17, against 80 s for mixer_tran on the schematic alone.
    Fix: none. The whole-circuit benches run in parallel in CI.

4.6 The reference's planted faults no longer caught once it was drawn
    Cause: both slips (one R_ref unit left out, the start-up detector on the
    wrong gate line) were patches of the reference's schematic, which no
    bench simulates once the reference runs from its extracted layout.
    Fix: each patch now plants the same slip in the reference's schematic
    and in its drawing (layout/bias_ref.py) alike, so the extracted netlist
    carries it; both patched copies still pass LVS with the slip in place.

4.7 Start-up probe void on the extracted reference
    Cause: bias_ref_dc read the start-up current from a device name
    (xms3), which extraction renumbers, so every corner failed.
    Fix: the bench reads the average voltage of the kick node from 18 us to
    20 us (0.020 V at tt, extracted), which a start-up left on lifts.

4.8 Whole-circuit runs timed out with every block extracted
    Cause: with all five blocks extracted the whole circuit holds about
    745 transistors, and an 800 ns run takes 160,000 steps of 5 ps.
    mixer_tran passed signoff's default time-out of 30 minutes in the
    first full run, with the other benches running beside it on eight
    cores.
    Fix: the whole-circuit decks solve with KLU, which gave the same
    waveforms within 0.2 uV over the first 60 ns of mixer_tran at tt and
    ran about 30 % faster (101 s against 143 s for those 60 ns, one
    thread, no other load), and the long benches get 60 minutes (blocker
    120) in signoff/mixer.toml. No window or step was shortened.

4.9 Device probes void once the transconductor was drawn
    Cause: rf_noise in the model and gm_inverter_ac read the
    transconductor's current from device names, which extraction renames.
    Fix: both read the current of a supply ammeter in series with the
    transconductor's vdd (2.256 mA at tt, extracted).

4.10 CI over its core-minute budget with every block extracted
    Cause: .ci/run on a clean clone at commit c3682e8 took 27 min 51 s of
    wall time on eight cores but 197.8 core-minutes of user time, over the
    budget of about 180 that keeps CI within two hours on two cores. The
    six 800 ns whole-circuit runs (mixer_tran and the model's whole
    two-tone run, three corners each) took about 22 minutes of one core
    each, about two thirds of it, by their files' times; tia_loop's 63 AC
    runs and the transconductor's six two-tone runs came next.
    Fix: the AC decks (tia_loop, and rf_path and tia_bb in the model) solve
    with KLU too. At tt, one thread each, tia_loop fell from 26.3 s to
    10.9 s with the same margins to 0.001 degree, rf_path from 47.6 s to
    32.0 s and tia_bb from 42.1 s to 17.5 s with every printed figure the
    same to six digits. The transconductor's two-tone deck gained only 4 %
    (316 s against 305 s), lo_driver_tran nothing, and both were left
    alone. The noise decks stay without KLU, which breaks .noise.
    Not fixed in full: .ci/run on a clean clone at commit 9a90ad9 took
    26 min 37 s of wall time and 189.7 core-minutes of user time, and at
    commit 420434e, which runs the same simulations, 24 min 39 s and
    180.6 core-minutes, and at commit 9cf4037 (the same simulations, with
    the lock compared) 23 min 33 s and 165.4 core-minutes. The spread
    between runs is about 15 %, and CI sits near the budget's edge. The
    next saving found was the transconductor's two-tone decks, which
    carried the whole extracted reference through their 600 ns at 2 ps.

4.11 CI's budget with the gain steps
    Cause: the gain steps add the TIA's loop runs at two more steps (126
    more AC runs with the mismatch samples), the common-mode step runs and
    the model's TIA decks at two more steps.
    Fix: the transconductor's two-tone decks take ibias_gm from a current
    source at the reference's own output for that corner, read first by an
    operating point of the reference into the same load (model/decks/
    gm_bias.sp). At tt, extracted, the in-band run fell from 255 s to
    158 s of one core and the far one from 173 s to 104 s, with the
    transconductor's intercepts within 0.005 dB. mixer_tran and the model's
    whole two-tone run now measure from 200 ns instead of 400 ns over the
    same 400 ns window, because the runs start from their operating point
    and are settled by then: at tt, extracted, the gain over 200 to 400 ns
    and 400 to 600 ns agrees within 0.001 dB, and the two-tone IIP3 read
    from 200 ns is within 0.005 dB of that read from 400 ns.
    Not fixed: .ci/run on a clean clone of commit c32eedf (eight cores,
    a copy of shared beside it, make steps still running on three cores
    for its first 13 minutes) took 45 min 7 s of wall time and 309.8
    core-minutes of user time, against about 180, and passed. A clean clone
    of commit 8b22ece (the same simulations, nothing beside it, an idle
    machine) took 47 min 45 s and 346.7 core-minutes, and passed. The drawn
    TIA made every whole-circuit run slower: the first 40 ns of mixer_tran
    at tt took 137 s of one core on an idle machine, against 63 s with the
    TIA before the steps, in the same number of iterations (24988 against
    24843), nearly all of it in device evaluation (103 s against 46 s).
    The extracted step switches, sources and sinks are 258 finger devices
    on the step gate lines, off at the top step; with them taken out of a
    copy of the netlist the 40 ns took 89 s. A first redraw with fewer,
    wider fingers (4 and 8 for the branch switches, 4 for the Miller
    switches and the sources) broke Magic's tap-distance rules (LU.2 and
    LU.3) and LVS, and was set aside. ngspice's device bypass (.option
    bypass=1) cut the 40 ns to 92 s but moved the outputs by up to 2 mV in
    that window, and was not adopted without a whole comparison. At 309.8
    to 346.7 core-minutes a two-core machine would need 155 to 175 minutes,
    over CI's 120. The run folders' times put the benches of the specification's rows
    alone at about 220 core-minutes, so moving the gain steps' own rows out
    of CI would not be enough; the finger-count redraw, with taps kept
    within 15 um, is the next saving to try.
    Fix: the TIA was drawn again with fewer, wider fingers, 10 um to
    12.5 um for its larger devices against 5 um to 10 um before, with the
    tap rails where they were. Magic passes LU.2 and LU.3 and extracts 478
    transistors against 727, and the layout failures on the way are 4.12 to
    4.15. One tia_zt run at tt fell from 14.3 s to 5.4 s, and mixer_tran at
    tt at 10 ps from 599 s to 425 s of one core (both on a loaded machine).
    The whole-circuit transients (mixer_tran, mixer_steps and the model's
    whole two-tone run) now take steps of at most 10 ps instead of 5 ps.
    On the circuit of commit c32eedf at tt, with signoff's start-up lines
    (5.1), 10 ps gave mixer_tran's gain 0.0011 dB lower and its power
    0.0022 mW higher than 5 ps. The whole two-tone run at 2.5, 5, 7.5 and
    10 ps gave an IIP3 of -0.105, -0.079, -0.170 and -0.155 dBm and a gain
    within 0.0015 dB (the 7.5 ps run without those lines, which left the
    10 ps figures the same to five digits), so the IIP3 has a numerical
    spread of about 0.09 dB over the step and 10 ps sits within 0.05 dB of
    2.5 ps. .ci/run on a clean clone of commit a858929, with a copy of
    shared beside it and make steps (seven runs) and one more ngspice run
    going beside it for its whole length, took 45 min 6 s of wall time and
    183.6 core-minutes of user time, and passed. A clean clone of commit
    214491d (the same simulations, documents changed), with nothing beside
    it on an idle machine, took 19 min 19 s and 134.5 core-minutes, passed
    with the same figures in every row, and fits both budgets.

4.16 CI's budget with the I/Q pair
    Cause: the I/Q configuration added about 66 core-minutes to CI,
    against about 45 of headroom, and one whole I/Q start-up run took over
    14 minutes of one core at fast_hot.
    Fix: the offset benches end at 2 us (the offset reads the same to
    0.1 uV over 1 to 2 us and 4 to 5 us), mixer_tran and the whole I/Q run
    measure over 150 to 550 ns (within 0.0002 dB of 200 to 600 ns at
    slow_cold), and the I/Q loops and balance under mismatch and the I/Q
    start-up run in make iq. .ci/run on a clean clone of commit f94c9ff took
    25 min 55 s and 168.6 core-minutes.

4.12 Rail spine on a Miller step capacitor after the finger redraw
    Cause: with fewer, wider fingers rows B and C of the TIA grew narrower,
    so the step Miller capacitors, placed from row C's right edge, moved
    onto the vdd spine at x = +-44 um, and row C's rail no longer reached
    that spine. LVS found vdd shorted to drv_m.
    Fix: the vdd spines stand at +-32 um (rows B to C) and +-44 um (rows B
    to G, beside row C), and the step capacitors start beyond the outermost
    rail spine.

4.13 cs spine off its rail after the finger redraw
    Cause: the cs spine at x = +-40 um no longer landed on row A's narrower
    cs rail.
    Fix: the spine moved to +-34 um, where nothing else crosses it.

4.14 Odd finger count on a mirrored device with its source off the rail
    Cause: the Miller step switches at five fingers put a drain on the outer
    stripe, so the mirrored copy's source riser landed on an inner source
    and crossed the drain strap (drv_m shorted to s2 in LVS).
    Fix: six fingers, and layout/tia.py refuses a mirrored device with an
    odd finger count above one whose source is off the rail.

4.15 Gate and drain risers overlapping on a narrow device
    Cause: the CMFB sense and reference devices at three fingers are
    2.66 um wide, so the gate riser at a quarter of the width and the drain
    riser at its middle overlapped on met2 (if_cm shorted to na, vref to
    nb).
    Fix: the gate riser sits at 0.2 and the drain riser at 0.7 of those
    four devices' width, and at 0.6 on the Miller step switches.

5. Benches
----------

5.1 Plain ngspice and signoff disagreed by 15 % on a device current
    Cause: signoff's ngspice start-up sets ngbehavior=hsa.
    Fix: any run by hand takes the same start-up lines.

5.2 Figures lost between analyses in a .control section
    Cause: each analysis starts a new plot, so earlier vectors go out of
    scope.
    Fix: values are kept in set variables or named by plot, and every
    whole-circuit bench writes its vectors to a file for tb/measure.py.

5.3 A loop bench on an inner subcircuit got no cells
    Cause: signoff sim supplies a cell only when the deck instantiates it by
    its listed name, so a deck with gm_inverter_core alone failed.
    Fix: tb/gm_servo_loop.sp carries a closed copy of gm_inverter beside the
    broken core, which also shows that the break keeps the operating point.

5.4 Current ringing in the reference's benches
    Cause: with trapezoidal integration the sensed currents alternated
    between 35.6 uA and 42.0 uA from step to step at slow_cold.
    Fix: gear integration in the two benches that sense those currents.

5.5 A planted CMFB slip no longer caught
    Cause: the slip (the CMFB mirror taken from the reference side) was a
    patch of the TIA's schematic, but once the TIA was drawn every bench
    simulated its extracted layout, so the patch changed nothing that ran.
    CI reported that no item of tia_cm_pm went from pass to fail.
    Fix: the same slip is planted in the TIA's drawing, where signoff's LVS
    of the TIA catches it, and the circuit fault of the downconverter's own
    configuration is now a start-up detector on the wrong gate line in the
    reference, which is still a schematic and which the startup row catches.

5.6 No margin from the first stage's local CM loop
    Cause: broken at the fold gates, the loop's return ratio is negative at
    DC (-91.5 at tt), because the rest of the circuit has a positive CM loop
    through if_x, vg_x and the input pair's tail.
    Fix: tia_cm1_loop still prints the signed ratio. The loop's stability
    is shown instead by tb/tia_cm_step.sp, which fits the modes of xc and
    the TIA's common modes after a common-mode current step into vg_x, at
    every gain step, and the row tia_cm_damping holds their least damping
    ratio at 0.5 or more (8.3).

5.7 Loop benches with no core to break on a drawn block
    Cause: bias_ref_loop and gm_servo_loop break their loops in the
    schematic's core subcircuits (bias_ref_core, gm_inverter_core). With the
    blocks drawn, the configuration supplies only their extracted top cells,
    and ngspice stopped on an unknown subcircuit, so the loops had no row.
    Fix: tb/loop_break.py builds the core from the extracted netlist by moving
    the drains of the schematic's drv devices onto a net of their own, and
    fails unless their total width matches the schematic's. At slow_cold
    the servo loop reads 70.6 degrees extracted against 79.9 on the
    schematic, and the reference's loop 89.5 degrees.

5.8 A model deck's own parameter hid the model's gain step
    Cause: model/decks/tia_iq_supply.sp set gain_step = 0 after the model's
    own .param line, so the later line won and every step read the top
    step's 3.196 mA at tt.
    Fix: the deck leaves gain_step to the model, as tia_bb does.

5.9 The I/Q model's RF deck found no quad
    Cause: rf_path holds the single path's quad and TIA as the held switch
    and the TIA input, and mixer_iq.toml listed neither.
    Fix: the I/Q configuration lists the drawn quad and TIA, extracted.

6. Model
--------

6.1 Transconductor intercept read 6.7 dB low
    Cause: the first transconductor two-tone deck put its tones 50 MHz apart
    to keep the run short. It gave an intercept of 0.82 V at the pins at tt
    (-0.02 dBm), a product slope of only 2.83:1 and a figure that moved with
    level. The same deck at the whole circuit's 2.5 MHz spacing gives 1.78 V
    with a 3.00:1 slope, and a 5 MHz spacing gave 1.41 V. The mechanism that
    makes the term depend on the spacing was not isolated.
    Fix: the deck uses the whole circuit's tones (1.505 GHz and 1.5075 GHz),
    at about 100 s of one core a corner instead of 14 s.

6.2 Two drive levels gave the same intercept
    Cause: a default .param in a deck's body came after the parameters that
    the model bench inserts, and overrode them.
    Fix: a parameter that the bench passes has no default in its deck.

6.3 Noise density missing after a swept .noise
    Cause: a swept .noise leaves its integrated-noise plot current, so the
    deck read no onoise_spectrum.
    Fix: the deck returns to the density plot before it reads it.

7. Linearity against far blockers
---------------------------------

Two blockers 55 and 105 MHz above the LO put their third-order product on
the 5 MHz IF. The figures in this section are the model's terms from its
block decks at that spacing (gm_two_tone at the 50 MHz beat, tia_two_tone
driven at the blocker IFs), on the schematic, referred to available power.
Before any repair the transconductor's term was +0.29 dBm and the TIA's
-1.55 dBm at tt, -3.74 dBm together. The target was 0 dBm at every corner
without losing an in-band row.

7.1 Transconductor's output common mode free at the beat
    Cause: the PMOS gates were fed from their own side's output through
    42 kOhm, so above the self-bias loop's bandwidth (about 8 MHz) the
    inverter outputs had no common-mode load, and the 50 MHz beat rode on
    both. An ideal 20 mS common-mode load on the outputs raised the term to
    +10.24 dBm, which located the cause.
    Fix (attempt 1, kept): each PMOS gate is fed from both outputs through
    two res_high_po of 1 x 11 um, so the feeds load the output common mode
    and leave the differential signal alone. The transconductor's term rose
    to +6.15, +4.92 and +4.44 dBm at tt, slow_cold and fast_hot, at a cost
    of 0.17 dB of gain at tt (feeds of 5.5 um gave +6.77 dBm but lost
    0.5 dB in the input divider, 22 um gave +4.81 dBm). The TIA's term
    stayed at -1.43, -2.61 and -1.51 dBm, so the sum reached only -2.13,
    -3.32 and -2.49 dBm.

7.2 TIA input swinging at the blocker IFs
    Cause: at 55 MHz the loop gain is small, and the vg shunt alone holds
    vg_p - vg_m.
    Attempt 2 (set aside): the vg shunt doubled to 9.8 pF. The TIA's term
    rose to +0.37 dBm at tt and the sum to -0.65, -0.91 and -1.83 dBm at
    tt, slow_cold and fast_hot, but the in-band term fell (sum -1.13 and
    -3.05 dBm at tt and slow_cold, against -0.63 and -2.26 before), and a
    larger shunt lowers the loop's feedback factor, which the gain steps of
    the plan keep fixed.

7.3 Blockers passed above the R_F*C_F pole
    Cause: with C_F at 3.4 pF a side the feedback network's pole sat near
    26 MHz, so the TIA's outputs still swung with the blockers (0.15 V at tt
    in the review's probe) and its nonlinearity acted on that swing.
    Fix (attempt 3, kept): C_F of eight units a side (6.8 pF), pole near
    13 MHz. With attempt 1, the model bench (signoff sim signoff/mixer.toml
    model --schematic) gives iip3_oob of +2.27, +0.90 and +1.42 dBm at tt,
    slow_cold and fast_hot, the in-band model IIP3 -0.66, -2.36 and
    -0.84 dBm, and the gain 23.28, 22.98 and 23.29 dB. The TIA loop's
    margins on the schematic fell to 65.6, 67.3 and 64.9 degrees
    (differential) and rose to 83.4, 88.6 and 80.0 degrees (common mode).

7.4 The whole circuit short of the target
    The blocker bench (make blocker, every block extracted, 2026-12-23)
    gives -0.33, -1.20 and -1.41 dBm at tt, slow_cold and fast_hot with
    attempts 1 and 3 in place, against the review's -4.7 and -5.8 dBm at
    tt and slow_cold, and the model bench's iip3_oob +2.37, +1.29 and
    +1.30 dBm in the same circuit (signoff run signoff/mixer.toml,
    2026-12-23). The model has no out-of-band term for the quad, and the
    bench refers the product through the gain at its 7.5 MHz wanted tone,
    which puts its figures 0.3 to 0.6 dB low. Not fixed: the 0 dBm target
    stays open in signoff/pending (iip3_oob_target). The next step would
    be a block run of the quad at the blocker spacing, to see whether its
    share or the transconductor's output swing at the beat binds.

7.5 The model's out-of-band figure above the whole circuit's
    Cause: with no term for the quad, the model's iip3_oob read 2.5 to
    2.7 dB above the whole-circuit blocker run, optimistic where the far
    blocker figure is weakest.
    Fix: model/decks/quad_blocker.sp runs the drawn quad and LO driver into
    the TIA, driven by a linear Norton source with the transconductor's
    output admittance, and the quad's term is the product it adds to the
    current it converts. The IF current is read as the quad's own Norton
    current (i_if + v_g/Z_bb), because read from i_if alone it also carries
    the TIA's own product on vg_x, which the TIA's term already counts, and
    the quad's term read 2.4 dB low (+0.20 against +2.55 dBm at tt). A first
    cut at a 20 ps step read -5.7 dBm, and 10 ps is within 0.1 dB of 5 and
    2.5 ps. The model now gives -0.91, -2.13 and -1.34 dBm at tt, slow_cold
    and fast_hot, and make blocker on the same circuit -0.74, -1.85 and
    -1.68 dBm, within 0.17, 0.28 and 0.34 dB (every block extracted,
    2026-12-24).


8. Gain steps
-------------

The TIA's R_F, C_F, sinks and Miller capacitors step together with the two
step pins. The figures below are from tia_op and tia_loop on the schematic
(``signoff sim signoff/mixer.toml BENCH --schematic --at
gain_step=0,1,2``), 2026-12-24.

8.1 Step sinks pulled both common modes down
    Cause: the added sink units draw their current through R_F from the
    output stage, and the CM loop, with about 15 dB of gain, let vcm_if fall
    from 0.447 V to 0.428 V at step 1 and 0.391 V at step 2 at tt, with
    vcm_vg following to 0.248 V. The split stayed 0.144 V.
    Fix: a matched pfet_01v8_lvt source from ibias feeds drv_x for each sink
    unit, switched at its gate with the sink. vcm_vg now stays within 4 mV
    of the top step's at every step and corner (0.303, 0.304 and 0.307 V at
    tt, 0.299 to 0.303 V at slow_cold, 0.296 to 0.300 V at fast_hot).

8.2 Step Miller capacitors that did not switch at slow_cold
    Cause: the first step Miller capacitors were switched on the nulling
    side, whose DC level is the second stage's V_GS (0.64 V at slow_cold),
    so a switch with its gate at 1.35 V had 0.71 V of V_GS and an R_on of
    2.8 kOhm at 60 um. The loop's unity-gain frequency rose with the step
    (94, 118 and 133 MHz at slow_cold with 20 um switches) and the
    differential margin at step 2 fell to 60.8 degrees.
    Fix: each step capacitor is switched on the drv_x side (0.42 V at
    slow_cold), where the same switch has 44 Ohm. The unity-gain frequency
    now stays at 94, 92 and 92 MHz at slow_cold and 122, 122 and 123 MHz at
    tt, and the differential margin rises with the step (66.1, 71.1 and
    75.9 degrees at slow_cold). The drv_x swing moves that R_on, but it
    sits in series with the capacitor's 53 kOhm at 5 MHz.

8.3 Common-mode ringing at fast_hot on the drawn TIA
    Cause: with the step devices drawn, a common-mode current step into
    vg_p and vg_m (tia_cm_step, extracted) rang at 42 MHz at fast_hot with
    a damping ratio of 0.478 at the top step, under the row's 0.5, and
    0.504 and 0.541 at steps 1 and 2 (0.54 to 0.62 at tt and slow_cold).
    The schematic gave 0.67 at fast_hot, so the drawn wiring took the rest.
    A 0.4 pF bypass across the first stage's sense resistors, in a trial
    on the extracted netlist, damped that mode to 0.71, which located it
    in the first stage's local CM loop; a larger bypass across the output
    average resistors gave only 0.50.
    Fix: the sense bypasses are 14 um units (0.4 pF). The least damping
    ratio is now 0.66, 0.65 and 0.69 at tt, slow_cold and fast_hot over
    the three steps, and the CMFB loop's margin rose from 71.3 to
    85.8 degrees at tt. The bypasses load the Miller nodes, so the
    differential margin at the top step fell from 64.1 to 61.3 degrees at
    tt, 65.7 to 62.9 at slow_cold and 63.5 to 61.0 at fast_hot (tia_loop,
    extracted).

8.4 Lower steps measured before vg_x had settled at slow_cold
    Cause: when a step pin rises, the branch's C_F, charged to if_x's level
    at its far end, joins vg_x and lifts its common mode by 60 to 80 mV.
    mixer_steps gives each lower step 100 ns before its window, which is
    enough at tt, but at slow_cold vg_x takes about 400 ns to settle, and
    the two halves of the step-2 window read 10.40 and 10.46 dB (make steps,
    every block extracted, 2026-12-24).
    Fix: none yet. The step sizes at slow_cold (-5.91 and -11.87 dB) read up
    to 0.06 dB low, inside the rows' 0.3 dB. A longer settling time in
    mixer_steps, or a branch node precharged to vg_x's level while its
    switch is off, would remove it.


9. I/Q pair
-----------

The figures below are from the schematics of lo_quadrature, quad_iq and
tia_iq, with the reference and the transconductor extracted where the whole
I/Q circuit ran.

9.1 lo_quadrature's pulses too wide and dead at slow_cold (three attempts)
    Cause: the first attempt combined the latches' outputs in a NAND2 and an
    inverter per phase. The width is T/4 plus the difference of the falling
    and rising delays, and those moved from 24.0 % at slow_cold to 31.3 % at
    tt, because pfet_01v8 does not track the lvt NMOS (its strength over the
    NMOS's is 0.33 at tt, 0.24 at slow_cold and 0.39 at fast_hot). The
    second attempt took both edges of each pulse from one 3 GHz clock half
    through a NAND3 and a NAND2 driver, which gave 24.55 % at tt and
    25.70 % at fast_hot, but the three-device stack into the driver was too
    slow for the 130 ps clock half at slow_cold, where lo_0 peaked at
    0.46 V.
    Fix: the third attempt drives each pulse through a small NAND3, an
    inverter with an lvt PMOS and a second inverter into the NAND2 driver,
    with the clock stage in lvt devices at the input inverters' ratio. The
    widths are 24.81, 25.11 to 25.16 and 24.39 % at tt, slow_cold and
    fast_hot, and I less Q is under 0.1 ps. Not fixed: 8.89 mW at tt against
    7.0, a 3 sigma I less Q of 6.66 ps over 30 samples at tt against 2.4,
    and no output pulse at 3.6 GHz at slow_cold (signoff/pending).

9.2 Divider stuck with both latch outputs equal
    Cause: C2MOS latches with keepers of 0.5 and 0.6/3 um settled with i_p
    equal to i_m near 1.1 V at slow_cold.
    Fix: keepers of 1.5/4 um and a start-up PMOS on lo_en that breaks the
    symmetric start.

9.3 The parked Q TIA's loop short of margin
    Cause: Miller capacitors scaled with the I/Q TIA's smaller C_F
    (0.81 pF) left the parked Q TIA at 56.5 degrees at fast_hot, because it
    sees only its shunt and the off switches and so has the largest
    feedback factor.
    Fix: the top step keeps 1.0 pF, and the step capacitors are smaller
    (0.40 and 0.59 pF). The I/Q TIA loops read 62.8 to 72.0 degrees over
    every step and corner (tia_iq_loop, commit 35bd106).

9.4 The I/Q TIA sized against an ideal bias
    Cause: with an ideal 50 uA the first fixtures put vg_x at 0.347 V and
    the split at 0.132 V at fast_hot, and the margins up to 3 degrees off.
    Fix: each fixture feeds its TIA from the reference.

9.5 tia_iq without its OTA
    Cause: signoff takes each cell's schematic file alone, so tia_iq.spice
    had no tia_ota.
    Fix: cells/tia_iq.spice includes cells/tia.spice. A deck with the
    extracted tia and the schematic tia_iq still simulates both.

9.6 The I/Q model 1.2 dB low at slow_cold
    Cause: the model first took the current of a gap between 25 % pulses as
    lost, which at slow_cold's 36.7 ps gap cost 1.80 dB, and read
    -1.195 dB against the whole I/Q circuit (model_iq, commit 35bd106).
    Fix: the gap's current is held on the coupling node and passes to the
    switch that turns on next, so it moves each pulse's window but keeps
    its width, and the gap costs cos(pi gap f_LO) as the quad's does. From
    the same runs the model then reads +0.13, +0.47 and +0.05 dB against
    the transistors at tt, slow_cold and fast_hot.

9.7 The I/Q TIAs over their current
    Cause: each I/Q TIA draws 3.20 mA at tt, because its OTA is the single
    path's, which alone draws about 3.1 mA. With lo_quadrature's 8.94 mW the
    I/Q pair takes 22.15 mW at tt against 21 mW.
    Fix: none yet. The cut belongs in tia_ota, which the drawn single-path
    TIA shares (signoff/pending).
