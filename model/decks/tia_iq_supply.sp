tia_iq_supply: supply current and idle point of the I/Q TIA at one gain step
* ==============================================================================
* tia_iq_supply.sp    I/Q TIA supply current
* ==============================================================================

* The TIA alone sets its own input through R_F and its sinks, so its idle
* current is that of the whole circuit with the LO parked.
vsupply  vdd    0  {vdd}
vtia     vdd_t  0  {vdd}

.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

xref     vdd    0  ibias_gm  ibias_tia  0  bias_ref
xtia     vdd_t  0  vg_p  vg_m  ibias_tia  step1  step2  if_p  if_m  if_p  if_m  tia_iq
cload_p  if_p   0  1p
cload_m  if_m   0  1p

.control
* A failed operating point would fall back on a transient one, so the idle
* point is read from a transient of its own.
tran 1n 1u
let i_t    = -i(vtia)
let vcm_if_t = (v(if_p) + v(if_m)) / 2
let vcm_vg_t = (v(vg_p) + v(vg_m)) / 2
let i_tia  = -1
let vcm_if = -1
let vcm_vg = -1
meas tran i_tia  avg i_t      from=0.8u to=1u
meas tran vcm_if avg vcm_if_t from=0.8u to=1u
meas tran vcm_vg avg vcm_vg_t from=0.8u to=1u
let i_tia_ma = i_tia * 1e3
if i_tia > 0 & vcm_if > 0 & vcm_vg > 0
  echo "i_tia_ma = $&i_tia_ma"
  echo "vcm_if = $&vcm_if"
  echo "vcm_vg = $&vcm_vg"
end
.endc
.end
