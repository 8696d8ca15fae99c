lo_driver duty into the quad's switch gates
* ==============================================================================
* lo_driver_duty.sp    LO duty, edges and current at the quad-side pins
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
* Driver
* ------------------------------------------------------------------------------
xdrv   vdd  0  lo_in_p  lo_in_m  lo_en  lo_p  lo_m  lo_driver

* Route to the quad
croute_p  lo_p  0  10f
croute_m  lo_m  0  10f

* ------------------------------------------------------------------------------
* Quad switch gates
* ------------------------------------------------------------------------------
* The quad is not a cell of this configuration, so its four switches are built
* here from kit devices with its drawn junctions. The drains share the quad's
* nodes a and b, each held at mid-rail through 1 kohm, so the off switch's
* drain follows the on switch as in the quad.
vmid   mid   0  dc {vdd/2}
rd_a   mid   a  1k
rd_b   mid   b  1k
vvg_p  vg_p  0  dc 0.30
vvg_m  vg_m  0  dc 0.30

xsw_ap  a  lo_p  vg_p  0  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_bm  b  lo_p  vg_m  0  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_am  a  lo_m  vg_m  0  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9
xsw_bp  b  lo_m  vg_p  0  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

.control
save v(vdd) v(lo_p) v(lo_m) i(vsup)
tran 0.5p 90n 0 1p

* ------------------------------------------------------------------------------
* Levels and current
* ------------------------------------------------------------------------------
* The input bias settles with a time constant near 20 ns, so every figure is
* taken over 80 to 90 ns.
let vs = -999
meas tran vs avg v(vdd) from=80n to=90n
let v10 = 0.1 * vs
let v50 = 0.5 * vs
let v90 = 0.9 * vs

let iavg = 1
meas tran iavg avg i(vsup) from=80n to=90n
let idd = -1e3 * iavg

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Duty
* ------------------------------------------------------------------------------
* Eight whole periods from interpolated mid-rail crossings, each phase apart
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
let periods_m = 0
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
  if t_up > 0 & t_down > t_up
    let high = high + t_down - t_up
    let periods = periods + 1
  end
  if t_up_m > 0 & t_down_m > t_up_m
    let high_m = high_m + t_down_m - t_up_m
    let periods_m = periods_m + 1
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
if periods = 8 & ta > 0 & tb > ta
  let duty_p = 100 * high / (tb - ta)
  echo "duty_pct = $&duty_p"
end
if periods_m = 8 & tam > 0 & tbm > tam
  let duty_m = 100 * high_m / (tbm - tam)
  echo "duty_pct = $&duty_m"
end
if t10 > 0 & t90 > 0 & t10m > 0 & t90m > 0
  let rise = max(rise_p, rise_m)
  echo "rise_ps = $&rise"
end
if f10 > 0 & f90 > 0 & f10m > 0 & f90m > 0
  let fall = max(fall_p, fall_m)
  echo "fall_ps = $&fall"
end
if iavg < 0
  echo "idd_ma = $&idd"
end
.endc

.end
