gm_servo_startup: transconductor gate servo start-up from a supply ramp and held gate lines
* ==============================================================================
* gm_servo_startup.sp    Start-up of the transconductor gate servo
* ==============================================================================

* Three copies run side by side. Copy 1 sees the supply ramp, and copies 2 and 3
* start at full supply with the gate line held at 0 V and at vdd through the
* operating point. No uic: .ic only holds its nodes while the operating point
* is found.
.param t_ramp = 1u
.param t_stop = 10u
.param t_step = 2n
.param band   = 0.01
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}
.csparam band   = {band}

* ------------------------------------------------------------------------------
* Supplies, the block's current apart
* ------------------------------------------------------------------------------

vdd1    vdd1    0       pwl(0 0 {t_ramp} {vdd})
vdd2    vdd2    0       {vdd}
vdd3    vdd3    0       {vdd}
vgm1    vdd1    vgm1    0
vgm2    vdd2    vgm2    0
vgm3    vdd3    vgm3    0

* ------------------------------------------------------------------------------
* Copies with idle RF sources and a quad stand-in
* ------------------------------------------------------------------------------

.subckt startup_copy vdd vdd_gm
xref    vdd     0       ibias_gm  ibias_tia  0 bias_ref
xptia   ibias_tia ibias_tia vdd   vdd        sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdut    vdd_gm  0       rf_p      rf_m       ibias_gm  out_p  out_m  gm_inverter
rsrc_p  rf_p    0       50
rsrc_m  rf_m    0       50
xcq_p   out_p   q_p     sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
xcq_m   out_m   q_m     sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
rsw_p   q_p     0       30
rsw_m   q_m     0       30
.ends startup_copy

x1      vdd1    vgm1    startup_copy
x2      vdd2    vgm2    startup_copy
x3      vdd3    vgm3    startup_copy

* ------------------------------------------------------------------------------
* Held starting states
* ------------------------------------------------------------------------------

.ic v(x2.xdut.ngate)=0 v(x3.xdut.ngate)={vdd}

.control
save i(vgm1) i(vgm2) i(vgm3) v(x1.xdut.ngate) v(x2.xdut.ngate) v(x3.xdut.ngate)
tran $&t_step $&t_stop 0 $&t_step

* ------------------------------------------------------------------------------
* Final currents over the last microsecond
* ------------------------------------------------------------------------------

let t_end   = $&t_stop
let t_final = t_end - 1u
let ifin1   = -1
let ifin2   = -1
let ifin3   = -1
let vng1    = -1
meas tran ifin1 avg i(vgm1) from=$&t_final to=$&t_end
meas tran ifin2 avg i(vgm2) from=$&t_final to=$&t_end
meas tran ifin3 avg i(vgm3) from=$&t_final to=$&t_end
meas tran vng1  avg v(x1.xdut.ngate) from=$&t_final to=$&t_end

* ------------------------------------------------------------------------------
* Last time outside the band around the final current
* ------------------------------------------------------------------------------

let err1 = abs(i(vgm1) - ifin1) / abs(ifin1)
let err2 = abs(i(vgm2) - ifin2) / abs(ifin2)
let err3 = abs(i(vgm3) - ifin3) / abs(ifin3)
let ts1  = -1
let ts2  = -1
let ts3  = -1
meas tran ts1 when err1=$&band cross=last
meas tran ts2 when err2=$&band cross=last
meas tran ts3 when err3=$&band cross=last

let settle_ramp_us = ts1 * 1e6
let settle_low_us  = ts2 * 1e6
let settle_high_us = ts3 * 1e6
let idd_gm_ma      = ifin1 * 1e3
let ngate_v        = vng1

* Largest minus smallest of three is half the sum of the pair distances
let state_spread_pct = 50 * (abs(ifin1 - ifin2) + abs(ifin2 - ifin3) + abs(ifin1 - ifin3)) / ifin1

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

if (ifin1 > 0) & (ifin2 > 0) & (ifin3 > 0)
  echo "idd_gm_ma = $&idd_gm_ma"
  echo "ngate_v = $&ngate_v"
  echo "state_spread_pct = $&state_spread_pct"
end
if ts1 > 0
  echo "settle_ramp_us = $&settle_ramp_us"
end
if ts2 > 0
  echo "settle_low_us = $&settle_low_us"
end
if ts3 > 0
  echo "settle_high_us = $&settle_high_us"
end
.endc

.end
