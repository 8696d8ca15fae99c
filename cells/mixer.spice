* ==============================================================================
* mixer.spice    Downconverter top level, wiring only
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with the TIA loop and the LO supply brought out
* ------------------------------------------------------------------------------
* Benches reach drv_x apart from if_x to break the TIA loop, and vdd_lo apart
* from vdd to read the LO driver's own current. The IP pins are on mixer below.
.subckt mixer_core vdd vdd_lo vss rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 drv_p drv_m if_p if_m
xbias  vdd    vss ibias_gm ibias_tia vss                bias_ref
xgm    vdd    vss rf_p rf_m ibias_gm out_p out_m        gm_inverter
xquad  vss    out_p out_m lo_p lo_m vg_p vg_m           quad
xlo    vdd_lo vss lo_in_p lo_in_m lo_en lo_p lo_m       lo_driver
xtia   vdd    vss vg_p vg_m ibias_tia step1 step2 drv_p drv_m if_p if_m tia

* Route loads, 0.1 fF/um of the floor plan's routes between the drawn blocks
cw_out_p      out_p      vss  3.3f
cw_out_m      out_m      vss  3.3f
cw_lo_p       lo_p       vss  4.9f
cw_lo_m       lo_m       vss  4.9f
cw_vg_p       vg_p       vss  11.4f
cw_vg_m       vg_m       vss  10.0f
cw_ibias_gm   ibias_gm   vss  5.1f
cw_ibias_tia  ibias_tia  vss  10.3f
.ends mixer_core

* ------------------------------------------------------------------------------
* IP pins
* ------------------------------------------------------------------------------
.subckt mixer vdd vss rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_p if_m
xcore  vdd vdd vss rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_p if_m if_p if_m mixer_core
.ends mixer
