lo_quadrature divider at a 3.6 GHz input
* ==============================================================================
* lo_quadrature_div.sp    Division and phase order at 3.6 GHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vsup   vdd     0  dc {vdd}
ven    en_src  0  pwl(0 0  3n 0  3.1n {vdd})
ren    en_src  lo_en  100

* ------------------------------------------------------------------------------
* Input at 3.6 GHz, 50 ohm per side
* ------------------------------------------------------------------------------
vlo_p  src_p  0  dc 0  sin(0 0.6 3.6g 0 0 0)
vlo_m  src_m  0  dc 0  sin(0 0.6 3.6g 0 0 180)
rlo_p  src_p  lo2_in_p  50
rlo_m  src_m  lo2_in_m  50

* ------------------------------------------------------------------------------
* Generator and its quad
* ------------------------------------------------------------------------------
xlo    vdd  0  lo2_in_p  lo2_in_m  lo_en  lo_0  lo_90  lo_180  lo_270  lo_quadrature
xquad  0  q_in_p  q_in_m  lo_0  lo_90  lo_180  lo_270  vg_ip  vg_im  vg_qp  vg_qm
+ quad_iq

* Transconductor outputs at mid-rail through 1 kohm, TIA inputs at 0.30 V
vmid   mid    0  dc {vdd/2}
rgm_p  mid    q_in_p  1k
rgm_m  mid    q_in_m  1k
vvg_ip vg_ip  0  dc 0.30
vvg_im vg_im  0  dc 0.30
vvg_qp vg_qp  0  dc 0.30
vvg_qm vg_qm  0  dc 0.30

.control
save v(vdd) v(lo_0) v(lo_90) v(lo_180) v(lo_270)
tran 1p 30n 0 1p

* Every phase must cross mid-rail exactly once each way per two input periods
* over the window from 20 ns, and swing within 10 % of each rail.
let tw = 20e-9
let tout = 2 / 3.6e9
let vs = -999
meas tran vs avg v(vdd) from=20n to=30n
let v50 = 0.5 * vs
let periods = 12
let last = periods + 1
let good = 0
let tried = 0
foreach phase lo_0 lo_90 lo_180 lo_270
  let ta = -999
  let tb = -999
  let tc = -999
  let vmin = -999
  let vmax = -999
  meas tran ta when v($phase)=$&v50 rise=1 td=$&tw
  meas tran tb when v($phase)=$&v50 rise=$&last td=$&tw
  meas tran tc when v($phase)=$&v50 fall=$&periods td=$&ta
  meas tran vmin min v($phase) from=20n to=30n
  meas tran vmax max v($phase) from=20n to=30n
  if vmin > -999 & vmax > -999
    let tried = tried + 1
    let span = (tb - ta) / periods
    if ta > 0 & tb > ta & tc > ta & tc < tb & abs(span / tout - 1) < 0.01 & vmin < 0.1 * vs & vmax > 0.9 * vs
      let good = good + 1
    end
  end
end

* Order of the first rising edges after lo_0's
let t0 = -999
let t90 = -999
let t180 = -999
let t270 = -999
meas tran t0 when v(lo_0)=$&v50 rise=1 td=$&tw
meas tran t90 when v(lo_90)=$&v50 rise=1 td=$&t0
meas tran t180 when v(lo_180)=$&v50 rise=1 td=$&t0
meas tran t270 when v(lo_270)=$&v50 rise=1 td=$&t0

* Report
if tried = 4
  let divides = 0
  if good = 4
    let divides = 1
  end
  echo "divides = $&divides"
  if good = 4 & t0 > 0 & t90 > 0 & t180 > 0 & t270 > 0
    let tnext = t0 + tout
    let order = 0
    if t90 < t180 & t180 < t270 & t270 < tnext
      let order = 1
    end
    echo "phases_in_order = $&order"
  end
end
.endc

.end
