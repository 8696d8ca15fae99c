tia_iq_latch: I/Q TIA recovery from inputs and outputs at vdd
* ==============================================================================
* tia_iq_latch.sp    I/Q TIA escape from the high stable state
* ==============================================================================

* ==============================================================================
* Supply and bias
* ==============================================================================

Vdd     vdd     0  {vdd}
Ibias_i ibias_i 0  50u
Ibias_q ibias_q 0  50u

.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ==============================================================================
* I TIA, with the quad and transconductor as its parked phase shows them
* ==============================================================================

Xtia_i   vdd 0 vg_ip vg_im ibias_i step1 step2 if_ip if_im if_ip if_im tia_iq
Cload_ip if_ip 0 1p
Cload_im if_im 0 1p

Rsw_p    vg_ip  a_p  30
Rsw_m    vg_im  a_m  30
Ccp_p    a_p    o_p  2p
Ccp_m    a_m    o_m  2p
Rgm_p    o_p    0    1.5k
Rgm_m    o_m    0    1.5k
Cgm_p    o_p    0    250f
Cgm_m    o_m    0    250f

* ==============================================================================
* Q TIA, with every switch off
* ==============================================================================

Xtia_q   vdd 0 vg_qp vg_qm ibias_q step1 step2 if_qp if_qm if_qp if_qm tia_iq
Cload_qp if_qp 0 1p
Cload_qm if_qm 0 1p

* Both start in the high state. No uic, so these nodes are held through the
* operating point and then released.
.ic v(if_ip)={vdd} v(if_im)={vdd} v(vg_ip)={vdd} v(vg_im)={vdd}
.ic v(if_qp)={vdd} v(if_qm)={vdd} v(vg_qp)={vdd} v(vg_qm)={vdd}

.control
set noaskquit
tran 2n 5u

let vcm_i = (v(if_ip)+v(if_im))/2
let vcm_q = (v(if_qp)+v(if_qm))/2
let vcm_if_start_i_v = vcm_i[0]
let vcm_if_start_q_v = vcm_q[0]
echo vcm_if_start_i_v = $&vcm_if_start_i_v
echo vcm_if_start_q_v = $&vcm_if_start_q_v

let vcm_if_end_i_v = -1
let vcm_if_end_q_v = -1
let settle_end_i_s = -1
let settle_end_q_s = -1
meas tran vcm_if_end_i_v avg vcm_i from=4.8u to=5u
meas tran vcm_if_end_q_v avg vcm_q from=4.8u to=5u
let dev_i = abs(vcm_i-vcm_if_end_i_v)
let dev_q = abs(vcm_q-vcm_if_end_q_v)
meas tran settle_end_i_s when dev_i=0.01 cross=last
meas tran settle_end_q_s when dev_q=0.01 cross=last

if vcm_if_end_i_v > 0
  echo vcm_if_end_i_v = $&vcm_if_end_i_v
end
if vcm_if_end_q_v > 0
  echo vcm_if_end_q_v = $&vcm_if_end_q_v
end
if vcm_if_end_i_v > 0.35 & vcm_if_end_i_v < 0.55
  if settle_end_i_s > 0 & settle_end_i_s < 4.8u
    let settle_i_us = settle_end_i_s*1e6
    echo settle_i_us = $&settle_i_us
  end
end
if vcm_if_end_q_v > 0.35 & vcm_if_end_q_v < 0.55
  if settle_end_q_s > 0 & settle_end_q_s < 4.8u
    let settle_q_us = settle_end_q_s*1e6
    echo settle_q_us = $&settle_q_us
  end
end
.endc

.end
