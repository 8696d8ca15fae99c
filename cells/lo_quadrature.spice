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

* LVT devices keep the trip point in strong inversion at slow_cold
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
* Both latches and all four pulse gates take their clock from ck_p and ck_m.
* The stage repeats the input inverters' LVT devices and 1:2 ratio, so its
* trip point follows the self-biased s1 level at every corner. With
* pfet_01v8 here ck_m was high 175 ps at tt and 160 ps at slow_cold, now 166
* and 160 ps.
xn2_p       ck_p   s1_p   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.15  nf=2
+ ad=1.74  as=3.48  pd=12.58  ps=25.16
xp2_p       ck_p   s1_p   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  nf=2
+ ad=3.48  as=6.96  pd=24.58  ps=49.16
xn2_m       ck_m   s1_m   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=12  l=0.15  nf=2
+ ad=1.74  as=3.48  pd=12.58  ps=25.16
xp2_m       ck_m   s1_m   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=24  l=0.35  nf=2
+ ad=3.48  as=6.96  pd=24.58  ps=49.16

* Cross-coupled pair
xnx_pm      ck_m   ck_p   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xpx_pm      ck_m   ck_p   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=3  l=0.35
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xnx_mp      ck_p   ck_m   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58
xpx_mp      ck_p   ck_m   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=3  l=0.35
+ ad=0.87  as=0.87  pd=6.58  ps=6.58

* ------------------------------------------------------------------------------
* Divider latches
* ------------------------------------------------------------------------------
* C2MOS latches with a shared tail and head. The latches only select which
* clock pulse reaches each phase, so their delay sets no pulse edge. It must
* stay under half a clock period. With keepers of 0.6/3 um the pair settled
* with i_p equal to i_m at slow_cold, so they stay at 1.5/4 um.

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

* Start-up. lo_en low pulls i_p up to break a symmetric start, and the other
* three nodes carry the same device switched off to keep the loads equal.
xr_i_p      i_p    lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xr_i_m      i_m    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xr_q_p      q_p    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xr_q_m      q_m    vdd    vdd    vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Pulse gates
* ------------------------------------------------------------------------------
* NAND3 of a latch phase, the clock half that falls inside it, and the enable.
* Both pulse edges come from the same clock half, so the width is the clock
* high time plus the skew of the chain behind it, and I and Q differ only by
* mismatch. The gates are kept small to spare the clock. The clock PMOS ends
* the pulse, and at 6 um lo_0 is 24.8 % wide at tt and 25.1 % at slow_cold.
* At 7 um tt drops to 23.4 %, and an LVT PMOS here collapses the pulse at
* slow_cold. The enable NMOS is static.

* lo_0, i_p and ck_m
xgc0        a0     ck_m   g0     vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xgd0        g0     i_p    h0     vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xge0        h0     vdd    vss    vss  sky130_fd_pr__nfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpc0       a0     ck_m   vdd    vdd  sky130_fd_pr__pfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpd0       a0     i_p    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xgpe0       a0     vdd    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* lo_90, q_p and ck_p
xgc90       a90    ck_p   g90    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xgd90       g90    q_p    h90    vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xge90       h90    lo_en  vss    vss  sky130_fd_pr__nfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpc90      a90    ck_p   vdd    vdd  sky130_fd_pr__pfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpd90      a90    q_p    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xgpe90      a90    lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* lo_180, i_m and ck_m
xgc180      a180   ck_m   g180   vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xgd180      g180   i_m    h180   vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xge180      h180   lo_en  vss    vss  sky130_fd_pr__nfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpc180     a180   ck_m   vdd    vdd  sky130_fd_pr__pfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpd180     a180   i_m    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xgpe180     a180   lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* lo_270, q_m and ck_p
xgc270      a270   ck_p   g270   vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xgd270      g270   q_m    h270   vss  sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
xge270      h270   lo_en  vss    vss  sky130_fd_pr__nfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpc270     a270   ck_p   vdd    vdd  sky130_fd_pr__pfet_01v8      w=6  l=0.15
+ ad=1.74  as=1.74  pd=12.58  ps=12.58
xgpd270     a270   q_m    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
xgpe270     a270   lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8      w=1  l=0.15
+ ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------
* Two inverters and a NAND2 into two quad_iq switch gates and the route.
* Each pulse path then holds two NMOS and two PMOS transitions per edge.
* The first inverter has an LVT PMOS because a0 falls slowly through the
* stack, and its trip point must follow the NMOS at slow_cold. The second
* inverter sets the slow_cold width against tt through its load on b0 (28/11
* um gave 25.3/26.9 %, 36/14 um 23.9/22.3 %, 32/13 um 24.8/25.1 %). lo_en
* low parks lo_0 high in its NAND2 and the other three low in their pulse
* gates. The enable NMOS is static, so its width costs no switching power.

* lo_0
xi1n0       b0     a0     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xi1p0       b0     a0     vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xi2n0       c0     b0     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=13  l=0.15  nf=2
+ ad=1.885  as=3.77  pd=13.58  ps=27.16
xi2p0       c0     b0     vdd    vdd  sky130_fd_pr__pfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xnd0        lo_0   c0     d0     vss  sky130_fd_pr__nfet_01v8_lvt  w=24  l=0.15  nf=4
+ ad=3.48  as=5.22  pd=25.16  ps=37.74
xne0        d0     lo_en  vss    vss  sky130_fd_pr__nfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xpd0        lo_0   c0     vdd    vdd  sky130_fd_pr__pfet_01v8      w=48  l=0.15  nf=6
+ ad=6.96  as=9.28  pd=49.74  ps=66.32
xpe0        lo_0   lo_en  vdd    vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* lo_90
xi1n90      b90    a90    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xi1p90      b90    a90    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xi2n90      c90    b90    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=13  l=0.15  nf=2
+ ad=1.885  as=3.77  pd=13.58  ps=27.16
xi2p90      c90    b90    vdd    vdd  sky130_fd_pr__pfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xnd90       lo_90  c90    d90    vss  sky130_fd_pr__nfet_01v8_lvt  w=24  l=0.15  nf=4
+ ad=3.48  as=5.22  pd=25.16  ps=37.74
xne90       d90    vdd    vss    vss  sky130_fd_pr__nfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xpd90       lo_90  c90    vdd    vdd  sky130_fd_pr__pfet_01v8      w=48  l=0.15  nf=6
+ ad=6.96  as=9.28  pd=49.74  ps=66.32
xpe90       lo_90  vdd    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* lo_180
xi1n180     b180   a180   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xi1p180     b180   a180   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xi2n180     c180   b180   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=13  l=0.15  nf=2
+ ad=1.885  as=3.77  pd=13.58  ps=27.16
xi2p180     c180   b180   vdd    vdd  sky130_fd_pr__pfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xnd180      lo_180 c180   d180   vss  sky130_fd_pr__nfet_01v8_lvt  w=24  l=0.15  nf=4
+ ad=3.48  as=5.22  pd=25.16  ps=37.74
xne180      d180   vdd    vss    vss  sky130_fd_pr__nfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xpd180      lo_180 c180   vdd    vdd  sky130_fd_pr__pfet_01v8      w=48  l=0.15  nf=6
+ ad=6.96  as=9.28  pd=49.74  ps=66.32
xpe180      lo_180 vdd    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* lo_270
xi1n270     b270   a270   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15
+ ad=0.87  as=0.87  pd=6.58  ps=6.58
xi1p270     b270   a270   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.35
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xi2n270     c270   b270   vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=13  l=0.15  nf=2
+ ad=1.885  as=3.77  pd=13.58  ps=27.16
xi2p270     c270   b270   vdd    vdd  sky130_fd_pr__pfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xnd270      lo_270 c270   d270   vss  sky130_fd_pr__nfet_01v8_lvt  w=24  l=0.15  nf=4
+ ad=3.48  as=5.22  pd=25.16  ps=37.74
xne270      d270   vdd    vss    vss  sky130_fd_pr__nfet_01v8      w=32  l=0.15  nf=4
+ ad=4.64  as=6.96  pd=33.16  ps=49.74
xpd270      lo_270 c270   vdd    vdd  sky130_fd_pr__pfet_01v8      w=48  l=0.15  nf=6
+ ad=6.96  as=9.28  pd=49.74  ps=66.32
xpe270      lo_270 vdd    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2  l=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Not drawn yet. At 0.1 fF/um from a sketch with the clock stage between the
* latches and the pulse gates (50 um of clock route), the latch outputs 25 um
* to the gates, 5 um from each gate to its first inverter and to the second,
* 10 um on to the driver, and each output 60 um to its two switch columns.
cw_ck_p     ck_p   vss    5f
cw_ck_m     ck_m   vss    5f
cw_i_p      i_p    vss    2.5f
cw_i_m      i_m    vss    2.5f
cw_q_p      q_p    vss    2.5f
cw_q_m      q_m    vss    2.5f
cw_a0       a0     vss    0.5f
cw_a90      a90    vss    0.5f
cw_a180     a180   vss    0.5f
cw_a270     a270   vss    0.5f
cw_b0       b0     vss    0.5f
cw_b90      b90    vss    0.5f
cw_b180     b180   vss    0.5f
cw_b270     b270   vss    0.5f
cw_c0       c0     vss    1f
cw_c90      c90    vss    1f
cw_c180     c180   vss    1f
cw_c270     c270   vss    1f
cw_lo_0     lo_0   vss    6f
cw_lo_90    lo_90  vss    6f
cw_lo_180   lo_180 vss    6f
cw_lo_270   lo_270 vss    6f

.ends lo_quadrature
