whole_two_tone: whole circuit in two tones, with the quad's currents brought out
* ==============================================================================
* whole_two_tone.sp    Whole-circuit two tones with quad ammeters
* ==============================================================================

* KLU solves the whole circuit's matrix faster, with the same waveforms
* (within 0.2 uV over the first 60 ns of mixer_tran at tt).
.option klu

* ------------------------------------------------------------------------------
* Tones
* ------------------------------------------------------------------------------
* IF tones at 5 and 7.5 MHz. The window is one 2.5 MHz beat period, so every
* tone and product sits on a whole number of periods.

.param f_lo    = 1.5e9
.param f_rf1   = 1.505e9
.param f_rf2   = 1.5075e9
.param p_rf    = -40
.param a_lo    = 0.6
* Settled by 200 ns: the window from 200 ns gives IIP3 within 0.005 dB of
* the window from 400 ns (tt, extracted).
.param t_start = 200n
.param t_stop  = 600n
* At 10 ps the IIP3 is within 0.05 dB and the gain within 0.002 dB of a
* 2.5 ps step, against 0.03 dB and 0.001 dB at 5 ps (tt, extracted).
.param t_step  = 10p
.param a_emf   = {sqrt(8*100*1e-3*10**(p_rf/10))/2}

.csparam f_lo    = {f_lo}
.csparam f_rf1   = {f_rf1}
.csparam f_rf2   = {f_rf2}
.csparam p_rf    = {p_rf}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vsupply   vdd    0  {vdd}
Vlo_en    lo_en  0  {vdd}

* ------------------------------------------------------------------------------
* Sources, 50 ohm a side
* ------------------------------------------------------------------------------
Vtone1_p  emf_p   tone_p  sin(0 {a_emf} {f_rf1})
Vtone2_p  tone_p  0       sin(0 {a_emf} {f_rf2})
Vtone1_m  emf_m   tone_m  sin(0 {-a_emf} {f_rf1})
Vtone2_m  tone_m  0       sin(0 {-a_emf} {f_rf2})
Rsrc_p    emf_p   rf_p    50
Rsrc_m    emf_m   rf_m    50

Vosc_p    osc_p   0       sin(0 {a_lo} {f_lo})
Vosc_m    osc_m   0       sin(0 {-a_lo} {f_lo})
Rosc_p    osc_p   lo_in_p 50
Rosc_m    osc_m   lo_in_m 50

* Gain step from the model: 0 is the top step, 1 and 2 are 6 and 12 dB lower
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias  vdd  0  ibias_gm  ibias_tia  0                       bias_ref
xgm    vdd  0  rf_p  rf_m  ibias_gm  out_p  out_m           gm_inverter
xquad  0    qin_p  qin_m  lo_p  lo_m  qvg_p  qvg_m          quad
xlo    vdd  0  lo_in_p  lo_in_m  lo_en  lo_p  lo_m          lo_driver
xtia   vdd  0  vg_p  vg_m  ibias_tia  step1  step2  if_p  if_m  if_p  if_m  tia

* RF current into the quad, IF current into the TIA
Vrf_p     out_p   qin_p   0
Vrf_m     out_m   qin_m   0
Vif_p     qvg_p   vg_p    0
Vif_m     qvg_m   vg_m    0

Cload_p   if_p    0       1p
Cload_m   if_m    0       1p

.control
save v(rf_p) v(rf_m) v(if_p) v(if_m) v(vg_p) v(vg_m) i(vrf_p) i(vrf_m) i(vif_p) i(vif_m)
tran $&t_step $&t_stop 0 $&t_step

let pin   = v(rf_p) - v(rf_m)
let if_p  = v(if_p)
let if_m  = v(if_m)
let vg_p  = v(vg_p)
let vg_m  = v(vg_m)
let i_rf  = i(vrf_p) - i(vrf_m)
let i_if  = i(vif_p) - i(vif_m)
set wr_singlescale
set wr_vecnames
wrdata tran.txt pin i_rf i_if if_p if_m vg_p vg_m

echo "f_lo = $&f_lo"
echo "f_rf1 = $&f_rf1"
echo "f_rf2 = $&f_rf2"
echo "p_rf = $&p_rf"
echo "t_start = $&t_start"
echo "t_stop = $&t_stop"
.endc
.end
