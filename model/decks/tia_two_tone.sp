tia_two_tone: TIA in two IF tones, driven through the quad's baseband impedance
* ==============================================================================
* tia_two_tone.sp    TIA third-order term
* ==============================================================================

* ------------------------------------------------------------------------------
* Tones
* ------------------------------------------------------------------------------
* The caller gives the IF tones f_if1 and f_if2, the window t_start to t_stop
* (whole periods of every tone and product), the step t_step, zbb (ohm a
* side) and ibb, the current per side and tone into the virtual ground.
.csparam f_if1   = {f_if1}
.csparam f_if2   = {f_if2}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply   vdd       0         {vdd}
xbias     vdd       0         ibias_gm   ibias_tia  0 bias_ref
xgm_load  ibias_gm  ibias_gm  0          0          sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 as=1.19 ad=1.19 ps=8.78 pd=8.78

* ------------------------------------------------------------------------------
* Source through Z_bb, AC-coupled
* ------------------------------------------------------------------------------
Vtone1_p  emf_p     tone_p    sin(0 {ibb*zbb} {f_if1})
Vtone2_p  tone_p    0         sin(0 {ibb*zbb} {f_if2})
Vtone1_m  emf_m     tone_m    sin(0 {-ibb*zbb} {f_if1})
Vtone2_m  tone_m    0         sin(0 {-ibb*zbb} {f_if2})
Rbb_p     emf_p     feed_p    {zbb}
Rbb_m     emf_m     feed_m    {zbb}
Cfeed_p   feed_p    vg_p      10u
Cfeed_m   feed_m    vg_m      10u

* Gain step from the model: 0 is the top step, 1 and 2 are 6 and 12 dB lower
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* TIA and 1 pF loads
* ------------------------------------------------------------------------------
xtia      vdd  0  vg_p  vg_m  ibias_tia  step1  step2  if_p  if_m  if_p  if_m  tia
Cload_p   if_p      0         1p
Cload_m   if_m      0         1p

.control
save v(if_p) v(if_m) v(vg_p) v(vg_m)
tran $&t_step $&t_stop 0 $&t_step

let if_p  = v(if_p)
let if_m  = v(if_m)
let vg_p  = v(vg_p)
let vg_m  = v(vg_m)
set wr_singlescale
set wr_vecnames
wrdata tran.txt if_p if_m vg_p vg_m

echo "f_if1 = $&f_if1"
echo "f_if2 = $&f_if2"
echo "t_start = $&t_start"
echo "t_stop = $&t_stop"
.endc
.end
