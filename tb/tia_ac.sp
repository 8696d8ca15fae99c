tia_ac: TIA transimpedance and operating point
* ==============================================================================
* tia_ac.sp    TIA transimpedance and idle operating point
* ==============================================================================

* ==============================================================================
* Supply and bias
* ==============================================================================

Vdd    vdd    0  {vdd}
Ibias  ibias  0  50u

* ==============================================================================
* Device under test
* ==============================================================================

* Gain step: 0 is the top step, 1 and 2 lower the gain by 6 and 12 dB
.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

Xtia  vdd 0 vg_p vg_m ibias step1 step2 if_p if_m if_p if_m tia

Cload_p  if_p  0  1p
Cload_m  if_m  0  1p

* ==============================================================================
* Quad and transconductor as seen from vg_x
* ==============================================================================

Rsw_p    vg_p  a_p  30
Rsw_m    vg_m  a_m  30
Ccp_p    a_p   o_p  2p
Ccp_m    a_m   o_m  2p
Rgm_p    o_p   0    1.5k
Rgm_m    o_m   0    1.5k
Cgm_p    o_p   0    250f
Cgm_m    o_m   0    250f

* Signal sources
* The o_x pair is the transconductor current at IF, which the 2 pF coupling
* capacitor mostly returns through 1.5 kohm. The a_x pair stands for the
* downconverted current that reaches vg_x through the switch.
Iin_p    0  o_p  dc 0  ac 0.5
Iin_m    0  o_m  dc 0  ac 0.5 180
Iif_p    0  a_p  dc 0  ac 0
Iif_m    0  a_m  dc 0  ac 0

.control
set noaskquit

* Idle point from a transient
tran 1n 1u
let vcm_if = (v(if_p)+v(if_m))/2
let vcm_vg = (v(vg_p)+v(vg_m))/2
let idd    = -i(vdd)
let vcm_if_v = -1
let vcm_vg_v = -1
let idd_a    = -1
meas tran vcm_if_v  avg vcm_if  from=0.8u to=1u
meas tran vcm_vg_v  avg vcm_vg  from=0.8u to=1u
meas tran idd_a     avg idd     from=0.8u to=1u
set window = 0
if vcm_if_v > 0.35 & vcm_if_v < 0.55 & vcm_vg_v > 0.2 & vcm_vg_v < 0.4
  set window = 1
end
if vcm_if_v > 0
  echo vcm_if_v = $&vcm_if_v
  echo vcm_vg_v = $&vcm_vg_v
end
if idd_a > 0
  let idd_ma = 1000*idd_a
  echo idd_ma = $&idd_ma
end

* Drive at o_x
ac dec 40 100k 1g
let zt_o = mag(v(if_p)-v(if_m))
let zt_o_5mhz_ohm = -1
meas ac zt_o_5mhz_ohm find zt_o at=5meg
set zt_o_5mhz = $&zt_o_5mhz_ohm

* Drive at a_x
alter @iin_p[acmag]  = 0
alter @iin_m[acmag]  = 0
alter @iif_p[acmag]  = 0.5
alter @iif_m[acmag]  = 0.5
alter @iif_m[acphase] = 180
ac dec 40 100k 1g
let zt_a = mag(v(if_p)-v(if_m))
let zt_if_5mhz_ohm   = -1
let zt_if_100khz_ohm = -1
let f3db_hz          = -1
meas ac zt_if_5mhz_ohm   find zt_a at=5meg
meas ac zt_if_100khz_ohm find zt_a at=100k
let zt_a_3db = zt_if_100khz_ohm/sqrt(2)
meas ac f3db_hz when zt_a=zt_a_3db fall=1

if $window = 1
  if $zt_o_5mhz > 0
    let zt_5mhz_kohm = $zt_o_5mhz/1000
    echo zt_5mhz_kohm = $&zt_5mhz_kohm
  end
  if zt_if_5mhz_ohm > 0
    let zt_if_5mhz_kohm = zt_if_5mhz_ohm/1000
    echo zt_if_5mhz_kohm = $&zt_if_5mhz_kohm
  end
  if f3db_hz > 0 & zt_if_100khz_ohm > 0
    let f3db_mhz = f3db_hz/1e6
    echo f3db_mhz = $&f3db_mhz
  end
end
.endc

.end
