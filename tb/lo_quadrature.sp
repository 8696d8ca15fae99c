lo_quadrature transient into the quad_iq gates
* ==============================================================================
* lo_quadrature.sp    Pulse widths, I/Q skew, edges, power and park levels
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vsup   vdd     0  dc {vdd}
ven    en_src  0  pwl(0 0  3n 0  3.1n {vdd})
ren    en_src  lo_en  100

* ------------------------------------------------------------------------------
* LO sources at twice the LO, 50 ohm per side
* ------------------------------------------------------------------------------
vlo_p  src_p  0  dc 0  sin(0 0.6 3g 0 0 0)
vlo_m  src_m  0  dc 0  sin(0 0.6 3g 0 0 180)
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

* The quad's devices may be renumbered, so a lone switch with its gate high and
* its source at 0.30 V reports the threshold.
vrep_g  rep_g  0  dc {vdd}
vrep_s  rep_s  0  dc 0.30
xrep  rep_s  rep_g  rep_s  0  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

.control
op
let vth = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[vth]
set vth_sw = $&vth

save v(vdd) v(lo_0) v(lo_90) v(lo_180) v(lo_270) i(vsup)
tran 1p 40n 0 1p

* Pulses for the I/Q balance of a mismatch sample (model/iq_mismatch.py)
set wr_singlescale
set wr_vecnames
wrdata pulses.txt v(lo_0) v(lo_90) v(lo_180) v(lo_270)

* Park levels
let lo_0_park = -999
let lo_90_park = -999
let lo_180_park = -999
let lo_270_park = -999
meas tran lo_0_park min v(lo_0) from=2n to=2.9n
meas tran lo_90_park max v(lo_90) from=2n to=2.9n
meas tran lo_180_park max v(lo_180) from=2n to=2.9n
meas tran lo_270_park max v(lo_270) from=2n to=2.9n

* Window of eight LO periods from 30 ns, well after start-up
let tw = 30e-9
let vs = -999
meas tran vs avg v(vdd) from=30n to=40n
let v10 = 0.1 * vs
let v50 = 0.5 * vs
let v90 = 0.9 * vs
let von = 0.30 + $vth_sw

* Period from lo_0 over eight LO periods
let ta = -999
let tb = -999
meas tran ta when v(lo_0)=$&v50 rise=1 td=$&tw
meas tran tb when v(lo_0)=$&v50 rise=9 td=$&tw
let period = (tb - ta) / 8

* Widths at mid-rail, summed over eight pulses of each phase
let width = 0 * vector(4)
let count = 0 * vector(4)
let p = 0
foreach phase lo_0 lo_90 lo_180 lo_270
  let k = 1
  while k <= 8
    let t_up = -999
    let t_down = -999
    meas tran t_up when v($phase)=$&v50 rise=$&k td=$&tw
    meas tran t_down when v($phase)=$&v50 fall=1 td=$&t_up
    if t_up > 0 & t_down > t_up
      let width[p] = width[p] + t_down - t_up
      let count[p] = count[p] + 1
    end
    let k = k + 1
  end
  let p = p + 1
end

* Edges, 10 to 90 %, worst of the four phases at the first pulse of the window
let rise = -999
let fall = -999
let edges = 0
foreach phase lo_0 lo_90 lo_180 lo_270
  let r10 = -999
  let r90 = -999
  let f90 = -999
  let f10 = -999
  meas tran r10 when v($phase)=$&v10 rise=1 td=$&tw
  meas tran r90 when v($phase)=$&v90 rise=1 td=$&r10
  meas tran f90 when v($phase)=$&v90 fall=1 td=$&r90
  meas tran f10 when v($phase)=$&v10 fall=1 td=$&f90
  if r10 > 0 & r90 > r10 & f90 > r90 & f10 > f90
    let rise = max(rise, 1e12 * (r90 - r10))
    let fall = max(fall, 1e12 * (f10 - f90))
    let edges = edges + 1
  end
end

* Overlap above vg_x + V_th of each pulse with the next, over two periods. The
* earlier pulse's fall is searched from a quarter period before the later
* pulse's rise.
let overlap = -1
let pairs = 0
let k = 1
while k <= 2
  let quarter = period / 4
  let ton = -999
  let toff = -999
  meas tran ton when v(lo_90)=$&von rise=$&k td=$&tw
  let tfrom = ton - quarter
  meas tran toff when v(lo_0)=$&von fall=1 td=$&tfrom
  if ton > 0 & toff > 0
    let overlap = max(overlap, toff - ton)
    let pairs = pairs + 1
  end
  let ton = -999
  let toff = -999
  meas tran ton when v(lo_180)=$&von rise=$&k td=$&tw
  let tfrom = ton - quarter
  meas tran toff when v(lo_90)=$&von fall=1 td=$&tfrom
  if ton > 0 & toff > 0
    let overlap = max(overlap, toff - ton)
    let pairs = pairs + 1
  end
  let ton = -999
  let toff = -999
  meas tran ton when v(lo_270)=$&von rise=$&k td=$&tw
  let tfrom = ton - quarter
  meas tran toff when v(lo_180)=$&von fall=1 td=$&tfrom
  if ton > 0 & toff > 0
    let overlap = max(overlap, toff - ton)
    let pairs = pairs + 1
  end
  let ton = -999
  let toff = -999
  meas tran ton when v(lo_0)=$&von rise=$&k td=$&tw
  let tfrom = ton - quarter
  meas tran toff when v(lo_270)=$&von fall=1 td=$&tfrom
  if ton > 0 & toff > 0
    let overlap = max(overlap, toff - ton)
    let pairs = pairs + 1
  end
  let k = k + 1
end

* Supply over the same eight periods
let iavg = 1
meas tran iavg avg i(vsup) from=$&ta to=$&tb

* Report
if lo_0_park > -999 & lo_90_park > -999 & lo_180_park > -999 & lo_270_park > -999
  echo "lo_0_park_v = $&lo_0_park"
  echo "lo_90_park_v = $&lo_90_park"
  echo "lo_180_park_v = $&lo_180_park"
  echo "lo_270_park_v = $&lo_270_park"
end
echo "vth_v = $vth_sw"
echo "window_start = 30e-9"
echo "von_v = $&von"
if ta > 0 & tb > ta
  let period_ps = 1e12 * period
  echo "period_ps = $&period_ps"
  if count[0] = 8 & count[1] = 8 & count[2] = 8 & count[3] = 8
    let w0 = width[0] / 8
    let w90 = width[1] / 8
    let w180 = width[2] / 8
    let w270 = width[3] / 8
    let width_0_pct = 100 * w0 / period
    let width_90_pct = 100 * w90 / period
    let width_180_pct = 100 * w180 / period
    let width_270_pct = 100 * w270 / period
    let iq_width_diff = 1e12 * ((w0 + w180) / 2 - (w90 + w270) / 2)
    echo "width_0_pct = $&width_0_pct"
    echo "width_90_pct = $&width_90_pct"
    echo "width_180_pct = $&width_180_pct"
    echo "width_270_pct = $&width_270_pct"
    echo "iq_width_diff_ps = $&iq_width_diff"
  end
  if iavg < 0
    let power = -1e3 * vs * iavg
    echo "lo_quad_power_mw = $&power"
  end
end
if edges = 4
  echo "rise_ps = $&rise"
  echo "fall_ps = $&fall"
end
if pairs = 8
  let overlap_ps = 1e12 * overlap
  echo "overlap_ps = $&overlap_ps"
end
.endc

.end
