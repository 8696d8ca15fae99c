* ==============================================================================
* gm_inverter.spice    Split-gate inverter transconductor, two sides
* ==============================================================================

.subckt gm_inverter vdd vss rf_p rf_m ibias out_p out_m

* ------------------------------------------------------------------------------
* NMOS gate bias
* ------------------------------------------------------------------------------

* One finger of the 25-finger main device. The main device sits at a lower
* V_DS than this diode, so 50 uA sets about 1.1 mA a side, not 1.25 mA.
xmbias  ibias   ibias   vss     vss     sky130_fd_pr__nfet_01v8     w=3.6 l=0.15 as=1.04 ad=1.04 ps=7.78 pd=7.78

* ------------------------------------------------------------------------------
* Side p
* ------------------------------------------------------------------------------

* 0.62 pF, five times the NMOS gate node including its Miller part
xcn_p   rf_p    gn_p    sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3

* 0.54 pF, 5.5 times the PMOS gate
xcp_p   rf_p    gp_p    sky130_fd_pr__cap_mim_m3_1  w=16.2 l=16.2

* 42 kohm bias feeds, far above the coupling reactance at RF
xrn_p   ibias   gn_p    vss     sky130_fd_pr__res_high_po   w=0.35 l=40
xrp_p   out_p   gp_p    vss     sky130_fd_pr__res_high_po   w=0.35 l=40

* NMOS carries most of the gm, since its gm per gate capacitance is about 4x the PMOS
xmn_p   out_p   gn_p    vss     vss     sky130_fd_pr__nfet_01v8     w=90 l=0.15 nf=25 as=13.57 ad=13.57 ps=101.14 pd=101.14

* PMOS width held down by the 530 ohm input limit, V_SG about 0.86 V
xmp_p   out_p   gp_p    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 nf=5 as=7.83 ad=7.83 ps=55.74 pd=55.74

* ------------------------------------------------------------------------------
* Side m
* ------------------------------------------------------------------------------

xcn_m   rf_m    gn_m    sky130_fd_pr__cap_mim_m3_1  w=17.3 l=17.3
xcp_m   rf_m    gp_m    sky130_fd_pr__cap_mim_m3_1  w=16.2 l=16.2
xrn_m   ibias   gn_m    vss     sky130_fd_pr__res_high_po   w=0.35 l=40
xrp_m   out_m   gp_m    vss     sky130_fd_pr__res_high_po   w=0.35 l=40
xmn_m   out_m   gn_m    vss     vss     sky130_fd_pr__nfet_01v8     w=90 l=0.15 nf=25 as=13.57 ad=13.57 ps=101.14 pd=101.14
xmp_m   out_m   gp_m    vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 nf=5 as=7.83 ad=7.83 ps=55.74 pd=55.74

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_rf_p   rf_p   vss  10f
cw_rf_m   rf_m   vss  10f
cw_out_p  out_p  vss  15f
cw_out_m  out_m  vss  15f
cw_ibias  ibias  vss  10f

.ends gm_inverter
