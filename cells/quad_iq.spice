* ==============================================================================
* quad_iq.spice    25 % duty I/Q switching cell with MIM coupling
* ==============================================================================

.subckt quad_iq vss in_p in_m lo_0 lo_90 lo_180 lo_270 vg_i_p vg_i_m vg_q_p vg_q_m

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* As in the quad, 2 pF and 53 ohm at 1.5 GHz. One a side feeds all four
* switches of that side, since only one of them conducts at a time.
xcin_p  in_p  a  sky130_fd_pr__cap_mim_m3_1  w=31  l=31
xcin_m  in_m  b  sky130_fd_pr__cap_mim_m3_1  w=31  l=31

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* The quad's 48 um in 8 fingers, R_on 35.5 ohm at slow_cold with vg_x at
* 0.30 V. Each LO phase drives two gates, the load of one phase of the quad.

* 0 degrees, I path
xsw_a0    a  lo_0    vg_i_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_b0    b  lo_0    vg_i_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

* 90 degrees, Q path
xsw_a90   a  lo_90   vg_q_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_b90   b  lo_90   vg_q_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

* 180 degrees, I path crossed
xsw_a180  a  lo_180  vg_i_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_b180  b  lo_180  vg_i_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

* 270 degrees, Q path crossed
xsw_a270  a  lo_270  vg_q_m  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_b270  b  lo_270  vg_q_p  vss  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Not drawn yet. At 0.1 fF/um from a sketch of two switch columns 60 um
* tall: each coupling node runs 90 um across both, each vg_x strap 60 um.
cw_a      a       vss  9f
cw_b      b       vss  9f
cw_vg_ip  vg_i_p  vss  6f
cw_vg_im  vg_i_m  vss  6f
cw_vg_qp  vg_q_p  vss  6f
cw_vg_qm  vg_q_m  vss  6f

.ends quad_iq
