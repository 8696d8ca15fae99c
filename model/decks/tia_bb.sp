tia_bb: TIA transimpedance and loop gain with the running quad's Z_bb at its input
* ==============================================================================
* tia_bb.sp    TIA driven through the baseband impedance
* ==============================================================================

* KLU: the same transimpedance and loop gains to six digits at tt, 2.4 times
* faster.
.option klu

* Two equal copies. The first gives the transimpedance and takes the series
* voltage of Tian's injection, the second takes the shunt current in the same
* AC run, so both halves of the loop gain sit in one plot.

vsupply  vdd  0  {vdd}

* ==============================================================================
* Copy 1, transimpedance and series injection
* ==============================================================================

* Gain step from the model: 0 is the top step, 1 and 2 are 6 and 12 dB lower
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

xref     vdd  0  ibias_gm  ibias_tia  0 bias_ref
xtia     vdd  0  vg_p  vg_m  ibias_tia  step1  step2  drv_p  drv_m  if_p  if_m  tia
cload_p  if_p  0  1p
cload_m  if_m  0  1p
vinj_p   if_p  drv_p  dc 0  ac 0
vinj_m   if_m  drv_m  dc 0  ac 0

* The 1 F capacitor keeps Z_bb out of the DC point.
rbb_p    vg_p  bb_p  {zbb}
rbb_m    vg_m  bb_m  {zbb}
cbb_p    bb_p  0  1
cbb_m    bb_m  0  1

iif_p    0  vg_p  dc 0  ac 0.5
iif_m    0  vg_m  dc 0  ac 0.5 180

* ==============================================================================
* Copy 2, shunt injection
* ==============================================================================

xref2     vdd  0  ibias_gm2  ibias_tia2  0 bias_ref
xtia2     vdd  0  vg_p2  vg_m2  ibias_tia2  step1  step2  drv_p2  drv_m2  if_p2  if_m2  tia
cload_p2  if_p2  0  1p
cload_m2  if_m2  0  1p
vinj_p2   if_p2  drv_p2  dc 0
vinj_m2   if_m2  drv_m2  dc 0
iinj_p2   0  if_p2  dc 0  ac 0
iinj_m2   0  if_m2  dc 0  ac 0

rbb_p2    vg_p2  bb_p2  {zbb}
rbb_m2    vg_m2  bb_m2  {zbb}
cbb_p2    bb_p2  0  1
cbb_m2    bb_m2  0  1

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* ==============================================================================
* Idle point
* ==============================================================================

* The AC runs linearize at the operating point, so a transient must land on the
* same common modes before any figure is printed.
op
let op_if = (v(if_p) + v(if_m)) / 2
let op_vg = (v(vg_p) + v(vg_m)) / 2
set op_if = $&op_if
set op_vg = $&op_vg

tran 1n 1u
let vcm_if_t = (v(if_p) + v(if_m)) / 2
let vcm_vg_t = (v(vg_p) + v(vg_m)) / 2
let vcm_if = -1
let vcm_vg = -1
meas tran vcm_if avg vcm_if_t from=0.8u to=1u
meas tran vcm_vg avg vcm_vg_t from=0.8u to=1u

set settled = 0
if vcm_if > 0 & vcm_vg > 0
  echo "vcm_if = $&vcm_if"
  echo "vcm_vg = $&vcm_vg"
  if abs(vcm_if - $op_if) < 0.01 & abs(vcm_vg - $op_vg) < 0.01
    set settled = 1
  end
end

* ==============================================================================
* Transimpedance
* ==============================================================================

* Each AC run makes its own plot, so the spot figures are kept as variables.
set z_t_re = 0
set z_t_im = 0
set r_f_ohm = 0
ac lin 1 5meg 5meg
let z_t_re = real(v(if_p) - v(if_m))
let z_t_im = imag(v(if_p) - v(if_m))
set z_t_re = $&z_t_re
set z_t_im = $&z_t_im

ac lin 1 100k 100k
let r_f_ohm = abs(v(if_p) - v(if_m))
set r_f_ohm = $&r_f_ohm

ac dec 40 1meg 30meg
let z_t = v(if_p) - v(if_m)
wrdata zt.txt z_t

if $settled = 1
  if abs($z_t_re) > 1
    echo "z_t_re = $z_t_re"
    echo "z_t_im = $z_t_im"
  end
  if $r_f_ohm > 1
    echo "r_f_ohm = $r_f_ohm"
  end
end

* ==============================================================================
* Loop gain by Tian's injection
* ==============================================================================

alter @iif_p[acmag] = 0
alter @iif_m[acmag] = 0
alter @vinj_p[acmag] = 1
alter @vinj_m[acmag] = 1
alter @vinj_m[acphase] = 180
alter @iinj_p2[acmag] = 1
alter @iinj_m2[acmag] = 1
alter @iinj_m2[acphase] = 180

* 5 to 10 MHz in 1 MHz steps. Each side injects 1 A, so the pair carries 2 A.
ac lin 6 5meg 10meg
let t_v = -(v(drv_p) - v(drv_m)) / (v(if_p) - v(if_m))
let i_d = i(vinj_p2) - i(vinj_m2)
let t_i = i_d / (2 - i_d)
let loop = (t_v * t_i - 1) / (t_v + t_i + 2)

let loop_gain_5mhz = -1
let loop_gain_10mhz = -1
if length(loop) = 6
  let loop_gain_5mhz = abs(loop[0])
  let loop_gain_10mhz = abs(loop[5])
end
if $settled = 1
  if loop_gain_5mhz > 0 & loop_gain_10mhz > 0
    echo "loop_gain_5mhz = $&loop_gain_5mhz"
    echo "loop_gain_10mhz = $&loop_gain_10mhz"
  end
end
.endc

.end
