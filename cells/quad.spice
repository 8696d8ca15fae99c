* ==============================================================================
* quad.spice    Passive NMOS switching quad with MIM coupling
* ==============================================================================

.subckt quad vss in_p in_m lo_p lo_m vg_p vg_m

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* 31 x 31 um gives about 2 pF, a few ohms at 1.5 GHz against the switch R_on
xcin_p  in_p  a  sky130_fd_pr__cap_mim_m3_1  w=31  l=31
xcin_m  in_m  b  sky130_fd_pr__cap_mim_m3_1  w=31  l=31

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* W = 48 um in 8 fingers holds R_on near 36 ohm at ss, 1.35 V, 0 C, V_SB = 0.3 V
xsw_ap  a  lo_p  vg_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=13.9  as=13.9  pd=53  ps=53
xsw_bm  b  lo_p  vg_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=13.9  as=13.9  pd=53  ps=53
xsw_am  a  lo_m  vg_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=13.9  as=13.9  pd=53  ps=53
xsw_bp  b  lo_m  vg_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=13.9  as=13.9  pd=53  ps=53

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_a     a     vss  10f
cw_b     b     vss  10f
cw_lo_p  lo_p  vss  15f
cw_lo_m  lo_m  vss  15f

.ends quad
