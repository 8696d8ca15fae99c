* ==============================================================================
* lo_quadrature.spice    Divide-by-two quadrature LO, 25% duty
* ==============================================================================

.subckt lo_quadrature vdd vss lo2_in_p lo2_in_m lo_en lo_0 lo_90 lo_180 lo_270

* ------------------------------------------------------------------------------
* Input coupling and self-biased inverters
* ------------------------------------------------------------------------------
* 0.29 pF, 180 ohm at 3 GHz against the 50 ohm source
xcc_p       lo2_in_p in_p             sky130_fd_pr__cap_mim_m3_1  w=12  l=12
xcc_m       lo2_in_m in_m             sky130_fd_pr__cap_mim_m3_1  w=12  l=12

* 18 kohm. The operating point charges the coupling capacitors, so the input
* bias needs no settling time in the benches.
xrf_p       s1_p   in_p   vss         sky130_fd_pr__res_high_po   w=0.35  l=20
xrf_m       s1_m   in_m   vss         sky130_fd_pr__res_high_po   w=0.35  l=20

* LVT devices keep the trip point in strong inversion at slow_cold. s1 swings
* 0.03 to 1.24 V there at 3 GHz.
xn1_p       s1_p   in_p   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xp1_p       s1_p   in_p   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xn1_m       s1_m   in_m   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xp1_m       s1_m   in_m   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35
+ ad=3.48  as=3.48  pd=24.58  ps=24.58

* ------------------------------------------------------------------------------
* Clock stage
* ------------------------------------------------------------------------------
* Both latches take their clock from ck_p and ck_m, so their events share one
* crossing. At slow_cold the crossings of ck_p and ck_m come 165.9 and
* 167.4 ps apart.
xn2_p       ck_p   s1_p   vss    vss  sky130_fd_pr__nfet_01v8     w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xp2_p       ck_p   s1_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=24  l=0.15
+ ad=6.96  as=6.96  pd=48.58  ps=48.58
xn2_m       ck_m   s1_m   vss    vss  sky130_fd_pr__nfet_01v8     w=12  l=0.15
+ ad=3.48  as=3.48  pd=24.58  ps=24.58
xp2_m       ck_m   s1_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=24  l=0.15
+ ad=6.96  as=6.96  pd=48.58  ps=48.58

* Cross-coupled pair at a sixth of the stage
xnx_pm      ck_m   ck_p   vss    vss  sky130_fd_pr__nfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xpx_pm      ck_m   ck_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xnx_mp      ck_p   ck_m   vss    vss  sky130_fd_pr__nfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xpx_mp      ck_p   ck_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Divider latches
* ------------------------------------------------------------------------------
* C2MOS latches with a shared tail and head, so both output edges are driven
* by the clock. LVT pull-downs let the latch toggle at 3.6 GHz at slow_cold,
* where the output falls 66 ps and rises 100 ps after the clock crossing at
* 3 GHz. With keepers of 1 and 2 um the pair settled with i_p equal to
* i_m at slow_cold from a symmetric start.

* Latch I, transparent while ck_p is high
xta         ta_n   ck_p   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15  nf=2
+ ad=1.74  as=3.48  pd=12.58  ps=25.16
xha         ha_p   ck_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=40  l=0.15  nf=4
+ ad=5.8  as=8.7  pd=41.16  ps=61.74
xna_m       i_m    q_m    ta_n   vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpa_m       i_m    q_m    ha_p   vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15
+ ad=5.8  as=5.8  pd=40.58  ps=40.58
xna_p       i_p    q_p    ta_n   vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpa_p       i_p    q_p    ha_p   vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15
+ ad=5.8  as=5.8  pd=40.58  ps=40.58
xka_nm      i_m    i_p    vss    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xka_pm      i_m    i_p    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xka_np      i_p    i_m    vss    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xka_pp      i_p    i_m    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* Latch Q, transparent while ck_m is high
xtb         tb_n   ck_m   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=12  l=0.15  nf=2
+ ad=1.74  as=3.48  pd=12.58  ps=25.16
xhb         hb_p   ck_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=40  l=0.15  nf=4
+ ad=5.8  as=8.7  pd=41.16  ps=61.74
xnb_m       q_m    i_p    tb_n   vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpb_m       q_m    i_p    hb_p   vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15
+ ad=5.8  as=5.8  pd=40.58  ps=40.58
xnb_p       q_p    i_m    tb_n   vss  sky130_fd_pr__nfet_01v8_lvt w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpb_p       q_p    i_m    hb_p   vdd  sky130_fd_pr__pfet_01v8     w=20  l=0.15
+ ad=5.8  as=5.8  pd=40.58  ps=40.58
xkb_nm      q_m    q_p    vss    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xkb_pm      q_m    q_p    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xkb_np      q_p    q_m    vss    vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xkb_pp      q_p    q_m    vdd    vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* A symmetric start can leave both latches with i_p equal to i_m. lo_en low
* pulls i_p up to break the tie, and the other three nodes carry the same
* device switched off to keep the loads equal.
xr_i_p      i_p    lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xr_i_m      i_m    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xr_q_p      q_p    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xr_q_m      q_m    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Phase buffers
* ------------------------------------------------------------------------------
* Two NAND2 stages per latch output. lo_en low drives bi_p and bq_m high and
* bi_m and bq_p low, so the gates below park lo_0 high and the others low.
xnu_s_i_p   ui_p   i_p    nui_p  vss  sky130_fd_pr__nfet_01v8     w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xnu_e_i_p   nui_p  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xpu_s_i_p   ui_p   i_p    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpu_e_i_p   ui_p   vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xnv_s_i_p   bi_p   ui_p   nbi_p  vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xnv_e_i_p   nbi_p  lo_en  vss    vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpv_s_i_p   bi_p   ui_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15  nf=2
+ ad=2.32  as=4.64  pd=16.58  ps=33.16
xpv_e_i_p   bi_p   lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

xnu_s_i_m   ui_m   i_m    nui_m  vss  sky130_fd_pr__nfet_01v8     w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xnu_e_i_m   nui_m  lo_en  vss    vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xpu_s_i_m   ui_m   i_m    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpu_e_i_m   ui_m   lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xnv_s_i_m   bi_m   ui_m   nbi_m  vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xnv_e_i_m   nbi_m  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpv_s_i_m   bi_m   ui_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15  nf=2
+ ad=2.32  as=4.64  pd=16.58  ps=33.16
xpv_e_i_m   bi_m   vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

xnu_s_q_p   uq_p   q_p    nuq_p  vss  sky130_fd_pr__nfet_01v8     w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xnu_e_q_p   nuq_p  lo_en  vss    vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xpu_s_q_p   uq_p   q_p    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpu_e_q_p   uq_p   lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xnv_s_q_p   bq_p   uq_p   nbq_p  vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xnv_e_q_p   nbq_p  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpv_s_q_p   bq_p   uq_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15  nf=2
+ ad=2.32  as=4.64  pd=16.58  ps=33.16
xpv_e_q_p   bq_p   vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

xnu_s_q_m   uq_m   q_m    nuq_m  vss  sky130_fd_pr__nfet_01v8     w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xnu_e_q_m   nuq_m  vdd    vss    vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xpu_s_q_m   uq_m   q_m    vdd    vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpu_e_q_m   uq_m   vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xnv_s_q_m   bq_m   uq_m   nbq_m  vss  sky130_fd_pr__nfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xnv_e_q_m   nbq_m  lo_en  vss    vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpv_s_q_m   bq_m   uq_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=16  l=0.15  nf=2
+ ad=2.32  as=4.64  pd=16.58  ps=33.16
xpv_e_q_m   bq_m   lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* The pairs pull each buffered output onto the crossing of its complement.
* bi_p and bi_m cross within 0.1 ps at slow_cold and 4.6 ps at tt, and bi_p
* is high for 50.0 % of the period at slow_cold.
xxun_i_p    ui_p   ui_m   vss    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xxup_i_p    ui_p   ui_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxun_i_m    ui_m   ui_p   vss    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xxup_i_m    ui_m   ui_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxbn_i_p    bi_p   bi_m   vss    vss  sky130_fd_pr__nfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxbp_i_p    bi_p   bi_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xxbn_i_m    bi_m   bi_p   vss    vss  sky130_fd_pr__nfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxbp_i_m    bi_m   bi_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xxun_q_p    uq_p   uq_m   vss    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xxup_q_p    uq_p   uq_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxun_q_m    uq_m   uq_p   vss    vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xxup_q_m    uq_m   uq_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxbn_q_p    bq_p   bq_m   vss    vss  sky130_fd_pr__nfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxbp_q_p    bq_p   bq_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58
xxbn_q_m    bq_m   bq_p   vss    vss  sky130_fd_pr__nfet_01v8     w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
xxbp_q_m    bq_m   bq_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.58  ps=10.58

* ------------------------------------------------------------------------------
* Phase gates
* ------------------------------------------------------------------------------
* Pulses start on the series pull-down and end on the pull-up. bi_p to a0
* is 88 ps at slow_cold and 60 ps at tt.
xna_r0      a0     bi_p   na0    vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xna_f0      na0    bq_m   vss    vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpa_r0      a0     bi_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpa_f0      a0     bq_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16

xna_r90     a90    bq_p   na90   vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xna_f90     na90   bi_p   vss    vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpa_r90     a90    bq_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpa_f90     a90    bi_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16

xna_r180    a180   bi_m   na180  vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xna_f180    na180  bq_p   vss    vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpa_r180    a180   bi_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpa_f180    a180   bq_p   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16

xna_r270    a270   bq_m   na270  vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xna_f270    na270  bi_m   vss    vss  sky130_fd_pr__nfet_01v8     w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xpa_r270    a270   bq_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16
xpa_f270    a270   bi_m   vdd    vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15  nf=2
+ ad=1.16  as=2.32  pd=8.58  ps=17.16

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Each phase drives two switch gates of quad_iq and its route. a0 to lo_0 is
* 125 ps at slow_cold, and the edges are 88 ps rising and 59 ps falling at
* tt (10 to 90 %).
xnd0        lo_0   a0     vss    vss  sky130_fd_pr__nfet_01v8     w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xpd0        lo_0   a0     vdd    vdd  sky130_fd_pr__pfet_01v8     w=28  l=0.15  nf=4
+ ad=4.06  as=6.09  pd=29.16  ps=43.74
xnd90       lo_90  a90    vss    vss  sky130_fd_pr__nfet_01v8     w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xpd90       lo_90  a90    vdd    vdd  sky130_fd_pr__pfet_01v8     w=28  l=0.15  nf=4
+ ad=4.06  as=6.09  pd=29.16  ps=43.74
xnd180      lo_180 a180   vss    vss  sky130_fd_pr__nfet_01v8     w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xpd180      lo_180 a180   vdd    vdd  sky130_fd_pr__pfet_01v8     w=28  l=0.15  nf=4
+ ad=4.06  as=6.09  pd=29.16  ps=43.74
xnd270      lo_270 a270   vss    vss  sky130_fd_pr__nfet_01v8     w=14  l=0.15  nf=2
+ ad=2.03  as=4.06  pd=14.58  ps=29.16
xpd270      lo_270 a270   vdd    vdd  sky130_fd_pr__pfet_01v8     w=28  l=0.15  nf=4
+ ad=4.06  as=6.09  pd=29.16  ps=43.74

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Not drawn yet. At 0.1 fF/um from a sketch with the clock stage between the
* latches (30 um to each), the latch outputs 25 um to the buffers, the
* buffered phases 40 um across the four gates, and each output 60 um to its
* two switch columns.
cw_ck_p     ck_p   vss    3f
cw_ck_m     ck_m   vss    3f
cw_i_p      i_p    vss    2.5f
cw_i_m      i_m    vss    2.5f
cw_q_p      q_p    vss    2.5f
cw_q_m      q_m    vss    2.5f
cw_bi_p     bi_p   vss    4f
cw_bi_m     bi_m   vss    4f
cw_bq_p     bq_p   vss    4f
cw_bq_m     bq_m   vss    4f
cw_lo_0     lo_0   vss    6f
cw_lo_90    lo_90  vss    6f
cw_lo_180   lo_180 vss    6f
cw_lo_270   lo_270 vss    6f

.ends lo_quadrature
