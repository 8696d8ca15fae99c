mixer_steps: whole-circuit conversion gain at each gain step
* ==============================================================================
* mixer_steps.sp    Whole-circuit gain at the three gain steps
* ==============================================================================
.include cells/mixer.spice

* KLU solves the whole circuit's matrix faster, with the same waveforms
* (within 0.2 uV over the first 60 ns of mixer_tran at tt).
.option klu

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The top step is measured as in mixer_tran. The step pins then rise one after
* the other, and each lower step gets 100 ns to settle and two IF periods.
.param f_lo     = 1.5e9
.param f_rf     = 1.505e9
.param f_if     = 5e6
.param p_rf     = -40
.param a_lo     = 0.6
* 10 ps as in mixer_tran, whose gain it reads within 0.002 dB of 5 ps
.param t_step   = 10p
.param t_start0 = 400n
.param t_stop0  = 800n
.param t_start1 = 900n
.param t_stop1  = 1300n
.param t_start2 = 1400n
.param t_stop2  = 1800n
.param t_edge   = 1n
* EMF per side of a 100 ohm differential source at p_rf dBm available
.param a_rf     = {sqrt(8*100*1e-3*10**(p_rf/10))/2}

.csparam vdd      = {vdd}
.csparam f_rf     = {f_rf}
.csparam f_if     = {f_if}
.csparam t_step   = {t_step}
.csparam t_start0 = {t_start0}
.csparam t_stop0  = {t_stop0}
.csparam t_start1 = {t_start1}
.csparam t_stop1  = {t_stop1}
.csparam t_start2 = {t_start2}
.csparam t_stop2  = {t_stop2}

* ------------------------------------------------------------------------------
* Supplies, the LO driver's apart, and the step pins
* ------------------------------------------------------------------------------
Vdd_core vdd    0 {vdd}
Vdd_lo   vdd_lo 0 {vdd}
Ven      lo_en  0 {vdd}
Vstep1   step1  0 pwl(0 0 {t_stop0} 0 {t_stop0 + t_edge} {vdd})
Vstep2   step2  0 pwl(0 0 {t_stop1} 0 {t_stop1 + t_edge} {vdd})

* ------------------------------------------------------------------------------
* RF from 100 ohm differential, LO from 50 ohm a side
* ------------------------------------------------------------------------------
Vrf_p rf_src_p 0 sin(0 {a_rf} {f_rf} 0 0 0)
Vrf_m rf_src_m 0 sin(0 {a_rf} {f_rf} 0 0 180)
Rrf_p rf_src_p rf_p 50
Rrf_m rf_src_m rf_m 50

Vlo_p lo_src_p 0 sin(0 {a_lo} {f_lo} 0 0 0)
Vlo_m lo_src_m 0 sin(0 {a_lo} {f_lo} 0 0 180)
Rlo_p lo_src_p lo_in_p 50
Rlo_m lo_src_m lo_in_m 50

* ------------------------------------------------------------------------------
* Circuit and 1 pF loads
* ------------------------------------------------------------------------------
xmix vdd vdd_lo 0 rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_p if_m if_p if_m mixer_core
Cl_p if_p 0 1p
Cl_m if_m 0 1p

.control
save v(rf_p) v(rf_m) v(if_p) v(if_m) v(xmix.vg_p) v(xmix.vg_m) i(vdd_core) i(vdd_lo)
tran $&t_step $&t_stop2 0 $&t_step

let rf_p  = v(rf_p)
let rf_m  = v(rf_m)
let if_p  = v(if_p)
let if_m  = v(if_m)
let vg_p  = v(xmix.vg_p)
let vg_m  = v(xmix.vg_m)
let i_supply = -i(vdd_core) - i(vdd_lo)
set wr_singlescale
set wr_vecnames
wrdata tran.txt rf_p rf_m if_p if_m vg_p vg_m i_supply

echo "f_rf = $&f_rf" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "vdd = $&vdd" >> params.txt
echo "t_start0 = $&t_start0" >> params.txt
echo "t_stop0 = $&t_stop0" >> params.txt
echo "t_start1 = $&t_start1" >> params.txt
echo "t_stop1 = $&t_stop1" >> params.txt
echo "t_start2 = $&t_start2" >> params.txt
echo "t_stop2 = $&t_stop2" >> params.txt
.endc
.end
