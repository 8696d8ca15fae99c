powerup: start-up from a supply ramp, a latched TIA and a dead reference
* ==============================================================================
* powerup.sp    Start-up of reference, transconductor bias and TIA
* ==============================================================================
.include cells/mixer.spice

* KLU solves the whole circuit's matrix faster, with the same waveforms
* (within 0.2 uV over the first 60 ns of mixer_tran at tt).
.option klu

* Three copies run side by side, one for each start:
*   1  supply ramps from 0 V in t_ramp
*   2  full supply, TIA outputs and inputs held at vdd through the operating point
*   3  full supply, reference gate lines held at zero current through the operating point
* No uic anywhere: .ic holds its nodes while the operating point is found and
* then lets go, so no start leans on a step of the initial state.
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

* Gain step: 0 is the top step, 1 and 2 lower the gain by 6 and 12 dB
.param gain_step = 0

* ------------------------------------------------------------------------------
* Copies, LO parked, sources idle
* ------------------------------------------------------------------------------
.subckt powerup_copy vdd if_p if_m
Rrf_p rf_p 0 50
Rrf_m rf_m 0 50
Rlo_p lo_in_p 0 50
Rlo_m lo_in_m 0 50
* the step pins follow this copy's own supply as it ramps
Bstep1 step1 0 v = {min(gain_step, 1)}*v(vdd)
Bstep2 step2 0 v = {max(gain_step - 1, 0)}*v(vdd)
xmix vdd 0 rf_p rf_m lo_in_p lo_in_m 0 step1 step2 if_p if_m mixer
Cl_p if_p 0 1p
Cl_m if_m 0 1p
.ends powerup_copy

x1 vdd1 if_p1 if_m1 powerup_copy
x2 vdd2 if_p2 if_m2 powerup_copy
x3 vdd3 if_p3 if_m3 powerup_copy

* ------------------------------------------------------------------------------
* Held starting states
* ------------------------------------------------------------------------------
.ic v(if_p2)={vdd} v(if_m2)={vdd} v(x2.xmix.xcore.vg_p)={vdd} v(x2.xmix.xcore.vg_m)={vdd}
.ic v(x3.xmix.xcore.xbias.pgate)={vdd} v(x3.xmix.xcore.xbias.ngate)=0

.control
tran $&t_step $&t_stop 0 $&t_step

set wr_singlescale
set wr_vecnames
let if_p1 = v(if_p1)
let if_m1 = v(if_m1)
let vg_p1 = v(x1.xmix.xcore.vg_p)
let vg_m1 = v(x1.xmix.xcore.vg_m)
let bias_gm1 = v(x1.xmix.xcore.ibias_gm)
let bias_tia1 = v(x1.xmix.xcore.ibias_tia)
let if_p2 = v(if_p2)
let if_m2 = v(if_m2)
let vg_p2 = v(x2.xmix.xcore.vg_p)
let vg_m2 = v(x2.xmix.xcore.vg_m)
let bias_gm2 = v(x2.xmix.xcore.ibias_gm)
let bias_tia2 = v(x2.xmix.xcore.ibias_tia)
let if_p3 = v(if_p3)
let if_m3 = v(if_m3)
let vg_p3 = v(x3.xmix.xcore.vg_p)
let vg_m3 = v(x3.xmix.xcore.vg_m)
let bias_gm3 = v(x3.xmix.xcore.ibias_gm)
let bias_tia3 = v(x3.xmix.xcore.ibias_tia)
wrdata tran.txt if_p1 if_m1 vg_p1 vg_m1 bias_gm1 bias_tia1 if_p2 if_m2 vg_p2 vg_m2 bias_gm2 bias_tia2 if_p3 if_m3 vg_p3 vg_m3 bias_gm3 bias_tia3

echo "starts = 3" > params.txt
echo "band = $&band" >> params.txt
echo "t_start1 = 0" >> params.txt
echo "t_start2 = 0" >> params.txt
echo "t_start3 = 0" >> params.txt
.endc
.end
