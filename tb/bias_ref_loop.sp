bias_ref_loop: reference drain-equalising loop gain by Tian's injection
* ==============================================================================
* bias_ref_loop.sp    Reference loop gain and phase margin
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply vdd       0         {vdd}

* ------------------------------------------------------------------------------
* Reference with the drv to pgate join broken
* ------------------------------------------------------------------------------

xdut    vdd       0         ibias_gm  ibias_tia  0  drv  pgate  ngate  bias_ref_core

* Series voltage and shunt current injection at the break, v(pgate) = v(drv) + vinj
vinj    pgate     drv       dc 0 ac 1
iinj    0         pgate     dc 0 ac 0

* Closed copy. Its gate line must match the broken copy's, which shows that
* the break kept the operating point.
xclosed vdd       0         ibias2    ibias_tia2  0 bias_ref

* ------------------------------------------------------------------------------
* Loads as in the circuit
* ------------------------------------------------------------------------------

xgm     vdd       0         rf_p      rf_m       ibias_gm  out_p  out_m  gm_inverter
rsrc_p  rf_p      0         50
rsrc_m  rf_m      0         50
xptia   ibias_tia ibias_tia vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6

xgm2    vdd       0         rf2_p     rf2_m      ibias2    out2_p out2_m gm_inverter
rsrc2_p rf2_p     0         50
rsrc2_m rf2_m     0         50
xptia2  ibias_tia2 ibias_tia2 vdd     vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let pgate_v        = v(pgate)
let break_dc_mv    = 1e3 * (v(pgate) - v(xclosed.pgate))
let drain_error_mv = 1e3 * (v(xdut.nd2) - v(ngate))
set pgate_v        = $&pgate_v
set break_dc_mv    = $&break_dc_mv
set drain_error_mv = $&drain_error_mv

* ------------------------------------------------------------------------------
* Voltage then current injection
* ------------------------------------------------------------------------------

ac dec 40 1e2 1e10
let tv = -v(drv) / v(pgate)

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1e2 1e10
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

echo "pgate_v = $pgate_v"
echo "break_dc_mv = $break_dc_mv"
echo "drain_error_mv = $drain_error_mv"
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
