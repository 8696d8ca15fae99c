two_tone: whole-circuit third-order intermodulation
* ==============================================================================
* two_tone.sp    Whole-circuit two-tone intermodulation
* ==============================================================================
.include cells/mixer.spice

* KLU solves the whole circuit's matrix faster, with the same waveforms
* (within 0.2 uV over the first 60 ns of mixer_tran at tt).
.option klu

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* IF tones at 5 and 7.5 MHz put IM3 at 2.5 and 10 MHz. The window holds two
* periods of the 2.5 MHz beat, so every tone falls on a whole period.
.param f_lo    = 1.5e9
.param f_rf1   = 1.505e9
.param f_rf2   = 1.5075e9
.param p_rf    = -40
.param a_lo    = 0.6
.param t_start = 400n
.param t_stop  = 1200n
.param t_step  = 5p
* EMF per side of a 100 ohm differential source, p_rf dBm available per tone
.param a_rf    = {sqrt(8*100*1e-3*10**(p_rf/10))/2}

.csparam f_if1   = {f_rf1 - f_lo}
.csparam f_if2   = {f_rf2 - f_lo}
.csparam p_rf    = {p_rf}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ven   lo_en 0 {vdd}

* ------------------------------------------------------------------------------
* Two RF tones in series, 100 ohm differential; LO from 50 ohm a side
* ------------------------------------------------------------------------------
Vrf1_p rf_src_p rf_mid_p sin(0 {a_rf} {f_rf1} 0 0 0)
Vrf2_p rf_mid_p 0        sin(0 {a_rf} {f_rf2} 0 0 0)
Vrf1_m rf_src_m rf_mid_m sin(0 {a_rf} {f_rf1} 0 0 180)
Vrf2_m rf_mid_m 0        sin(0 {a_rf} {f_rf2} 0 0 180)
Rrf_p  rf_src_p rf_p 50
Rrf_m  rf_src_m rf_m 50

Vlo_p lo_src_p 0 sin(0 {a_lo} {f_lo} 0 0 0)
Vlo_m lo_src_m 0 sin(0 {a_lo} {f_lo} 0 0 180)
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

echo "f_if1 = $&f_if1" > params.txt
echo "f_if2 = $&f_if2" >> params.txt
echo "p_rf = $&p_rf" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "t_stop = $&t_stop" >> params.txt
.endc
.end
