offset: static output offset with the LO parked
* ==============================================================================
* offset.sp    Output offset, LO static, untrimmed
* ==============================================================================
.include cells/mixer.spice

* KLU solves the whole circuit's matrix faster, with the same waveforms
* (within 0.2 uV over the first 60 ns of mixer_tran at tt).
.option klu

* The run starts from its operating point, and the offset reads the same to
* 0.01 uV over 1-2 us and 4-5 us (slow_cold, two mismatch samples, every
* block extracted), so the window ends at 2 us.
.param t_start = 1u
.param t_stop  = 2u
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
Rlo_p lo_src_p lo_in_p 50
Rlo_m lo_src_m lo_in_m 50

* Gain step: 0 is the top step, 1 and 2 lower the gain by 6 and 12 dB
.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit and 1 pF loads
* ------------------------------------------------------------------------------
xmix vdd 0 rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_p if_m mixer
Cl_p if_p 0 1p
Cl_m if_m 0 1p

.control
save v(if_p) v(if_m) v(xmix.xcore.vg_p) v(xmix.xcore.vg_m)
tran $&t_step $&t_stop 0 $&t_step

let if_p = v(if_p)
let if_m = v(if_m)
let vg_p = v(xmix.xcore.vg_p)
let vg_m = v(xmix.xcore.vg_m)
set wr_singlescale
set wr_vecnames
wrdata tran.txt if_p if_m vg_p vg_m

echo "t_start = $&t_start" > params.txt
echo "t_stop = $&t_stop" >> params.txt
.endc
.end
