tia_latch: TIA recovery from inputs and outputs at vdd
* ==============================================================================
* tia_latch.sp    TIA escape from the high stable state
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

* Start in the high state
* No uic, so these nodes are held through the operating point and then released.
.ic v(if_p)={vdd} v(if_m)={vdd} v(vg_p)={vdd} v(vg_m)={vdd}

.control
set noaskquit
tran 2n 5u

let vcm_if = (v(if_p)+v(if_m))/2
let vcm_if_start_v = vcm_if[0]
echo vcm_if_start_v = $&vcm_if_start_v
let vcm_if_end_v = -1
let settle_end_s = -1
meas tran vcm_if_end_v avg vcm_if from=4.8u to=5u
let dev_if = abs(vcm_if-vcm_if_end_v)
meas tran settle_end_s when dev_if=0.01 cross=last

if vcm_if_end_v > 0
  echo vcm_if_end_v = $&vcm_if_end_v
end
if vcm_if_end_v > 0.35 & vcm_if_end_v < 0.55
  if settle_end_s > 0 & settle_end_s < 4.8u
    let settle_us = settle_end_s*1e6
    echo settle_us = $&settle_us
  end
end
.endc

.end
