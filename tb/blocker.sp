blocker: whole-circuit intermodulation of two far blockers onto the IF
* ==============================================================================
* blocker.sp    Far-blocker intermodulation with in-band gain
* ==============================================================================
.include cells/mixer.spice

* KLU solves the whole circuit's matrix faster, with the same waveforms
* (within 0.2 uV over the first 60 ns of mixer_tran at tt).
.option klu

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Blockers 55 and 105 MHz above the LO put 2 f_b1 - f_b2 on 1.505 GHz, a
* 5 MHz IF. A weak wanted tone at 7.5 MHz IF gives the gain in the same run.
* The window holds two periods of the 5 MHz product and three of the wanted
* tone, so every tone falls on a whole period.
.param f_lo    = 1.5e9
.param f_b1    = 1.555e9
.param f_b2    = 1.605e9
.param f_wt    = 1.5075e9
.param p_b     = -30
.param p_wt    = -50
.param a_lo    = 0.6
.param t_start = 400n
.param t_stop  = 800n
.param t_step  = 5p
* EMF per side of a 100 ohm differential source at p dBm available
.param a_b     = {sqrt(8*100*1e-3*10**(p_b/10))/2}
.param a_wt    = {sqrt(8*100*1e-3*10**(p_wt/10))/2}

.csparam f_lo    = {f_lo}
.csparam f_b1    = {f_b1}
.csparam f_b2    = {f_b2}
.csparam f_wt    = {f_wt}
.csparam p_b     = {p_b}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ven   lo_en 0 {vdd}

* ------------------------------------------------------------------------------
* Blockers and wanted tone in series, 100 ohm differential; LO 50 ohm a side
* ------------------------------------------------------------------------------
Vb1_p  rf_src_p rf_b_p   sin(0 {a_b}  {f_b1} 0 0 0)
Vb2_p  rf_b_p   rf_w_p   sin(0 {a_b}  {f_b2} 0 0 0)
Vwt_p  rf_w_p   0        sin(0 {a_wt} {f_wt} 0 0 0)
Vb1_m  rf_src_m rf_b_m   sin(0 {a_b}  {f_b1} 0 0 180)
Vb2_m  rf_b_m   rf_w_m   sin(0 {a_b}  {f_b2} 0 0 180)
Vwt_m  rf_w_m   0        sin(0 {a_wt} {f_wt} 0 0 180)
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
save v(rf_p) v(rf_m) v(if_p) v(if_m) v(xmix.xcore.vg_p) v(xmix.xcore.vg_m)
tran $&t_step $&t_stop 0 $&t_step

let pin  = v(rf_p) - v(rf_m)
let if_p = v(if_p)
let if_m = v(if_m)
let vg_p = v(xmix.xcore.vg_p)
let vg_m = v(xmix.xcore.vg_m)
set wr_singlescale
set wr_vecnames
wrdata tran.txt pin if_p if_m vg_p vg_m

echo "f_lo = $&f_lo" > params.txt
echo "f_b1 = $&f_b1" >> params.txt
echo "f_b2 = $&f_b2" >> params.txt
echo "f_wt = $&f_wt" >> params.txt
echo "p_b = $&p_b" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "t_stop = $&t_stop" >> params.txt
.endc
.end
