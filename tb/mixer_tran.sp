mixer_tran: whole-circuit conversion gain and supply power
* ==============================================================================
* mixer_tran.sp    Whole-circuit conversion gain and power
* ==============================================================================
.include cells/mixer.spice

* KLU solves the whole circuit's matrix faster, with the same waveforms
* (within 0.2 uV over the first 60 ns of mixer_tran at tt).
.option klu

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param f_lo    = 1.5e9
.param f_rf    = 1.505e9
.param f_if    = 5e6
.param p_rf    = -40
.param a_lo    = 0.6
* The run starts from its operating point and is settled by 150 ns: the gain
* over 150-550 ns and 200-600 ns agrees within 0.0002 dB at slow_cold and
* 0.00001 dB at tt (extracted).
.param t_start = 150n
.param t_stop  = 550n
* A 10 ps step reads the gain within 0.002 dB and the power within 0.01 mW
* of a 5 ps step, in half the steps (tt, extracted).
.param t_step  = 10p
* EMF per side of a 100 ohm differential source at p_rf dBm available
.param a_rf    = {sqrt(8*100*1e-3*10**(p_rf/10))/2}

.csparam f_rf    = {f_rf}
.csparam f_if    = {f_if}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supplies, the LO driver's apart
* ------------------------------------------------------------------------------
Vdd_core vdd    0 {vdd}
Vdd_lo   vdd_lo 0 {vdd}
Ven      lo_en  0 {vdd}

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

* Gain step: 0 is the top step, 1 and 2 lower the gain by 6 and 12 dB
.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit and 1 pF loads
* ------------------------------------------------------------------------------
xmix vdd vdd_lo 0 rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_p if_m if_p if_m mixer_core
Cl_p if_p 0 1p
Cl_m if_m 0 1p

.control
save v(rf_p) v(rf_m) v(if_p) v(if_m) v(xmix.vg_p) v(xmix.vg_m) v(xmix.lo_p) v(vdd) i(vdd_core) i(vdd_lo)
tran $&t_step $&t_stop 0 $&t_step

let rf_p  = v(rf_p)
let rf_m  = v(rf_m)
let if_p  = v(if_p)
let if_m  = v(if_m)
let vg_p  = v(xmix.vg_p)
let vg_m  = v(xmix.vg_m)
let lo_p  = v(xmix.lo_p)
let vdd   = v(vdd)
let i_core = -i(vdd_core)
let i_lo  = -i(vdd_lo)
set wr_singlescale
set wr_vecnames
wrdata tran.txt rf_p rf_m if_p if_m vg_p vg_m lo_p vdd i_core i_lo

echo "f_rf = $&f_rf" > params.txt
echo "f_if = $&f_if" >> params.txt
echo "t_start = $&t_start" >> params.txt
echo "t_stop = $&t_stop" >> params.txt
.endc
.end
