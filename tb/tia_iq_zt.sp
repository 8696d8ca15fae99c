tia_iq_zt: I/Q TIA transimpedance alone, driven through a running switch impedance
* ==============================================================================
* tia_iq_zt.sp    I/Q TIA transimpedance at 5 MHz and common modes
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

Xtia  vdd 0 vg_p vg_m ibias step1 step2 if_p if_m if_p if_m tia_iq

Cload_p  if_p  0  1p
Cload_m  if_m  0  1p

* ==============================================================================
* Source seen from vg_x
* ==============================================================================

* Switch, coupling capacitor and about 1 kohm of transconductor output a side.
* The IF current is driven in at a_x, on the TIA side of the coupling
* capacitor. The source is tia_zt's, so the two TIAs' figures compare directly.
Rsw_p    vg_p  a_p  30
Rsw_m    vg_m  a_m  30
Ccp_p    a_p   o_p  2p
Ccp_m    a_m   o_m  2p
Rgm_p    o_p   0    1k
Rgm_m    o_m   0    1k
Cgm_p    o_p   0    250f
Cgm_m    o_m   0    250f

Iif_p    0  a_p  dc 0  ac 0.5
Iif_m    0  a_m  dc 0  ac 0.5 180

.control
set noaskquit

* Idle point from a transient
tran 1n 1u
let vcm_if = (v(if_p)+v(if_m))/2
let vcm_vg = (v(vg_p)+v(vg_m))/2
let vcm_if_v = -1
let vcm_vg_v = -1
meas tran vcm_if_v  avg vcm_if  from=0.8u to=1u
meas tran vcm_vg_v  avg vcm_vg  from=0.8u to=1u
let idd = -i(vdd)
let idd_a = -1
meas tran idd_a  avg idd  from=0.8u to=1u
set window = 0
if vcm_if_v > 0.35 & vcm_if_v < 0.55 & vcm_vg_v > 0.2 & vcm_vg_v < 0.4
  set window = 1
end
if vcm_if_v > 0
  echo vcm_if_v = $&vcm_if_v
  echo vcm_vg_v = $&vcm_vg_v
end
if $window = 1
  if idd_a > 0
    let idd_ma = idd_a*1e3
    echo idd_ma = $&idd_ma
  end
end

* Differential transimpedance
ac dec 40 100k 1g
let zt = mag(v(if_p)-v(if_m))
let zt_5mhz_ohm = -1
meas ac zt_5mhz_ohm find zt at=5meg
if $window = 1
  if zt_5mhz_ohm > 0
    let zt_5mhz_kohm = zt_5mhz_ohm/1000
    echo zt_5mhz_kohm = $&zt_5mhz_kohm
  end
end
.endc

.end
