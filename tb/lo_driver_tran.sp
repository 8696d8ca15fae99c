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

* The drawn quad's devices are renumbered, so a lone switch with its gate high
* and its source at 0.30 V reports the threshold.
vrep_g  rep_g  0  dc {vdd}
vrep_s  rep_s  0  dc 0.30
xrep  rep_s  rep_g  rep_s  0  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

.control
op
let vth = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[vth]
set vth_sw = $&vth

save v(vdd) v(lo_p) v(lo_m) i(vsup)
tran 0.5p 90n 0 1p

* Park levels
let lo_p_park = -999
let lo_m_park = -999
meas tran lo_p_park min v(lo_p) from=3n to=4.8n
meas tran lo_m_park max v(lo_m) from=3n to=4.8n

* Running figures over 80 to 90 ns. The driver's input bias settles with a
* time constant near 20 ns, and a window from 14 ns read the duty up to 1.3
* points off and lo_p and lo_m up to 0.5 points apart at slow_cold.
let vs = -999
meas tran vs avg v(vdd) from=80n to=90n
let v10 = 0.1 * vs
let v50 = 0.5 * vs
let v90 = 0.9 * vs

let iavg = 1
meas tran iavg avg i(vsup) from=80n to=90n
let idd = -1e3 * iavg

let t10 = -999
let t90 = -999
let t10m = -999
let t90m = -999
meas tran t10 when v(lo_p)=$&v10 rise=1 td=80n
meas tran t90 when v(lo_p)=$&v90 rise=1 td=$&t10
meas tran t10m when v(lo_m)=$&v10 rise=1 td=80n
meas tran t90m when v(lo_m)=$&v90 rise=1 td=$&t10m
let rise_p = (t90 - t10) * 1e12
let rise_m = (t90m - t10m) * 1e12

let f90 = -999
let f10 = -999
let f90m = -999
let f10m = -999
meas tran f90 when v(lo_p)=$&v90 fall=1 td=80n
meas tran f10 when v(lo_p)=$&v10 fall=1 td=$&f90
meas tran f90m when v(lo_m)=$&v90 fall=1 td=80n
meas tran f10m when v(lo_m)=$&v10 fall=1 td=$&f90m
let fall_p = (f10 - f90) * 1e12
let fall_m = (f10m - f90m) * 1e12

* Duty over eight whole periods from interpolated mid-rail crossings. The
* average of a logical vector is quantized by the time step, about 0.04 points.
let ta = -999
let tb = -999
let tam = -999
let tbm = -999
meas tran ta when v(lo_p)=$&v50 rise=1 td=80n
meas tran tb when v(lo_p)=$&v50 rise=9 td=80n
meas tran tam when v(lo_m)=$&v50 rise=1 td=80n
meas tran tbm when v(lo_m)=$&v50 rise=9 td=80n

let high = 0
let high_m = 0
let periods = 0
let k = 1
while k <= 8
  let t_up = -999
  let t_down = -999
  let t_up_m = -999
  let t_down_m = -999
  meas tran t_up when v(lo_p)=$&v50 rise=$&k td=80n
  meas tran t_down when v(lo_p)=$&v50 fall=1 td=$&t_up
  meas tran t_up_m when v(lo_m)=$&v50 rise=$&k td=80n
  meas tran t_down_m when v(lo_m)=$&v50 fall=1 td=$&t_up_m
  if t_up > 0 & t_down > t_up & t_up_m > 0 & t_down_m > t_up_m
    let high = high + t_down - t_up
    let high_m = high_m + t_down_m - t_up_m
    let periods = periods + 1
  end
  let k = k + 1
end

let duty = -999
let duty_m = -999
if periods = 8 & ta > 0 & tb > ta & tam > 0 & tbm > tam
  let duty = high / (tb - ta)
  let duty_m = high_m / (tbm - tam)
end

* Crossing level and the gap with both switch pairs below vg + V_th. A negative
* gap is an overlap with both pairs on.
let von = 0.30 + $vth_sw
let vx_r = -999
let vx_f = -999
let tx_f = -999
meas tran vx_r find v(lo_p) when v(lo_p)=v(lo_m) rise=1 td=80n
meas tran vx_f find v(lo_p) when v(lo_p)=v(lo_m) fall=1 td=80n
meas tran tx_f when v(lo_p)=v(lo_m) fall=1 td=80n
let tstart = tx_f - 250e-12
let toff = -999
let ton = -999
meas tran toff when v(lo_p)=$&von fall=1 td=$&tstart
meas tran ton when v(lo_m)=$&von rise=1 td=$&tstart
let gap_f = (ton - toff) * 1e12
let tx_r = -999
meas tran tx_r when v(lo_p)=v(lo_m) rise=1 td=80n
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
echo "von_v = $&von"
if tx_f > 0 & tx_r > 0 & toff > 0 & ton > 0 & toff_r > 0 & ton_r > 0
  let gap = max(gap_f, gap_r)
  echo "gap_ps = $&gap"
end
.endc

.end
