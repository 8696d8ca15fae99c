lo_driver transient into the quad gates
* ==============================================================================
* lo_driver_tran.sp    LO edges, duty, current and park levels
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vsup   vdd     0  dc {vdd}
ven    en_src  0  pwl(0 0  5n 0  5.1n {vdd})
ren    en_src  lo_en  100

* ------------------------------------------------------------------------------
* LO sources, 50 ohm per side
* ------------------------------------------------------------------------------
vlo_p  src_p  0  dc 0  sin(0 0.6 1.5g 0 0 0)
vlo_m  src_m  0  dc 0  sin(0 0.6 1.5g 0 0 180)
rlo_p  src_p  lo_in_p  50
rlo_m  src_m  lo_in_m  50

* ------------------------------------------------------------------------------
* Driver and its quad
* ------------------------------------------------------------------------------
xdrv   vdd  0  lo_in_p  lo_in_m  lo_en  lo_p  lo_m  lo_driver
xquad  0  q_in_p  q_in_m  lo_p  lo_m  vg_p  vg_m  quad

* Transconductor outputs at mid-rail through 1 kohm, TIA inputs at 0.30 V
vmid   mid   0  dc {vdd/2}
rgm_p  mid   q_in_p  1k
rgm_m  mid   q_in_m  1k
vvg_p  vg_p  0  dc 0.30
vvg_m  vg_m  0  dc 0.30

.control
op
let vth = @m.xquad.xsw_ap.msky130_fd_pr__nfet_01v8_lvt[vth]
set vth_sw = $&vth

save v(vdd) v(lo_p) v(lo_m) i(vsup)
tran 0.5p 20n 0 1p

* Park levels
let lo_p_park = -999
let lo_m_park = -999
meas tran lo_p_park min v(lo_p) from=3n to=4.8n
meas tran lo_m_park max v(lo_m) from=3n to=4.8n

* Running figures over 14 to 20 ns, nine whole LO periods
let vs = -999
meas tran vs avg v(vdd) from=14n to=20n
let v10 = 0.1 * vs
let v50 = 0.5 * vs
let v90 = 0.9 * vs

let iavg = 1
meas tran iavg avg i(vsup) from=14n to=20n
let idd = -1e3 * iavg

let t10 = -999
let t90 = -999
let t10m = -999
let t90m = -999
meas tran t10 when v(lo_p)=$&v10 rise=1 td=14n
meas tran t90 when v(lo_p)=$&v90 rise=1 td=$&t10
meas tran t10m when v(lo_m)=$&v10 rise=1 td=14n
meas tran t90m when v(lo_m)=$&v90 rise=1 td=$&t10m
let rise_p = (t90 - t10) * 1e12
let rise_m = (t90m - t10m) * 1e12

let f90 = -999
let f10 = -999
let f90m = -999
let f10m = -999
meas tran f90 when v(lo_p)=$&v90 fall=1 td=14n
meas tran f10 when v(lo_p)=$&v10 fall=1 td=$&f90
meas tran f90m when v(lo_m)=$&v90 fall=1 td=14n
meas tran f10m when v(lo_m)=$&v10 fall=1 td=$&f90m
let fall_p = (f10 - f90) * 1e12
let fall_m = (f10m - f90m) * 1e12

* Duty over eight whole periods
let ta = -999
let tb = -999
meas tran ta when v(lo_p)=$&v50 rise=1 td=14n
meas tran tb when v(lo_p)=$&v50 rise=9 td=14n
let high = v(lo_p) gt v50
let duty = -999
meas tran duty avg high from=$&ta to=$&tb

let tam = -999
let tbm = -999
meas tran tam when v(lo_m)=$&v50 rise=1 td=14n
meas tran tbm when v(lo_m)=$&v50 rise=9 td=14n
let high_m = v(lo_m) gt v50
let duty_m = -999
meas tran duty_m avg high_m from=$&tam to=$&tbm

* Crossing level and the gap with both switch pairs below vg + V_th. A negative
* gap is an overlap with both pairs on.
let von = 0.30 + $vth_sw
let vx_r = -999
let vx_f = -999
let tx_f = -999
meas tran vx_r find v(lo_p) when v(lo_p)=v(lo_m) rise=1 td=14n
meas tran vx_f find v(lo_p) when v(lo_p)=v(lo_m) fall=1 td=14n
meas tran tx_f when v(lo_p)=v(lo_m) fall=1 td=14n
let tstart = tx_f - 250e-12
let toff = -999
let ton = -999
meas tran toff when v(lo_p)=$&von fall=1 td=$&tstart
meas tran ton when v(lo_m)=$&von rise=1 td=$&tstart
let gap_f = (ton - toff) * 1e12
let tx_r = -999
meas tran tx_r when v(lo_p)=v(lo_m) rise=1 td=14n
let tstart = tx_r - 250e-12
let toff_r = -999
let ton_r = -999
meas tran toff_r when v(lo_m)=$&von fall=1 td=$&tstart
meas tran ton_r when v(lo_p)=$&von rise=1 td=$&tstart
let gap_r = (ton_r - toff_r) * 1e12

* Report
if t10 > 0 & t90 > 0 & t10m > 0 & t90m > 0
  let rise = max(rise_p, rise_m)
  echo "rise_ps = $&rise"
end
if f10 > 0 & f90 > 0 & f10m > 0 & f90m > 0
  let fall = max(fall_p, fall_m)
  echo "fall_ps = $&fall"
end
if ta > 0 & tb > ta & duty > 0
  let duty_pct = 100 * duty
  echo "duty_pct = $&duty_pct"
end
if tam > 0 & tbm > tam & duty_m > 0
  let duty_m_pct = 100 * duty_m
  echo "duty_m_pct = $&duty_m_pct"
end
if iavg < 0
  echo "idd_ma = $&idd"
end
if lo_p_park > -999 & lo_m_park > -999
  echo "lo_p_park_v = $&lo_p_park"
  echo "lo_m_park_v = $&lo_m_park"
end
if vx_r > -999 & vx_f > -999
  let vcross = (vx_r + vx_f) / 2
  echo "vcross_v = $&vcross"
end
if toff > 0 & ton > 0 & toff_r > 0 & ton_r > 0
  let gap = max(gap_f, gap_r)
  echo "gap_ps = $&gap"
end
.endc

.end
