gm_servo_loop: transconductor gate servo loop gain by Tian's injection
* ==============================================================================
* gm_servo_loop.sp    Gate servo loop gain and phase margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

vsupply vdd       0         {vdd}

xref    vdd       0         ibias_gm  ibias_tia  0 bias_ref

* tia diode on the sink output
xptia   ibias_tia ibias_tia vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ------------------------------------------------------------------------------
* Transconductor with the drv to ngate join broken
* ------------------------------------------------------------------------------

xdut    vdd       0         rf_p      rf_m       ibias_gm  out_p  out_m  drv  ngate  gm_inverter_core

* Series voltage and shunt current injection at the break, v(ngate) = v(drv) + vinj
vinj    ngate     drv       dc 0 ac 1
iinj    0         ngate     dc 0 ac 0

* Closed copy on its own reference. Its gate line must match the broken copy's,
* which shows that the break kept the operating point.
xref2   vdd       0         ibias2    ibias_tia2  0 bias_ref
xptia2  ibias_tia2 ibias_tia2 vdd     vdd        sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xclosed vdd       0         rf2_p     rf2_m      ibias2    out2_p out2_m  gm_inverter

* ------------------------------------------------------------------------------
* Idle RF source, quad and tia input stand-in
* ------------------------------------------------------------------------------

rsrc_p  rf_p    0       50
rsrc_m  rf_m    0       50
rsrc2_p rf2_p   0       50
rsrc2_m rf2_m   0       50

xcq_p   out_p   q_p     sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
xcq_m   out_m   q_m     sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
rsw_p   q_p     s_p     30
rsw_m   q_m     s_m     30
vvg_p   s_p     0       dc 0.30
vvg_m   s_m     0       dc 0.30

xcq2_p  out2_p  q2_p    sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
xcq2_m  out2_m  q2_m    sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
rsw2_p  q2_p    s_p     30
rsw2_m  q2_m    s_m     30

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let servo_error_mv = 1e3 * (v(ibias_gm) - v(xdut.rep))
let rep_to_out_mv  = 1e3 * (v(xdut.rep) - (v(out_p) + v(out_m)) / 2)
let ngate_v        = v(ngate)
let break_dc_mv    = 1e3 * (v(ngate) - v(xclosed.ngate))
let vout_dc_v      = v(out_p)
set servo_error_mv = $&servo_error_mv
set rep_to_out_mv  = $&rep_to_out_mv
set ngate_v        = $&ngate_v
set break_dc_mv    = $&break_dc_mv
set vout_dc_v      = $&vout_dc_v

* ------------------------------------------------------------------------------
* Voltage then current injection
* ------------------------------------------------------------------------------

ac dec 40 1e3 1e10
let tv = -v(drv) / v(ngate)

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1e3 1e10
let iy    = i(vinj)
let ti    = iy / (1 - iy)
* Tian: return ratio from the voltage and current loop gains
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag  = abs(tloop)
let tdeg  = 180 / pi * cph(tloop)

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------

* Sentinels, since a failed measure keeps the old value
let f_unity  = -1
let f_180    = -1
let ph_unity = 0
let gain_180 = 0

meas ac f_unity  when tmag=1 fall=1
meas ac f_180    when tdeg=-180 fall=1
let loop_gain_db = db(tmag[0])
let dc_sign      = real(tloop[0])
set loop_gain_db = $&loop_gain_db
set dc_sign      = $&dc_sign
set f_unity      = $&f_unity
set f_180        = $&f_180
if $f_unity > 0
  meas ac ph_unity find tdeg at=$f_unity
  let pm_deg      = 180 + ph_unity
  let f_unity_mhz = f_unity / 1e6
  set pm_deg      = $&pm_deg
  set f_unity_mhz = $&f_unity_mhz
end
if $f_180 > 0
  meas ac gain_180 find tmag at=$f_180
  let gain_margin = -db(gain_180)
  set gain_margin = $&gain_margin
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

echo "ngate_v = $ngate_v"
echo "break_dc_mv = $break_dc_mv"
echo "vout_dc_v = $vout_dc_v"
echo "servo_error_mv = $servo_error_mv"
echo "rep_to_out_mv = $rep_to_out_mv"
if $dc_sign > 0
  echo "loop_gain_db = $loop_gain_db"
  if $f_unity > 0
    echo "f_unity_mhz = $f_unity_mhz"
    echo "pm_deg = $pm_deg"
  end
  if $f_180 > 0
    echo "gain_margin_db = $gain_margin"
  end
end
.endc

.end
