tia_cm_step: common-mode current step into the TIA inputs, LO parked
* ==============================================================================
* tia_cm_step.sp    TIA common-mode step response at vg_x
* ==============================================================================
.include cells/mixer.spice

* KLU gives the default solver's waveforms here within 0.1 nV (tt, gain step 0).
.option klu

* The step scales with the number of R_F units in parallel, so vg_x moves by
* 17 to 32 mV at every gain step and corner (schematic). The print step also
* bounds the time step. At 0.1 ns the fastest mode, near 750 MHz, is read
* 0.016 less damped than at 0.05 ns.
.param gain_step = 0
.param r_units   = {2 + 2*min(gain_step, 1) + 4*max(gain_step - 1, 0)}
.param i_step    = {5u*r_units}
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
Rrf_p rf_p    0 50
Rrf_m rf_m    0 50
Rlo_p lo_in_p 0 50
Rlo_m lo_in_m 0 50

* Gain step: 0 is the top step, 1 and 2 lower the gain by 6 and 12 dB
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit and 1 pF loads
* ------------------------------------------------------------------------------
xmix vdd 0 rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_p if_m mixer
Cl_p if_p 0 1p
Cl_m if_m 0 1p

* ------------------------------------------------------------------------------
* Common-mode step into both TIA inputs
* ------------------------------------------------------------------------------
* The sources reach vg_x by its flattened name inside xmix.
Istep_p 0 xmix.xcore.vg_p pwl(0 0 {t_step} 0 {t_step + t_rise} {i_step})
Istep_m 0 xmix.xcore.vg_m pwl(0 0 {t_step} 0 {t_step + t_rise} {i_step})

.control
save v(if_p) v(if_m) v(xmix.xcore.vg_p) v(xmix.xcore.vg_m) v(xmix.xcore.xtia.xc)
tran $&t_print $&t_stop 0 $&t_print

let if_p = v(if_p)
let if_m = v(if_m)
let vg_p = v(xmix.xcore.vg_p)
let vg_m = v(xmix.xcore.vg_m)
let xc   = v(xmix.xcore.xtia.xc)
set wr_singlescale
set wr_vecnames
wrdata tran.txt if_p if_m vg_p vg_m xc

echo "i_step = $&i_step" > params.txt
echo "t_step = $&t_step" >> params.txt
echo "t_rise = $&t_rise" >> params.txt
echo "t_stop = $&t_stop" >> params.txt
.endc
.end
