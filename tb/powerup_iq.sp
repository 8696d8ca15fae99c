powerup_iq: I/Q start-up from a supply ramp, latched TIAs and a dead reference
* ==============================================================================
* powerup_iq.sp    Start-up of the whole I/Q circuit
* ==============================================================================
.include cells/mixer_iq.spice

.option klu

* Three copies run side by side, one for each start:
*   1  supply ramps from 0 V in t_ramp
*   2  full supply, both TIAs' outputs and inputs held at vdd through the operating point
*   3  full supply, reference gate lines held at zero current through the operating point
* No uic anywhere: .ic holds its nodes while the operating point is found and
* then lets go.
.param t_ramp = 1u
.param t_stop = 20u
.param t_step = 5n
.param band   = 5m
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}
.csparam band   = {band}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd1 vdd1 0 pwl(0 0 {t_ramp} {vdd})
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}

.param gain_step = 0

* ------------------------------------------------------------------------------
* Copies, LO parked, sources idle
* ------------------------------------------------------------------------------
.subckt powerup_iq_copy vdd if_i_p if_i_m if_q_p if_q_m
Rrf_p rf_p 0 50
Rrf_m rf_m 0 50
Rlo_p lo2_in_p 0 50
Rlo_m lo2_in_m 0 50
* the step pins follow this copy's own supply as it ramps
Bstep1 step1 0 v = {min(gain_step, 1)}*v(vdd)
Bstep2 step2 0 v = {max(gain_step - 1, 0)}*v(vdd)
xmix vdd 0 rf_p rf_m lo2_in_p lo2_in_m 0 step1 step2 if_i_p if_i_m if_q_p if_q_m mixer_iq
Cl_ip if_i_p 0 1p
Cl_im if_i_m 0 1p
Cl_qp if_q_p 0 1p
Cl_qm if_q_m 0 1p
.ends powerup_iq_copy

x1 vdd1 if_i_p1 if_i_m1 if_q_p1 if_q_m1 powerup_iq_copy
x2 vdd2 if_i_p2 if_i_m2 if_q_p2 if_q_m2 powerup_iq_copy
x3 vdd3 if_i_p3 if_i_m3 if_q_p3 if_q_m3 powerup_iq_copy

* ------------------------------------------------------------------------------
* Held starting states
* ------------------------------------------------------------------------------
.ic v(if_i_p2)={vdd} v(if_i_m2)={vdd} v(x2.xmix.xcore.vg_i_p)={vdd} v(x2.xmix.xcore.vg_i_m)={vdd}
.ic v(if_q_p2)={vdd} v(if_q_m2)={vdd} v(x2.xmix.xcore.vg_q_p)={vdd} v(x2.xmix.xcore.vg_q_m)={vdd}
.ic v(x3.xmix.xcore.xbias.pgate)={vdd} v(x3.xmix.xcore.xbias.ngate)=0

.control
save v(if_i_p1) v(if_i_m1) v(if_q_p1) v(if_q_m1) v(if_i_p2) v(if_i_m2) v(if_q_p2) v(if_q_m2)
+ v(if_i_p3) v(if_i_m3) v(if_q_p3) v(if_q_m3)
+ v(x1.xmix.xcore.vg_i_p) v(x1.xmix.xcore.vg_i_m) v(x1.xmix.xcore.vg_q_p) v(x1.xmix.xcore.vg_q_m)
+ v(x2.xmix.xcore.vg_i_p) v(x2.xmix.xcore.vg_i_m) v(x2.xmix.xcore.vg_q_p) v(x2.xmix.xcore.vg_q_m)
+ v(x3.xmix.xcore.vg_i_p) v(x3.xmix.xcore.vg_i_m) v(x3.xmix.xcore.vg_q_p) v(x3.xmix.xcore.vg_q_m)
+ v(x1.xmix.xcore.ibias_gm) v(x2.xmix.xcore.ibias_gm) v(x3.xmix.xcore.ibias_gm)
+ v(x1.xmix.xcore.ibias_tia_i) v(x2.xmix.xcore.ibias_tia_i) v(x3.xmix.xcore.ibias_tia_i)
+ v(x1.xmix.xcore.ibias_tia_q) v(x2.xmix.xcore.ibias_tia_q) v(x3.xmix.xcore.ibias_tia_q)
tran $&t_step $&t_stop 0 $&t_step

set wr_singlescale
set wr_vecnames
let if_i_p1 = v(if_i_p1)
let if_i_m1 = v(if_i_m1)
let if_q_p1 = v(if_q_p1)
let if_q_m1 = v(if_q_m1)
let vg_i_p1 = v(x1.xmix.xcore.vg_i_p)
let vg_i_m1 = v(x1.xmix.xcore.vg_i_m)
let vg_q_p1 = v(x1.xmix.xcore.vg_q_p)
let vg_q_m1 = v(x1.xmix.xcore.vg_q_m)
let bias_gm1 = v(x1.xmix.xcore.ibias_gm)
let bias_tia_i1 = v(x1.xmix.xcore.ibias_tia_i)
let bias_tia_q1 = v(x1.xmix.xcore.ibias_tia_q)
let if_i_p2 = v(if_i_p2)
let if_i_m2 = v(if_i_m2)
let if_q_p2 = v(if_q_p2)
let if_q_m2 = v(if_q_m2)
let vg_i_p2 = v(x2.xmix.xcore.vg_i_p)
let vg_i_m2 = v(x2.xmix.xcore.vg_i_m)
let vg_q_p2 = v(x2.xmix.xcore.vg_q_p)
let vg_q_m2 = v(x2.xmix.xcore.vg_q_m)
let bias_gm2 = v(x2.xmix.xcore.ibias_gm)
let bias_tia_i2 = v(x2.xmix.xcore.ibias_tia_i)
let bias_tia_q2 = v(x2.xmix.xcore.ibias_tia_q)
let if_i_p3 = v(if_i_p3)
let if_i_m3 = v(if_i_m3)
let if_q_p3 = v(if_q_p3)
let if_q_m3 = v(if_q_m3)
let vg_i_p3 = v(x3.xmix.xcore.vg_i_p)
let vg_i_m3 = v(x3.xmix.xcore.vg_i_m)
let vg_q_p3 = v(x3.xmix.xcore.vg_q_p)
let vg_q_m3 = v(x3.xmix.xcore.vg_q_m)
let bias_gm3 = v(x3.xmix.xcore.ibias_gm)
let bias_tia_i3 = v(x3.xmix.xcore.ibias_tia_i)
let bias_tia_q3 = v(x3.xmix.xcore.ibias_tia_q)
wrdata tran.txt if_i_p1 if_i_m1 if_q_p1 if_q_m1 vg_i_p1 vg_i_m1 vg_q_p1 vg_q_m1 bias_gm1 bias_tia_i1 bias_tia_q1 if_i_p2 if_i_m2 if_q_p2 if_q_m2 vg_i_p2 vg_i_m2 vg_q_p2 vg_q_m2 bias_gm2 bias_tia_i2 bias_tia_q2 if_i_p3 if_i_m3 if_q_p3 if_q_m3 vg_i_p3 vg_i_m3 vg_q_p3 vg_q_m3 bias_gm3 bias_tia_i3 bias_tia_q3

echo "starts = 3" > params.txt
echo "band = $&band" >> params.txt
echo "t_start1 = 0" >> params.txt
echo "t_start2 = 0" >> params.txt
echo "t_start3 = 0" >> params.txt
.endc
.end
