* ==============================================================================
* lo_driver.spice    LO inverter-chain driver, 50% duty
* ==============================================================================

.subckt lo_driver vdd vss lo_in_p lo_in_m lo_en lo_p lo_m

* ------------------------------------------------------------------------------
* Input coupling and self-biased inverters
* ------------------------------------------------------------------------------
* 0.5 pF, about 210 ohm at 1.5 GHz against the 50 ohm source
xcc_p  lo_in_p  in_p  sky130_fd_pr__cap_mim_m3_1  w=15.5  l=15.5
xcc_m  lo_in_m  in_m  sky130_fd_pr__cap_mim_m3_1  w=15.5  l=15.5

* About 55 kohm. A lower value loads s1 with the antiphase input swing and
* slows its edges.
xrf_p  s1_p  in_p  vss  sky130_fd_pr__res_high_po  w=0.35  l=60
xrf_m  s1_m  in_m  vss  sky130_fd_pr__res_high_po  w=0.35  l=60

* LVT devices keep the trip point out of weak inversion at ss and 1.35 V,
* where standard devices stop toggling at 0.4 V of LO. P/N is 3.5 or more
* through the chain because the PMOS pull-up is the slow edge at ss.
xn1_p   s1_p  in_p   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xp1_p   s1_p  in_p   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=7  l=0.35
+ ad=2.03  as=2.03  pd=14.58  ps=14.58
xn1_m   s1_m  in_m   vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xp1_m   s1_m  in_m   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=7  l=0.35
+ ad=2.03  as=2.03  pd=14.58  ps=14.58

* ------------------------------------------------------------------------------
* Gated NAND stages
* ------------------------------------------------------------------------------
* lo_en low forces s2_p high here and s3_m high in stage 3, so lo_p parks high
* and lo_m low. The idle inputs are tied to vdd to give both sides the same
* gates and loads. The stage 2 pull-up trims the duty, about +1.4% per um at
* tt and +2.7% per um at ss. The output pull-down gives about -0.4% per um.
xn2a_p  s2_p  s1_p   n2_p  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xn2b_p  n2_p  lo_en  vss   vss  sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xp2a_p  s2_p  s1_p   vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.25  l=0.15
+ ad=2.392  as=2.392  pd=17.08  ps=17.08
xp2b_p  s2_p  lo_en  vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.25  l=0.15
+ ad=2.392  as=2.392  pd=17.08  ps=17.08

xn2a_m  s2_m  s1_m   n2_m  vss  sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xn2b_m  n2_m  vdd    vss   vss  sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xp2a_m  s2_m  s1_m   vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.25  l=0.15
+ ad=2.392  as=2.392  pd=17.08  ps=17.08
xp2b_m  s2_m  vdd    vdd   vdd  sky130_fd_pr__pfet_01v8  w=8.25  l=0.15
+ ad=2.392  as=2.392  pd=17.08  ps=17.08

* Stage 3 at a fanout of about 3.5 from s2
xn3a_p  s3_p  s2_p   n3_p  vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xn3b_p  n3_p  vdd    vss   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xp3a_p  s3_p  s2_p   vdd   vdd  sky130_fd_pr__pfet_01v8  w=24  l=0.15  nf=2
+ ad=6.96  as=6.96  pd=25.16  ps=25.16
xp3b_p  s3_p  vdd    vdd   vdd  sky130_fd_pr__pfet_01v8  w=24  l=0.15  nf=2
+ ad=6.96  as=6.96  pd=25.16  ps=25.16

xn3a_m  s3_m  s2_m   n3_m  vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xn3b_m  n3_m  lo_en  vss   vss  sky130_fd_pr__nfet_01v8  w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xp3a_m  s3_m  s2_m   vdd   vdd  sky130_fd_pr__pfet_01v8  w=24  l=0.15  nf=2
+ ad=6.96  as=6.96  pd=25.16  ps=25.16
xp3b_m  s3_m  lo_en  vdd   vdd  sky130_fd_pr__pfet_01v8  w=24  l=0.15  nf=2
+ ad=6.96  as=6.96  pd=25.16  ps=25.16

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* About a fifth of stage 3, enough to hold s3_p and s3_m in antiphase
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
* About 190 fF of switch gate and route per phase, 90 ps rise at ss, 1.35 V
xn4_p   lo_p  s3_p   vss   vss  sky130_fd_pr__nfet_01v8  w=22  l=0.15  nf=2
+ ad=6.38  as=6.38  pd=23.16  ps=23.16
xp4_p   lo_p  s3_p   vdd   vdd  sky130_fd_pr__pfet_01v8  w=72  l=0.15  nf=8
+ ad=20.88  as=20.88  pd=76.64  ps=76.64
xn4_m   lo_m  s3_m   vss   vss  sky130_fd_pr__nfet_01v8  w=22  l=0.15  nf=2
+ ad=6.38  as=6.38  pd=23.16  ps=23.16
xp4_m   lo_m  s3_m   vdd   vdd  sky130_fd_pr__pfet_01v8  w=72  l=0.15  nf=8
+ ad=20.88  as=20.88  pd=76.64  ps=76.64

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_s3_p  s3_p  vss  5f
cw_s3_m  s3_m  vss  5f
cw_lo_p  lo_p  vss  20f
cw_lo_m  lo_m  vss  20f

.ends lo_driver
