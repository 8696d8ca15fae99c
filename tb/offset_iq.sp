offset_iq: static output offsets of both I/Q TIAs with the LO parked
* ==============================================================================
* offset_iq.sp    I and Q output offsets, LO static, untrimmed
* ==============================================================================
.include cells/mixer_iq.spice

.option klu

.param t_start = 4u
.param t_stop  = 5u
.param t_step  = 2n
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supply, LO parked, sources idle
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ven   lo_en 0 0

Vrf_p rf_src_p 0 0
Vrf_m rf_src_m 0 0
Rrf_p rf_src_p rf_p 50
Rrf_m rf_src_m rf_m 50

Vlo_p lo_src_p 0 0
Vlo_m lo_src_m 0 0
Rlo_p lo_src_p lo2_in_p 50
Rlo_m lo_src_m lo2_in_m 50

.param gain_step = 0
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

.control
save v(if_i_p) v(if_i_m) v(if_q_p) v(if_q_m) v(xmix.xcore.vg_i_p) v(xmix.xcore.vg_i_m)
+ v(xmix.xcore.vg_q_p) v(xmix.xcore.vg_q_m)
tran $&t_step $&t_stop 0 $&t_step

let if_i_p = v(if_i_p)
let if_i_m = v(if_i_m)
let if_q_p = v(if_q_p)
let if_q_m = v(if_q_m)
let vg_i_p = v(xmix.xcore.vg_i_p)
let vg_i_m = v(xmix.xcore.vg_i_m)
let vg_q_p = v(xmix.xcore.vg_q_p)
let vg_q_m = v(xmix.xcore.vg_q_m)
set wr_singlescale
set wr_vecnames
wrdata tran.txt if_i_p if_i_m if_q_p if_q_m vg_i_p vg_i_m vg_q_p vg_q_m

echo "t_start = $&t_start" > params.txt
echo "t_stop = $&t_stop" >> params.txt
.endc
.end
