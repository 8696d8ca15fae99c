* ==============================================================================
* mixer_iq.spice    I/Q downconverter top level, wiring only
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with both TIA loops and the LO supply brought out
* ------------------------------------------------------------------------------
* Benches reach drv_x apart from if_x to break either TIA's loop, and vdd_lo,
* vdd_i and vdd_q apart from vdd to read lo_quadrature's and each TIA's own
* current. The IP pins are on mixer_iq below.
.subckt mixer_iq_core vdd vdd_lo vdd_i vdd_q vss rf_p rf_m lo2_in_p lo2_in_m lo_en step1 step2
+ drv_i_p drv_i_m drv_q_p drv_q_m if_i_p if_i_m if_q_p if_q_m
xbias  vdd    vss ibias_gm ibias_tia_i ibias_tia_q      bias_ref
xgm    vdd    vss rf_p rf_m ibias_gm out_p out_m        gm_inverter
xquad  vss    out_p out_m lo_0 lo_90 lo_180 lo_270 vg_i_p vg_i_m vg_q_p vg_q_m quad_iq
xlo    vdd_lo vss lo2_in_p lo2_in_m lo_en lo_0 lo_90 lo_180 lo_270 lo_quadrature
xtia_i vdd_i  vss vg_i_p vg_i_m ibias_tia_i step1 step2 drv_i_p drv_i_m if_i_p if_i_m tia_iq
xtia_q vdd_q  vss vg_q_p vg_q_m ibias_tia_q step1 step2 drv_q_p drv_q_m if_q_p if_q_m tia_iq

* Route loads, 0.1 fF/um of a floor-plan sketch: the two TIAs side by side,
* quad_iq under the gap between them with the transconductor on its left and
* lo_quadrature below it, and the reference beside the transconductor. Each
* vg_x runs 150 um, and the far TIA's bias line 300 um.
cw_out_p      out_p        vss  3.3f
cw_out_m      out_m        vss  3.3f
cw_lo_0       lo_0         vss  5.0f
cw_lo_90      lo_90        vss  5.0f
cw_lo_180     lo_180       vss  5.0f
cw_lo_270     lo_270       vss  5.0f
cw_vg_i_p     vg_i_p       vss  15.0f
cw_vg_i_m     vg_i_m       vss  15.0f
cw_vg_q_p     vg_q_p       vss  15.0f
cw_vg_q_m     vg_q_m       vss  15.0f
cw_ibias_gm   ibias_gm     vss  5.1f
cw_ibias_i    ibias_tia_i  vss  10.3f
cw_ibias_q    ibias_tia_q  vss  30.0f
.ends mixer_iq_core

* ------------------------------------------------------------------------------
* IP pins
* ------------------------------------------------------------------------------
.subckt mixer_iq vdd vss rf_p rf_m lo2_in_p lo2_in_m lo_en step1 step2 if_i_p if_i_m if_q_p if_q_m
xcore  vdd vdd vdd vdd vss rf_p rf_m lo2_in_p lo2_in_m lo_en step1 step2
+ if_i_p if_i_m if_q_p if_q_m if_i_p if_i_m if_q_p if_q_m mixer_iq_core
.ends mixer_iq
