* ==============================================================================
* bias_ref.spice    Constant-gm beta-multiplier reference
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with the drain-equalising loop brought out
* ------------------------------------------------------------------------------
* The stability bench reaches drv apart from pgate to break the loop.
* bias_ref below joins them, and keeps pgate and ngate as its own nodes so
* start-up benches can hold both by name.
.subckt bias_ref_core vdd vss ibias_gm ibias_tia ibias_tia_q drv pgate ngate

* NMOS unit, V_GS 0.75 V at 50.4 uA at tt. L = 4 holds the tia copy to
* +1.0 % from 1.35 to 1.65 V at tt.
xmn1    ngate     ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16

* K = 4 from four unit instances, 12.6 uA each at gm/I_D = 16 /V at tt
xmn2a   nd2       ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16
xmn2b   nd2       ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16
xmn2c   nd2       ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16
xmn2d   nd2       ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16

* R_ref, two R_F units in parallel exactly as R_F is built, so gm*R_F is a ratio.
* 1.81 kohm at tt.
xrref1  nsrc      vss     vss     sky130_fd_pr__res_high_po   w=1 l=10
xrref2  nsrc      vss     vss     sky130_fd_pr__res_high_po   w=1 l=10

* PMOS pair, each in two halves drawn ABBA. The amplifier holds nd2 at ngate,
* so both see V_SD 0.60 V against V_dsat 0.22 V at slow_cold.
xmp1a   ngate     pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
xmp1b   ngate     pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
xmp2a   nd2       pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
xmp2b   nd2       pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* ------------------------------------------------------------------------------
* Drain-equalising amplifier
* ------------------------------------------------------------------------------

* Tail copy of MN1, 2.5 uA at slow_cold
xmtail  tail      ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=2.8 l=4 as=0.812 ad=0.812 ps=6.18 pd=6.18

* lvt pair leaves the tail V_DS 0.32 V against V_dsat 0.25 V at fast_hot
xmin_d  mir       nd2     tail    vss     sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xmin_g  drv       ngate   tail    vss     sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* Loads at the PMOS pair's current density, systematic offset under 0.6 mV
* at every corner
xmld_m  mir       mir     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 as=0.928 ad=0.928 ps=6.98 pd=6.98
xmld_o  drv       mir     vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=3.2 l=4 as=0.928 ad=0.928 ps=6.98 pd=6.98

* Miller capacitor across MP2 (2.2 pF) and nulling resistor (28 kohm) for a
* left-half-plane zero, 80 deg of phase margin at fast_hot
xccomp  pgate     comp    sky130_fd_pr__cap_mim_m3_1  w=35 l=35
xrcomp  comp      nd2     vss     sky130_fd_pr__res_high_po   w=0.35 l=30

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* Source into the gm_inverter reference copy, 1:1 copy of MP2. Moves -0.8 %
* from 1.35 to 1.65 V at tt, because its V_SD stays near 0.88 V while the
* pair's follows vdd. Drawn in two halves at the ends of the pair's row.
xmp3a   ibias_gm  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
xmp3b   ibias_gm  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* Sink from the tia diode, 1:1 copy of MN1. V_DS 0.62 V against V_dsat
* 0.16 V at slow_cold.
xmn3    ibias_tia ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16

* The I/Q pair's second TIA takes its own copy. The single path ties it to vss.
xmn3q   ibias_tia_q ngate vss     vss     sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Always-on pull-up, 0.62 uA at tt and 1.1 uA at fast_hot
xms1    kick      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Discharges kick once ngate reaches a V_GS, to 27 mV at fast_hot
xms2    kick      ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Pulls the PMOS gate line low while the core is off. From gate lines held
* off, the output settles to 1 % in 1.5 us at slow_cold.
xms3    pgate     kick    vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends bias_ref_core

* ------------------------------------------------------------------------------
* Block pins
* ------------------------------------------------------------------------------
.subckt bias_ref vdd vss ibias_gm ibias_tia ibias_tia_q
xcore  vdd vss ibias_gm ibias_tia ibias_tia_q pgate pgate ngate bias_ref_core
.ends bias_ref
