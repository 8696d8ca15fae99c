* ==============================================================================
* tia_iq.spice    TIA of the I/Q pair, raised R_F
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with the first stage's CM loop brought out
* ------------------------------------------------------------------------------
* The OTA is tia_ota of the single path (cells/tia.spice). R_F is three
* branches of two res_high_po units in series a side, 4/3 of the single
* path's, and every part that follows R_F is scaled to it here.
.include tia.spice

.subckt tia_iq_core vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m xc xc_gate
xota  vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m xc xc_gate
+ nsink x_p x_m s1 s1b s2 s2b tia_ota

* ==============================================================================
* Sinks
* ==============================================================================

* Input DC sinks
Xsink_p      vg_p  nsink vss   vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ 59 uA at tt, V_DS 0.08 V over V_dsat at fast_hot
Xsink_m      vg_m  nsink vss   vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ 59 uA at tt, V_DS 0.08 V over V_dsat at fast_hot

* Step sinks
* One sink unit for every three R_F branches, so the split stays I_sink*R_F at
* every step.
Xsink_p1     vg_p  gsink1 vss  vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ step 1 unit, as xsink_p
Xsink_m1     vg_m  gsink1 vss  vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ step 1 unit, as xsink_m
Xsink_p2a    vg_p  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ step 2 unit, as xsink_p
Xsink_p2b    vg_p  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ step 2 unit, as xsink_p
Xsink_m2a    vg_m  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ step 2 unit, as xsink_m
Xsink_m2b    vg_m  gsink2 vss  vss  sky130_fd_pr__nfet_01v8     w=30   l=2    nf=3   as=8.7    ad=8.7    ps=60.58  pd=60.58   $ step 2 unit, as xsink_m

* Sink gate switches, transmission gates as in the single path
Xgs1_n       gsink1 s1    nsink vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs1_p       gsink1 s1b   nsink vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs1_off     gsink1 s1b   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs2_n       gsink2 s2    nsink vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs2_p       gsink2 s2b   nsink vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgs2_off     gsink2 s2b   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58

* ==============================================================================
* Output stage parts that follow R_F
* ==============================================================================

* Step sources, each matched to a sink unit
Xsrc_p1      drv_p gsrc1 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=67.5 l=1    nf=6   as=19.58  ad=19.58  ps=135.6  pd=135.6   $ 60 uA at tt against a sink unit's 59 uA
Xsrc_m1      drv_m gsrc1 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=67.5 l=1    nf=6   as=19.58  ad=19.58  ps=135.6  pd=135.6   $ 60 uA at tt against a sink unit's 59 uA
Xsrc_p2a     drv_p gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=67.5 l=1    nf=6   as=19.58  ad=19.58  ps=135.6  pd=135.6
Xsrc_p2b     drv_p gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=67.5 l=1    nf=6   as=19.58  ad=19.58  ps=135.6  pd=135.6
Xsrc_m2a     drv_m gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=67.5 l=1    nf=6   as=19.58  ad=19.58  ps=135.6  pd=135.6
Xsrc_m2b     drv_m gsrc2 vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=67.5 l=1    nf=6   as=19.58  ad=19.58  ps=135.6  pd=135.6

* Source gate switches
Xgc1_n       gsrc1 s1    ibias vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc1_p       gsrc1 s1b   ibias vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc1_off     gsrc1 s1    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc2_n       gsrc2 s2    ibias vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc2_p       gsrc2 s2b   ibias vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58
Xgc2_off     gsrc2 s2    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 nf=1   as=0.29   ad=0.29   ps=2.58   pd=2.58

* Miller compensation
* The top step keeps the single path's 1.0 pF rather than following C_F down.
* The parked Q TIA sees only its shunt at vg_x, so its feedback factor is the
* largest, and with 0.81 pF it kept 56.5 degrees at fast_hot.
Xcomp_cp     drv_p comp_p      sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.98 pF, parked Q TIA 63.5 degrees at fast_hot
Xcomp_cm     drv_m comp_m      sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 0.98 pF, parked Q TIA 63.5 degrees at fast_hot
Xcomp_rp     comp_p x_p   vss  sky130_fd_pr__res_high_po  w=4 l=6   $ 0.59 kohm, zero at 320 MHz against f_u 106 MHz at tt
Xcomp_rm     comp_m x_m   vss  sky130_fd_pr__res_high_po  w=4 l=6   $ 0.59 kohm, zero at 320 MHz against f_u 106 MHz at tt

* Step Miller capacitors, switched on the drv_x side as in the single path
Xcomp_c1p    cm1_p comp_p      sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.40 pF, f_u 118.4 MHz at tt as in the single path
Xcomp_c1m    cm1_m comp_m      sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xcomp_c2p    cm2_p comp_p      sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ 0.59 pF more, f_u 122.5 MHz and the zero at 159 MHz at tt
Xcomp_c2m    cm2_m comp_m      sky130_fd_pr__cap_mim_m3_1 w=17 l=17
Xcomp_s1p    cm1_p s1    drv_p vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6  $ R_on 43 ohm at slow_cold
Xcomp_s1m    cm1_m s1    drv_m vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6
Xcomp_s2p    cm2_p s2    drv_p vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6
Xcomp_s2m    cm2_m s2    drv_m vss  sky130_fd_pr__nfet_01v8_lvt w=60   l=0.15 nf=6   as=17.4   ad=17.4   ps=120.6  pd=120.6

* ==============================================================================
* Feedback network
* ==============================================================================

* R_F, three branches of two units in series
Xrf_p1a      if_p  rs_p1 vss  sky130_fd_pr__res_high_po  w=1 l=10  $ 2.42 kohm for the three branches at tt
Xrf_p1b      rs_p1 vg_p  vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p2a      if_p  rs_p2 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p2b      rs_p2 vg_p  vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p3a      if_p  rs_p3 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p3b      rs_p3 vg_p  vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m1a      if_m  rs_m1 vss  sky130_fd_pr__res_high_po  w=1 l=10  $ 2.42 kohm for the three branches at tt
Xrf_m1b      rs_m1 vg_m  vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m2a      if_m  rs_m2 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m2b      rs_m2 vg_m  vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m3a      if_m  rs_m3 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m3b      rs_m3 vg_m  vss  sky130_fd_pr__res_high_po  w=1 l=10

* Step branches of R_F, three for step 1 and six for step 2, each group
* switched at its vg_x end
Xrf_p4a      if_p  rs_p4 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p4b      rs_p4 rb1_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p5a      if_p  rs_p5 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p5b      rs_p5 rb1_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p6a      if_p  rs_p6 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p6b      rs_p6 rb1_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m4a      if_m  rs_m4 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m4b      rs_m4 rb1_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m5a      if_m  rs_m5 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m5b      rs_m5 rb1_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m6a      if_m  rs_m6 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m6b      rs_m6 rb1_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p7a      if_p  rs_p7 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p7b      rs_p7 rb2_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p8a      if_p  rs_p8 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p8b      rs_p8 rb2_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p9a      if_p  rs_p9 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p9b      rs_p9 rb2_p vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p10a     if_p  rs_p10 vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p10b     rs_p10 rb2_p vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p11a     if_p  rs_p11 vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p11b     rs_p11 rb2_p vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p12a     if_p  rs_p12 vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_p12b     rs_p12 rb2_p vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m7a      if_m  rs_m7 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m7b      rs_m7 rb2_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m8a      if_m  rs_m8 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m8b      rs_m8 rb2_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m9a      if_m  rs_m9 vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m9b      rs_m9 rb2_m vss  sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m10a     if_m  rs_m10 vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m10b     rs_m10 rb2_m vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m11a     if_m  rs_m11 vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m11b     rs_m11 rb2_m vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m12a     if_m  rs_m12 vss sky130_fd_pr__res_high_po  w=1 l=10
Xrf_m12b     rs_m12 rb2_m vss sky130_fd_pr__res_high_po  w=1 l=10
Xsw1_p       rb1_p s1    vg_p  vss  sky130_fd_pr__nfet_01v8_lvt w=72   l=0.15 nf=6   as=20.88  ad=20.88  ps=144.6  pd=144.6   $ R_on 21.8 ohm at slow_cold, 0.81 % of its branch
Xsw1_m       rb1_m s1    vg_m  vss  sky130_fd_pr__nfet_01v8_lvt w=72   l=0.15 nf=6   as=20.88  ad=20.88  ps=144.6  pd=144.6   $ R_on 21.8 ohm at slow_cold, 0.81 % of its branch
Xsw2_p       rb2_p s2    vg_p  vss  sky130_fd_pr__nfet_01v8_lvt w=144  l=0.15 nf=12  as=41.76  ad=41.76  ps=288.6  pd=288.6   $ R_on 10.9 ohm at slow_cold, 0.81 % of its branch
Xsw2_m       rb2_m s2    vg_m  vss  sky130_fd_pr__nfet_01v8_lvt w=144  l=0.15 nf=12  as=41.76  ad=41.76  ps=288.6  pd=288.6   $ R_on 10.9 ohm at slow_cold, 0.81 % of its branch

* C_F and input shunt, in units of the single path's size
Xcf_p1       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ 5.1 pF for the six at tt, R_F*C_F pole 12.9 MHz
Xcf_p2       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p3       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p4       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p5       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p6       if_p  vg_p        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m1       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ 5.1 pF for the six at tt, R_F*C_F pole 12.9 MHz
Xcf_m2       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m3       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m4       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m5       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m6       if_m  vg_m        sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

* Step branches of C_F, beside their R_F branches
Xcf_p7       if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 1, six more units, the pole stays at 12.9 MHz
Xcf_p8       if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p9       if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p10      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p11      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p12      if_p  rb1_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p13      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 2, twelve more units
Xcf_p14      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p15      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p16      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p17      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p18      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p19      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p20      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p21      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p22      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p23      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_p24      if_p  rb2_p       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m7       if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 1, six more units, the pole stays at 12.9 MHz
Xcf_m8       if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m9       if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m10      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m11      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m12      if_m  rb1_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m13      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5  $ step 2, twelve more units
Xcf_m14      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m15      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m16      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m17      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m18      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m19      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m20      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m21      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m22      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m23      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xcf_m24      if_m  rb2_m       sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
Xshunt1      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5  $ 4.9 pF for the four at tt, as in the single path
Xshunt2      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
Xshunt3      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
Xshunt4      vg_p  vg_m        sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* ==============================================================================
* Wire loads
* ==============================================================================

* Not drawn yet. At 0.1 fF/um from a sketch of the network beside the OTA,
* the R_F bank and then C_F as four columns of six units a side: if_x runs
* 230 um along its arrays and back to the output stage, vg_x 200 um past the
* top step's units to the shunt and the pair, rb1_x 100 um and rb2_x 160 um
* across their arrays.
cw_if_p      if_p   vss  23f
cw_if_m      if_m   vss  23f
cw_vg_p      vg_p   vss  20f
cw_vg_m      vg_m   vss  20f
cw_rb1_p     rb1_p  vss  10f
cw_rb1_m     rb1_m  vss  10f
cw_rb2_p     rb2_p  vss  16f
cw_rb2_m     rb2_m  vss  16f

.ends tia_iq_core

* ------------------------------------------------------------------------------
* Block pins
* ------------------------------------------------------------------------------
.subckt tia_iq vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m
xcore  vdd vss vg_p vg_m ibias step1 step2 drv_p drv_m if_p if_m xc xc tia_iq_core
.ends tia_iq
