gm_bias: reference output current into the transconductor at the operating point
* ==============================================================================
* gm_bias.sp    Reference current into the transconductor's ibias pin
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
Vsupply   vdd        0          {vdd}
xbias     vdd        0          ibias_ref  ibias_tia  0 bias_ref
xtia_load ibias_tia  ibias_tia  vdd        vdd        sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
Vibias    ibias_ref  ibias_gm   0

* ------------------------------------------------------------------------------
* Load of gm_two_tone, its source idle
* ------------------------------------------------------------------------------
Rsrc_p    rf_p       0          50
Rsrc_m    rf_m       0          50
xgm       vdd  0  rf_p  rf_m  ibias_gm  out_p  out_m  gm_inverter
xquad     0    out_p  out_m  lo_p  lo_m  vg_p  vg_m   quad
Vlo_p     lo_p       0          {vdd}
Vlo_m     lo_m       0          0
Rsense_p  vg_p       hold_p     10
Rsense_m  vg_m       hold_m     10
Vhold_p   hold_p     0          0.30
Vhold_m   hold_m     0          0.30

.control
op

* A reference stuck in its zero-current state gives leakage alone
let ibias_gm_ua = i(vibias) * 1e6
if ibias_gm_ua > 5
  echo "ibias_gm_ua = $&ibias_gm_ua"
end
.endc
.end
