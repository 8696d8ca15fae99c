bias_ref_startup: reference start-up from a supply ramp and held gate lines
* ==============================================================================
* bias_ref_startup.sp    Start-up of the reference
* ==============================================================================

* Three copies run side by side. Copy 1 sees the supply ramp. Copies 2 and 3
* start at full supply, copy 2 with both gate lines held at zero current and
* copy 3 with the PMOS gate line held at 0 V, through the operating point.
* No uic: .ic only holds its nodes while the operating point is found.
.param t_ramp = 1u
.param t_stop = 10u
.param t_step = 2n
.param band   = 0.01
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}
.csparam band   = {band}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd1    vdd1    0       pwl(0 0 {t_ramp} {vdd})
vdd2    vdd2    0       {vdd}
vdd3    vdd3    0       {vdd}

* ------------------------------------------------------------------------------
* Copies loaded as in the circuit, output currents apart
* ------------------------------------------------------------------------------

.subckt startup_copy vdd ibias_gm gm_ref ibias_tia tia_diode
xref    vdd     0       ibias_gm  ibias_tia  0 bias_ref
xgm     vdd     0       rf_p      rf_m       gm_ref  out_p  out_m  gm_inverter
rsrc_p  rf_p    0       50
rsrc_m  rf_m    0       50
xptia   tia_diode tia_diode vdd   vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6
.ends startup_copy

x1      vdd1    ibias_gm1 gm_ref1 ibias_tia1 tia_diode1 startup_copy
x2      vdd2    ibias_gm2 gm_ref2 ibias_tia2 tia_diode2 startup_copy
x3      vdd3    ibias_gm3 gm_ref3 ibias_tia3 tia_diode3 startup_copy

vigm1   ibias_gm1  gm_ref1    0
vigm2   ibias_gm2  gm_ref2    0
vigm3   ibias_gm3  gm_ref3    0
vitia1  tia_diode1 ibias_tia1 0
vitia2  tia_diode2 ibias_tia2 0
vitia3  tia_diode3 ibias_tia3 0

* ------------------------------------------------------------------------------
* Held starting states
* ------------------------------------------------------------------------------

.ic v(x2.xref.pgate)={vdd} v(x2.xref.ngate)=0 v(x3.xref.pgate)=0

* Gear integration, because trapezoidal steps leave the sensed currents
* ringing from step to step once the nodes have settled
.option method=gear

.control
save i(vigm1) i(vigm2) i(vigm3) i(vitia1) i(vitia2) i(vitia3)
tran $&t_step $&t_stop 0 $&t_step

* ------------------------------------------------------------------------------
* Final currents over the last microsecond
* ------------------------------------------------------------------------------

let t_end   = $&t_stop
let t_final = t_end - 1u
let igm1    = -1
let igm2    = -1
let igm3    = -1
let itia1   = -1
let itia2   = -1
let itia3   = -1
meas tran igm1  avg i(vigm1)  from=$&t_final to=$&t_end
meas tran igm2  avg i(vigm2)  from=$&t_final to=$&t_end
meas tran igm3  avg i(vigm3)  from=$&t_final to=$&t_end
meas tran itia1 avg i(vitia1) from=$&t_final to=$&t_end
meas tran itia2 avg i(vitia2) from=$&t_final to=$&t_end
meas tran itia3 avg i(vitia3) from=$&t_final to=$&t_end

* ------------------------------------------------------------------------------
* Last time outside the band around the final current
* ------------------------------------------------------------------------------

let err1 = abs(i(vigm1) - igm1) / abs(igm1)
let err2 = abs(i(vigm2) - igm2) / abs(igm2)
let err3 = abs(i(vigm3) - igm3) / abs(igm3)
let ts1  = -1
let ts2  = -1
let ts3  = -1
meas tran ts1 when err1=$&band cross=last
meas tran ts2 when err2=$&band cross=last
meas tran ts3 when err3=$&band cross=last

let settle_ramp_us = ts1 * 1e6
let settle_off_us  = ts2 * 1e6
let settle_on_us   = ts3 * 1e6
let ibias_gm_ua    = igm1 * 1e6
let ibias_tia_ua   = itia1 * 1e6

* Largest minus smallest of three is half the sum of the pair distances
let state_spread_pct = 50 * (abs(igm1 - igm2) + abs(igm2 - igm3) + abs(igm1 - igm3)) / igm1

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

if (igm1 > 0) & (igm2 > 0) & (igm3 > 0) & (itia1 > 0) & (itia2 > 0) & (itia3 > 0)
  echo "ibias_gm_ua = $&ibias_gm_ua"
  echo "ibias_tia_ua = $&ibias_tia_ua"
  echo "state_spread_pct = $&state_spread_pct"
end
if ts1 > 0
  echo "settle_ramp_us = $&settle_ramp_us"
end
if ts2 > 0
  echo "settle_off_us = $&settle_off_us"
end
if ts3 > 0
  echo "settle_on_us = $&settle_on_us"
end
.endc

.end
