* ==============================================================================
* gm_inverter.spice    Split-gate inverter transconductor, two sides
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with the gate servo loop brought out
* ------------------------------------------------------------------------------
* The stability bench reaches drv apart from ngate to break the servo loop.
* gm_inverter below joins them.
.subckt gm_inverter_core vdd vss rf_p rf_m ibias out_p out_m drv ngate

* ------------------------------------------------------------------------------
* NMOS gate servo
* ------------------------------------------------------------------------------

* Reference copy carrying ibias. One finger at 90/22 um sets 1.08 mA a side at tt.
xmref   ibias   ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=4.1 l=0.15 as=1.19 ad=1.19 ps=8.78 pd=8.78

* Replica half-inverter at the main current density. Its PMOS diode matches the
* main ones at DC. The drain sits 42 mV under the outputs at fast_hot, a width
* effect of the narrow PMOS.
xmrn    rep     ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=4.1 l=0.15 as=1.19 ad=1.19 ps=8.78 pd=8.78
xmrp    rep     rep     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2.05 l=0.35 as=0.59 ad=0.59 ps=4.68 pd=4.68

* Error amplifier, holds ibias at the replica's drain. 88 kohm tail, 3.1 uA
* at slow_cold.
xrtail  vdd     tail    vss     sky130_fd_pr__res_high_po   w=0.35 l=80
xmin_r  mir     ibias   tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmin_s  drv     rep     tail    vdd     sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmld_r  mir     mir     vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmld_s  drv     mir     vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Start-up. While the replica is starved, the amplifier's pair sits at the
* replica's own V_SG and can't lift ngate, so xmsup does until the detector
* outruns the pull-down (1.5 uA at slow_cold, 3.1 uA at fast_hot). Keep the
* pull-down at l=15: at l=20 the slow_cold operating point with no supply fails.
xmsdet  kick    rep     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmspd   kick    vdd     vss     vss     sky130_fd_pr__nfet_01v8     w=0.42 l=15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmsup   drv     kick    vdd     vdd     sky130_fd_pr__pfet_01v8     w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* 3 pF dominant pole, 67 deg of phase margin at ss, 0 C and 1.65 V
xcgate  ngate   vss     sky130_fd_pr__cap_mim_m3_1  w=38 l=38

* ------------------------------------------------------------------------------
* Side p
* ------------------------------------------------------------------------------

* 0.62 pF, 4.3 times the NMOS gate node with its Miller part at fast_hot
xcn_p   rf_p    gn_p    sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3

* 0.54 pF, 4.8 times the PMOS gate at fast_hot
xcp_p   rf_p    gp_p    sky130_fd_pr__cap_mim_m3_1  w=16.2 l=16.2

* NMOS bias feed, 37 kohm at fast_hot, far above the coupling reactance at RF
xrn_p   ngate   gn_p    vss     sky130_fd_pr__res_high_po   w=0.35 l=40

* PMOS gate fed from both outputs, so the difference cancels at the gate and the
* output common mode sees the PMOS as a diode at the blockers' beat. Fed from its
* own output alone the common mode at the 50 MHz beat gave the out-of-band IM3
* (transconductor term +0.29 dBm, tt, gm_blocker block run). l=11 gives +6.15 dBm
* for 0.15 dB of divider loss; l=5.5 gave +6.77 dBm for 0.5 dB.
xrp_p   out_p   gp_p    vss     sky130_fd_pr__res_high_po   w=1 l=11
xrp_px  out_m   gp_p    vss     sky130_fd_pr__res_high_po   w=1 l=11

* NMOS carries most of the gm, its gm per gate capacitance 4.7x the PMOS at slow_cold
xmn_p   out_p   gn_p    vss     vss     sky130_fd_pr__nfet_01v8     w=90 l=0.15 nf=25 as=13.57 ad=13.57 ps=101.14 pd=101.14

* PMOS width held down by the 530 ohm input limit (543 ohm at tt), V_SG 0.90 V at slow_cold
xmp_p   out_p   gp_p    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 nf=5 as=7.83 ad=7.83 ps=55.74 pd=55.74

* ------------------------------------------------------------------------------
* Side m
* ------------------------------------------------------------------------------

xcn_m   rf_m    gn_m    sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3
xcp_m   rf_m    gp_m    sky130_fd_pr__cap_mim_m3_1  w=16.2 l=16.2
xrn_m   ngate   gn_m    vss     sky130_fd_pr__res_high_po   w=0.35 l=40
xrp_m   out_m   gp_m    vss     sky130_fd_pr__res_high_po   w=1 l=11
xrp_mx  out_p   gp_m    vss     sky130_fd_pr__res_high_po   w=1 l=11
xmn_m   out_m   gn_m    vss     vss     sky130_fd_pr__nfet_01v8     w=90 l=0.15 nf=25 as=13.57 ad=13.57 ps=101.14 pd=101.14
xmp_m   out_m   gp_m    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 nf=5 as=7.83 ad=7.83 ps=55.74 pd=55.74

.ends gm_inverter_core

* ------------------------------------------------------------------------------
* Block pins
* ------------------------------------------------------------------------------
.subckt gm_inverter vdd vss rf_p rf_m ibias out_p out_m
xcore  vdd vss rf_p rf_m ibias out_p out_m ngate ngate gm_inverter_core
.ends gm_inverter
