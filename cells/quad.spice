* ==============================================================================
* quad.spice    Passive NMOS switching quad with MIM coupling
* ==============================================================================

.subckt quad vss in_p in_m lo_p lo_m vg_p vg_m

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* 31 x 31 um gives about 2 pF, 53 ohm at 1.5 GHz, 1.5 to 2 times the switch R_on
xcin_p  in_p  a  sky130_fd_pr__cap_mim_m3_1  w=31  l=31
xcin_m  in_m  b  sky130_fd_pr__cap_mim_m3_1  w=31  l=31

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* W = 48 um in 8 fingers gives R_on 35.5 ohm at slow_cold with vg_x at 0.30 V.
* Junctions are the drawn ones, with the sources on the outer stripes.
xsw_ap  a  lo_p  vg_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_bm  b  lo_p  vg_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_am  a  lo_m  vg_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_bp  b  lo_m  vg_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

.ends quad
