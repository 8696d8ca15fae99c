* ==============================================================================
* tia.spice    Two-stage Miller TIA with CMFB
* ==============================================================================

* ------------------------------------------------------------------------------
* OTA shared by the single path and the I/Q pair
* ------------------------------------------------------------------------------
* R_F, C_F, the input shunt and every part whose size follows R_F are in the
* wrappers, which reach the sink mirror, the step decode and the compensation
* nodes through the pins after xc_gate.
.subckt tia_ota vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m xc xc_gate
+ nsink x_p x_m s1 s1b s2 s2b

* ==============================================================================
* Bias
* ==============================================================================

* Mirrors from ibias
Xbias_diode  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=60   l=1    nf=5   as=17.4   ad=17.4   ps=120.6  pd=120.6  $ 50 uA from bias_ref, long L for mirror accuracy
Xtail        tail  ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=600  l=1    nf=50  as=174    ad=174    ps=1201   pd=1201   $ 0.52 mA at tt, V_DS 0.43 V over V_dsat at slow_cold
Xtop_p       x_p   ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=180  l=1    nf=15  as=52.2   ad=52.2   ps=360.6  pd=360.6   $ 0.16 mA cascode branch at tt
Xtop_m       x_m   ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=180  l=1    nf=15  as=52.2   ad=52.2   ps=360.6  pd=360.6   $ 0.16 mA cascode branch at tt
Xcm_tail     cs    ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=240  l=1    nf=20  as=69.6   ad=69.6   ps=480.6  pd=480.6   $ 0.20 mA CMFB tail at tt, V_DS 0.11 V over V_dsat at slow_cold
Xsink_feed   nsink ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=60   l=1    nf=5   as=17.4   ad=17.4   ps=120.6  pd=120.6  $ 50 uA into the sink diode
Xref_feed    vgs_ref ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=30   l=1    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58  $ 25 uA into the CM reference diode
Xcas_feed    vcasn ibias vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=30   l=1    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58  $ 25 uA into the cascode bias

* Output CM reference
* Fed from the constant-gm current, this diode's V_GS stays within 5 mV over
* process and temperature, where I*R alone would move by a third. A 3:4 divider
* brings it to 0.45 V and draws under 4 uA.
Xref_diode   vgs_ref vgs_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ moderate inversion, where Vth and V_ov shifts cancel
Xref_top     vgs_ref vref   vss  sky130_fd_pr__res_high_po  w=0.35 l=40  $ divider unit, about 42 kohm
Xref_bot1    vref    ref_1  vss  sky130_fd_pr__res_high_po  w=0.35 l=40  $ divider unit
Xref_bot2    ref_1   ref_2  vss  sky130_fd_pr__res_high_po  w=0.35 l=40  $ divider unit
Xref_bot3    ref_2   vss    vss  sky130_fd_pr__res_high_po  w=0.35 l=40  $ divider unit
Xref_bypass  vref    vss         sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, keeps the CMFB tail from moving vref through the pair's gates

* Cascode bias
Xcas_diode   vcasn vcasn cas_s vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5  nf=1   as=1.16   ad=1.16   ps=8.58   pd=8.58  $ 1/6 of a cascode at equal density
Xcas_r       cas_s vss   vss  sky130_fd_pr__res_high_po  w=1 l=27   $ 25 uA x 9.2 kohm, fold nodes at 0.19 V (slow_cold) to 0.30 V (fast_hot)

* Sink mirror reference
Xsink_diode  nsink nsink vss   vss  sky130_fd_pr__nfet_01v8     w=25   l=2    nf=2   as=7.25   ad=7.25   ps=50.58  pd=50.58  $ long L for low gm and low noise

* ==============================================================================
* First stage
* ==============================================================================

* Input pair
* Wells tied to the common source, to remove body effect and keep tail headroom
Xin_p        f_m   vg_p  tail  tail sky130_fd_pr__pfet_01v8_lvt w=400  l=0.35 nf=32  as=116    ad=116    ps=800.6  pd=800.6   $ 0.26 mA, gm1 3.4 mS at tt and 2.8 mS at slow_cold
Xin_m        f_p   vg_m  tail  tail sky130_fd_pr__pfet_01v8_lvt w=400  l=0.35 nf=32  as=116    ad=116    ps=800.6  pd=800.6   $ 0.26 mA, gm1 3.4 mS at tt and 2.8 mS at slow_cold

* Folded cascode
* The fold gates sit on the midpoint of x_p and x_m, so x sits at one V_GS and
* the drive devices carry twice the fold current. The capacitors across the
* sense resistors keep that local CM loop fast.
Xfold_p      f_p   xc_gate vss   vss  sky130_fd_pr__nfet_01v8_lvt w=96   l=0.5  nf=8   as=27.84  ad=27.84  ps=192.6  pd=192.6   $ 0.42 mA at tt, V_DS 0.08 V over V_dsat at slow_cold
Xfold_m      f_m   xc_gate vss   vss  sky130_fd_pr__nfet_01v8_lvt w=96   l=0.5  nf=8   as=27.84  ad=27.84  ps=192.6  pd=192.6   $ 0.42 mA at tt, V_DS 0.08 V over V_dsat at slow_cold
Xcas_p       x_p   vcasn f_p   vss  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.5  nf=4   as=6.96   ad=6.96   ps=48.58  pd=48.58   $ 0.16 mA at tt, V_DS 0.13 V over V_dsat at fast_hot
Xcas_m       x_m   vcasn f_m   vss  sky130_fd_pr__nfet_01v8_lvt w=24   l=0.5  nf=4   as=6.96   ad=6.96   ps=48.58  pd=48.58   $ 0.16 mA at tt, V_DS 0.13 V over V_dsat at fast_hot
Xsense_xp    x_p   xc    vss  sky130_fd_pr__res_high_po  w=1 l=55  $ 18 kohm, sets the first-stage DM gain
Xsense_xm    x_m   xc    vss  sky130_fd_pr__res_high_po  w=1 l=55  $ 18 kohm, sets the first-stage DM gain
Xbypass_xp   x_p   xc         sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, damping 0.71 against 0.48 with 0.2 pF at fast_hot (tia_cm_step)
Xbypass_xm   x_m   xc         sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF, damping 0.71 against 0.48 with 0.2 pF at fast_hot (tia_cm_step)

* ==============================================================================
* Second stage
* ==============================================================================

Xdrive_p     drv_p x_p   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=192  l=0.5  nf=16  as=55.68  ad=55.68  ps=384.6  pd=384.6   $ 0.90 mA, gm2 12.1 mS at tt and 10.3 mS at slow_cold, over the 7.9 mS that p2 needs
Xdrive_m     drv_m x_m   vss   vss  sky130_fd_pr__nfet_01v8_lvt w=192  l=0.5  nf=16  as=55.68  ad=55.68  ps=384.6  pd=384.6   $ 0.90 mA, gm2 12.1 mS at tt and 10.3 mS at slow_cold, over the 7.9 mS that p2 needs
Xpload_p     drv_p vcmfb vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=160  l=0.35 nf=16  as=46.4   ad=46.4   ps=320.6  pd=320.6  $ short L keeps the vcmfb pole high
Xpload_m     drv_m vcmfb vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=160  l=0.35 nf=16  as=46.4   ad=46.4   ps=320.6  pd=320.6  $ short L keeps the vcmfb pole high

* ==============================================================================
* Output CM feedback
* ==============================================================================

* The PMOS loads take all their current from this loop. With if_x at vdd the
* sense devices are off, so the loads turn off and the input sinks pull the TIA
* out of its second stable state.
Xcm_sense_p  na    if_cm cs    cs   sky130_fd_pr__pfet_01v8_lvt w=30   l=0.5  nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ 49 uA at tt
Xcm_sense_m  na    if_cm cs    cs   sky130_fd_pr__pfet_01v8_lvt w=30   l=0.5  nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ 49 uA at tt

* Output average
* The sense pair sees only the resistive midpoint of if_p and if_m, so the
* differential swing is not squared into a common-mode error at the beat.
Xcm_avg_p    if_p  if_cm vss  sky130_fd_pr__res_high_po  w=0.35 l=40  $ about 42 kohm
Xcm_avg_m    if_m  if_cm vss  sky130_fd_pr__res_high_po  w=0.35 l=40  $ about 42 kohm
Xcm_byp_p    if_p  if_cm       sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.3 pF
Xcm_byp_m    if_m  if_cm       sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.3 pF
Xcm_ref_p    nb    vref  cs    cs   sky130_fd_pr__pfet_01v8_lvt w=30   l=0.5  nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58  $ matches the sense devices
Xcm_ref_m    nb    vref  cs    cs   sky130_fd_pr__pfet_01v8_lvt w=30   l=0.5  nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58  $ matches the sense devices
Xcm_diode    na    na    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  nf=4   as=5.8    ad=5.8    ps=40.58  pd=40.58  $ 0.1 mA, lvt keeps the pair drains low
Xcm_rdiode   nb    nb    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  nf=4   as=5.8    ad=5.8    ps=40.58  pd=40.58  $ matches the sense-side drain voltage
Xcm_mirror   vcmfb na    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5  nf=4   as=5.8    ad=5.8    ps=40.58  pd=40.58  $ 1:1 into the load diode
Xcm_pdiode   vcmfb vcmfb vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=22   l=0.35 nf=4   as=6.38   ad=6.38   ps=44.58  pd=44.58  $ 0.1 mA, ratio to the loads set with their DIBL at 1 V V_SD

* ==============================================================================
* Step decode
* ==============================================================================

* An inverter pair a pin, so the pins are static CMOS levels in the vdd domain
* and both senses reach the switches.
Xstep1_in_n  s1b   step1 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xstep1_in_p  s1b   step1 vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1   as=0.58   ad=0.58   ps=4.58   pd=4.58
Xstep1_dr_n  s1    s1b   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   as=0.58   ad=0.58   ps=4.58   pd=4.58
Xstep1_dr_p  s1    s1b   vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2   as=1.16   ad=1.16   ps=8.58   pd=8.58
Xstep2_in_n  s2b   step2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xstep2_in_p  s2b   step2 vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1   as=0.58   ad=0.58   ps=4.58   pd=4.58
Xstep2_dr_n  s2    s2b   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1   as=0.58   ad=0.58   ps=4.58   pd=4.58
Xstep2_dr_p  s2    s2b   vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 nf=2   as=1.16   ad=1.16   ps=8.58   pd=8.58

.ends tia_ota

* ------------------------------------------------------------------------------
* Single path, with the first stage's CM loop brought out
* ------------------------------------------------------------------------------
* The stability bench reaches xc apart from xc_gate to break the local CM loop
* of the folded cascode. tia below joins them.
.subckt tia_core vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m xc xc_gate

xota  vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m xc xc_gate
+ nsink x_p x_m s1 s1b s2 s2b tia_ota

* ==============================================================================
* Sinks
* ==============================================================================

* Input DC sinks
Xsink_p      vg_p  nsink vss   vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ 79 uA at tt, V_DS 0.08 V over V_dsat at fast_hot
Xsink_m      vg_m  nsink vss   vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ 79 uA at tt, V_DS 0.08 V over V_dsat at fast_hot

* Step sinks
* One sink unit for every two R_F units, so vg_x sits I_sink*R_F below if_x at
* every step. Each unit is switched at its gate, because a series switch would
* take the sinks' last 0.07 V of headroom.
Xsink_p1     vg_p  gsink1 vss  vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ step 1 unit, as xsink_p
Xsink_m1     vg_m  gsink1 vss  vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ step 1 unit, as xsink_m
Xsink_p2a    vg_p  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ step 2 unit, as xsink_p
Xsink_p2b    vg_p  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ step 2 unit, as xsink_p
Xsink_m2a    vg_m  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ step 2 unit, as xsink_m
Xsink_m2b    vg_m  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=40   l=2    nf=4   as=11.6   ad=11.6   ps=80.58  pd=80.58   $ step 2 unit, as xsink_m

* Sink gate switches
* nsink sits near 0.75 V at slow_cold, too close to vdd for an NMOS pass
* device alone, so each gate line is fed through a transmission gate.
Xgs1_n       gsink1 s1    nsink vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs1_p       gsink1 s1b   nsink vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs1_off     gsink1 s1b   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs2_n       gsink2 s2    nsink vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs2_p       gsink2 s2b   nsink vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs2_off     gsink2 s2b   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58

* ==============================================================================
* Output stage parts that follow R_F
* ==============================================================================

* Step sources
* Each step's sinks draw their current through R_F from the output stage. A
* matched source a sink unit feeds it, so the CM loop does not have to, and
* if_x keeps its level at every step.
Xsrc_p1      drv_p gsrc1 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=90   l=1    nf=8   as=26.1   ad=26.1   ps=180.6  pd=180.6   $ 80 uA at tt against a sink unit's 79 uA
Xsrc_m1      drv_m gsrc1 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=90   l=1    nf=8   as=26.1   ad=26.1   ps=180.6  pd=180.6   $ 80 uA at tt against a sink unit's 79 uA
Xsrc_p2a     drv_p gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=90   l=1    nf=8   as=26.1   ad=26.1   ps=180.6  pd=180.6
Xsrc_p2b     drv_p gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=90   l=1    nf=8   as=26.1   ad=26.1   ps=180.6  pd=180.6
Xsrc_m2a     drv_m gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=90   l=1    nf=8   as=26.1   ad=26.1   ps=180.6  pd=180.6
Xsrc_m2b     drv_m gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=90   l=1    nf=8   as=26.1   ad=26.1   ps=180.6  pd=180.6

* Source gate switches
Xgc1_n       gsrc1 s1    ibias vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc1_p       gsrc1 s1b   ibias vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc1_off     gsrc1 s1    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc2_n       gsrc2 s2    ibias vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc2_p       gsrc2 s2b   ibias vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc2_off     gsrc2 s2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58

* Miller compensation
Xcomp_cp     drv_p comp_p      sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1.0 pF, loop f_u 82 MHz at tt
Xcomp_cm     drv_m comp_m      sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1.0 pF, loop f_u 82 MHz at tt
Xcomp_rp     comp_p x_p   vss  sky130_fd_pr__res_high_po  w=4 l=6   $ about 0.6 kohm, a left-half-plane zero near 3 f_u
Xcomp_rm     comp_m x_m   vss  sky130_fd_pr__res_high_po  w=4 l=6   $ about 0.6 kohm, a left-half-plane zero near 3 f_u

* Step Miller capacitors
* They follow the feedback factor C_F/(C_F + C_in) as C_F steps, so the loop's
* unity-gain frequency stays put. Each is switched on the drv_x side: the
* nulling side sits near 0.64 V at slow_cold, where a switch of any width
* barely conducts, and the drv_x swing moves an R_on that is tiny beside the
* capacitor's own impedance.
Xcomp_c1p    cm1_p comp_p      sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ 0.6 pF, f_u 122.4 MHz at tt against 122.1 at the top step
Xcomp_c1m    cm1_m comp_m      sky130_fd_pr__cap_mim_m3_1 w=17 l=17
Xcomp_c2p    cm2_p comp_p      sky130_fd_pr__cap_mim_m3_1 w=18 l=18  $ 0.67 pF more, f_u 123.2 MHz at tt
Xcomp_c2m    cm2_m comp_m      sky130_fd_pr__cap_mim_m3_1 w=18 l=18
Xcomp_s1p    cm1_p s1    drv_p vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6  $ R_on 42 ohm at slow_cold
Xcomp_s1m    cm1_m s1    drv_m vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6
Xcomp_s2p    cm2_p s2    drv_p vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6
Xcomp_s2m    cm2_m s2    drv_m vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6

* ==============================================================================
* Feedback network
* ==============================================================================

* R_F
Xrf_p1       if_p  vg_p  vss  sky130_fd_pr__res_high_po  w=1 l=10  $ two units in parallel, 1.81 kohm
Xrf_p2       if_p  vg_p  vss  sky130_fd_pr__res_high_po  w=1 l=10  $ two units in parallel, 1.81 kohm
Xrf_m1       if_m  vg_m  vss  sky130_fd_pr__res_high_po  w=1 l=10  $ two units in parallel, 1.81 kohm
Xrf_m2       if_m  vg_m  vss  sky130_fd_pr__res_high_po  w=1 l=10  $ two units in parallel, 1.81 kohm

* Step branches of R_F, two units for step 1 and four for step 2, each
* switched at its vg_x end where the switch carries no signal swing
Xrf_p3       if_p  rb1_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p4       if_p  rb1_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m3       if_m  rb1_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m4       if_m  rb1_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p5       if_p  rb2_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p6       if_p  rb2_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p7       if_p  rb2_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p8       if_p  rb2_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m5       if_m  rb2_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m6       if_m  rb2_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m7       if_m  rb2_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m8       if_m  rb2_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xsw1_p       rb1_p s1    vg_p  vss  sky130_fd_pr__nfet_01v8_lvt w=96   l=0.15 nf=8   as=27.84  ad=27.84  ps=192.6  pd=192.6   $ R_on 16.2 ohm at slow_cold, 0.8 % of its branch
Xsw1_m       rb1_m s1    vg_m  vss  sky130_fd_pr__nfet_01v8_lvt w=96   l=0.15 nf=8   as=27.84  ad=27.84  ps=192.6  pd=192.6   $ R_on 16.2 ohm at slow_cold, 0.8 % of its branch
Xsw2_p       rb2_p s2    vg_p  vss  sky130_fd_pr__nfet_01v8_lvt w=192  l=0.15 nf=16  as=55.68  ad=55.68  ps=384.6  pd=384.6   $ R_on 8.1 ohm at slow_cold, 0.8 % of its branch
Xsw2_m       rb2_m s2    vg_m  vss  sky130_fd_pr__nfet_01v8_lvt w=192  l=0.15 nf=16  as=55.68  ad=55.68  ps=384.6  pd=384.6   $ R_on 8.1 ohm at slow_cold, 0.8 % of its branch

* C_F and input shunt
* Each is built of equal units in parallel, because the kit's DRC flags a MIM
* plate whose narrower side is over 40 um.
Xcf_p1       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ 6.8 pF for the eight at tt, R_F*C_F pole near 13 MHz
Xcf_p2       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p3       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p4       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p5       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p6       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p7       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p8       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m1       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ 6.8 pF for the eight at tt, R_F*C_F pole near 13 MHz
Xcf_m2       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m3       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m4       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m5       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m6       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m7       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m8       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

* Step branches of C_F, beside their R_F units
Xcf_p9       if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 1, eight more units, the pole stays near 13 MHz
Xcf_p10      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p11      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p12      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p13      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p14      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p15      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p16      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p17      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 2, sixteen more units
Xcf_p18      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p19      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p20      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p21      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p22      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p23      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p24      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p25      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p26      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p27      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p28      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p29      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p30      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p31      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p32      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m9       if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 1, eight more units, the pole stays near 13 MHz
Xcf_m10      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m11      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m12      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m13      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m14      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m15      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m16      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m17      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 2, sixteen more units
Xcf_m18      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m19      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m20      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m21      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m22      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m23      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m24      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m25      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m26      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m27      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m28      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m29      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m30      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m31      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m32      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xshunt1      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ 4.9 pF for the four at tt, holds vg_x as a voltage node at RF
Xshunt2      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
Xshunt3      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
Xshunt4      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

.ends tia_core

* ------------------------------------------------------------------------------
* Block pins
* ------------------------------------------------------------------------------
.subckt tia vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m
xcore  vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m xc xc tia_core
.ends tia
