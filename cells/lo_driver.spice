* ==============================================================================
* lo_driver.spice    LO inverter-chain driver, 50% duty
* ==============================================================================

.subckt lo_driver vdd vss lo_in_p lo_in_m lo_en lo_p lo_m

* ------------------------------------------------------------------------------
* Input coupling and self-biased inverters
* ------------------------------------------------------------------------------
* 0.43 pF and 246 ohm at 1.5 GHz at fast_hot, against the 50 ohm source
xcc_p  lo_in_p  in_p  sky130_fd_pr__cap_mim_m3_1  w=15.5  l=15.5
xcc_m  lo_in_m  in_m  sky130_fd_pr__cap_mim_m3_1  w=15.5  l=15.5

* 55 kohm at fast_hot. A lower value loads s1 with the antiphase input swing
* and slows its edges. With the coupling capacitor it settles the input bias
* with a time constant near 20 ns, so the duty is within 0.1 point of its
* final value only about 60 ns after start-up.
xrf_p  s1_p  in_p  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrf_m  s1_m  in_m  vss  sky130_fd_pr__res_high_po  w=0.35  l=60

* LVT devices keep the trip point out of weak inversion at ss and 1.35 V,
* where standard devices stop toggling at 0.4 V of LO. The NMOS is drawn at
* L = 0.3 for 5 mV of V_th mismatch, 0.11 points of duty sigma at slow_cold.
xn1_p  s1_p  in_p  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.3
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xp1_p  s1_p  in_p  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=7  l=0.35
+ ad=2.03  as=2.03  pd=14.58  ps=14.58
xn1_m  s1_m  in_m  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.3
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xp1_m  s1_m  in_m  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=7  l=0.35
+ ad=2.03  as=2.03  pd=14.58  ps=14.58

* ------------------------------------------------------------------------------
* Gated NAND stages
* ------------------------------------------------------------------------------
* lo_en low forces s2_p high here and s3_m high in stage 3, so lo_p parks high
* and lo_m low. The idle inputs are tied to vdd to give both sides the same
* gates and loads. The enable pull-ups only hold the parked level, so both
* sides keep them small.
*
* The stage 2 pull-up trims the duty, +1.24 points per um at slow_cold and
* +0.69 at tt. The output pull-down gives -0.12 points per um at both. At
* 12 um its V_th mismatch (4.4 mV) still sets 0.27 of the 0.41 points of duty
* sigma at slow_cold.
xn2a_p  s2_p  s1_p   n2_p  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15
+ ad=2.03  as=2.03  pd=14.58  ps=14.58
xn2b_p  n2_p  lo_en  vss   vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15
+ ad=2.03  as=2.03  pd=14.58  ps=14.58
xp2a_p  s2_p  s1_p   vdd   vdd  sky130_fd_pr__pfet_01v8  w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xp2b_p  s2_p  lo_en  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

xn2a_m  s2_m  s1_m   n2_m  vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15
+ ad=2.03  as=2.03  pd=14.58  ps=14.58
xn2b_m  n2_m  vdd    vss   vss  sky130_fd_pr__nfet_01v8  w=7  l=0.15
+ ad=2.03  as=2.03  pd=14.58  ps=14.58
xp2a_m  s2_m  s1_m   vdd   vdd  sky130_fd_pr__pfet_01v8  w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xp2b_m  s2_m  vdd    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* Stage 3 at a width fanout of 2.3 from stage 2. LVT pull-downs here and in
* the output stage raise the duty more at slow_cold than at tt, so the
* slow_cold duty sits above the tt one (51.0 against 50.3 points).
xn3a_p  s3_p  s2_p   n3_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xn3b_p  n3_p  vdd    vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xp3a_p  s3_p  s2_p   vdd   vdd  sky130_fd_pr__pfet_01v8      w=30  l=0.15  nf=4
+ ad=4.35  as=6.525  pd=31.16  ps=46.74
xp3b_p  s3_p  vdd    vdd   vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

xn3a_m  s3_m  s2_m   n3_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xn3b_m  n3_m  lo_en  vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xp3a_m  s3_m  s2_m   vdd   vdd  sky130_fd_pr__pfet_01v8      w=30  l=0.15  nf=4
+ ad=4.35  as=6.525  pd=31.16  ps=46.74
xp3b_m  s3_m  lo_en  vdd   vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* About a sixth of stage 3. The duties of lo_p and lo_m agree within 0.03
* points at every corner.
xnx_pm  s3_m  s3_p   vss   vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xpx_pm  s3_m  s3_p   vdd   vdd  sky130_fd_pr__pfet_01v8  w=5.2  l=0.15
+ ad=1.508  as=1.508  pd=10.98  ps=10.98
xnx_mp  s3_p  s3_m   vss   vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xpx_mp  s3_p  s3_m   vdd   vdd  sky130_fd_pr__pfet_01v8  w=5.2  l=0.15
+ ad=1.508  as=1.508  pd=10.98  ps=10.98

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The quad presents 90 fF per phase with its switches off and 150 fF on at
* slow_cold. Edges are 81 ps rising and 44 ps falling there, 57 and 35 ps at
* tt. Above vg_x + V_th (1.0 V at slow_cold) the PMOS is in triode, and its
* 23 ps from mid-rail to that level is most of the 29 ps gap.
xn4_p   lo_p  s3_p   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=36  l=0.15  nf=4
+ ad=5.22  as=7.83  pd=37.16  ps=55.74
xp4_p   lo_p  s3_p   vdd   vdd  sky130_fd_pr__pfet_01v8      w=88  l=0.15  nf=10
+ ad=12.76  as=15.312  pd=90.9  ps=109.08
xn4_m   lo_m  s3_m   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=36  l=0.15  nf=4
+ ad=5.22  as=7.83  pd=37.16  ps=55.74
xp4_m   lo_m  s3_m   vdd   vdd  sky130_fd_pr__pfet_01v8      w=88  l=0.15  nf=10
+ ad=12.76  as=15.312  pd=90.9  ps=109.08

.ends lo_driver
