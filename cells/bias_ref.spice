* ==============================================================================
* bias_ref.spice    Constant-gm beta-multiplier reference
* ==============================================================================

.subckt bias_ref vdd vss ibias_gm ibias_tia

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* NMOS unit, Vov about 0.2 V at 50 uA, L = 2 for supply rejection
xmn1    ngate     ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=17.5 l=2 nf=2 as=5.08 ad=2.54 ps=36.16 pd=18.08

* K = 4 from four unit instances
xmn2a   pgate     ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=17.5 l=2 nf=2 as=5.08 ad=2.54 ps=36.16 pd=18.08
xmn2b   pgate     ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=17.5 l=2 nf=2 as=5.08 ad=2.54 ps=36.16 pd=18.08
xmn2c   pgate     ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=17.5 l=2 nf=2 as=5.08 ad=2.54 ps=36.16 pd=18.08
xmn2d   pgate     ngate   nsrc    vss     sky130_fd_pr__nfet_01v8     w=17.5 l=2 nf=2 as=5.08 ad=2.54 ps=36.16 pd=18.08

* R_ref, two R_F units in parallel exactly as R_F is built, so gm*R_F is a ratio
xrref1  nsrc      vss     vss     sky130_fd_pr__res_high_po   w=1 l=10
xrref2  nsrc      vss     vss     sky130_fd_pr__res_high_po   w=1 l=10

* lvt keeps V_SG near 0.76 V, so MN2 holds saturation at 1.35 V
xmp1    ngate     pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
xmp2    pgate     pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* Source into the gm_inverter diode, 1:1 copy of MP2
xmp3    ibias_gm  pgate   vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* Sink from the tia diode, 1:1 copy of MN1
xmn3    ibias_tia ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=17.5 l=2 nf=2 as=5.08 ad=2.54 ps=36.16 pd=18.08

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Always-on pull-up of about 0.6 uA
xms1    kick      vss     vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* Discharges kick once ngate reaches a V_GS
xms2    kick      ngate   vss     vss     sky130_fd_pr__nfet_01v8     w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Injects from pgate into the NMOS diode while the core is off. Once running,
* its V_GS is about -0.75 V, so it is fully off.
xms3    pgate     kick    ngate   vss     sky130_fd_pr__nfet_01v8     w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_ibias_gm  ibias_gm  vss  20f
cw_ibias_tia ibias_tia vss  20f

.ends bias_ref
