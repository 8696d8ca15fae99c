tia_iq_cm_step: common-mode current step into both I/Q TIAs' inputs, LO parked
* ==============================================================================
* tia_iq_cm_step.sp    I/Q TIA common-mode step responses at vg_x
* ==============================================================================
.include cells/mixer_iq.spice

.option klu

* As tia_cm_step, with the step scaled to the I/Q R_F's conductance, three
* quarters of the single path's at every step.
.param gain_step = 0
.param r_units   = {2 + 2*min(gain_step, 1) + 4*max(gain_step - 1, 0)}
.param i_step    = {3.75u*r_units}
.param t_step    = 20n
.param t_rise    = 0.2n
.param t_stop    = 520n
.param t_print   = 0.05n
.csparam i_step  = {i_step}
.csparam t_step  = {t_step}
.csparam t_rise  = {t_rise}
.csparam t_stop  = {t_stop}
.csparam t_print = {t_print}

* ------------------------------------------------------------------------------
* Supply, LO parked, sources idle
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ven   lo_en 0 0
Rrf_p rf_p     0 50
Rrf_m rf_m     0 50
Rlo_p lo2_in_p 0 50
Rlo_m lo2_in_m 0 50

Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit and 1 pF loads
* ------------------------------------------------------------------------------
xmix vdd 0 rf_p rf_m lo2_in_p lo2_in_m lo_en step1 step2 if_i_p if_i_m if_q_p if_q_m mixer_iq
Cl_ip if_i_p 0 1p
Cl_im if_i_m 0 1p
Cl_qp if_q_p 0 1p
Cl_qm if_q_m 0 1p

* ------------------------------------------------------------------------------
* Common-mode step into both TIAs' inputs
* ------------------------------------------------------------------------------
Istep_ip 0 xmix.xcore.vg_i_p pwl(0 0 {t_step} 0 {t_step + t_rise} {i_step})
Istep_im 0 xmix.xcore.vg_i_m pwl(0 0 {t_step} 0 {t_step + t_rise} {i_step})
Istep_qp 0 xmix.xcore.vg_q_p pwl(0 0 {t_step} 0 {t_step + t_rise} {i_step})
Istep_qm 0 xmix.xcore.vg_q_m pwl(0 0 {t_step} 0 {t_step + t_rise} {i_step})

.control
save v(if_i_p) v(if_i_m) v(if_q_p) v(if_q_m) v(xmix.xcore.vg_i_p) v(xmix.xcore.vg_i_m)
+ v(xmix.xcore.vg_q_p) v(xmix.xcore.vg_q_m) v(xmix.xcore.xtia_i.xc) v(xmix.xcore.xtia_q.xc)
tran $&t_print $&t_stop 0 $&t_print

set wr_singlescale
set wr_vecnames
let if_p = v(if_i_p)
let if_m = v(if_i_m)
let vg_p = v(xmix.xcore.vg_i_p)
let vg_m = v(xmix.xcore.vg_i_m)
let xc   = v(xmix.xcore.xtia_i.xc)
wrdata tran_i.txt if_p if_m vg_p vg_m xc
let if_p = v(if_q_p)
let if_m = v(if_q_m)
let vg_p = v(xmix.xcore.vg_q_p)
let vg_m = v(xmix.xcore.vg_q_m)
let xc   = v(xmix.xcore.xtia_q.xc)
wrdata tran_q.txt if_p if_m vg_p vg_m xc

echo "i_step = $&i_step" > params.txt
echo "t_step = $&t_step" >> params.txt
echo "t_rise = $&t_rise" >> params.txt
echo "t_stop = $&t_stop" >> params.txt
.endc
.end
