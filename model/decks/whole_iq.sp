whole_iq: whole I/Q circuit, one tone above the LO, both outputs and the supplies
* ==============================================================================
* whole_iq.sp    Whole I/Q circuit for the model's comparison
* ==============================================================================
.include cells/mixer_iq.spice

.option klu

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The tone 5 MHz above the LO is the wanted one: it stands at +5 MHz of I - jQ.
.param f_lo    = 1.5e9
.param f_rf    = 1.505e9
.param f_if    = 5e6
.param p_rf    = -40
.param a_lo    = 0.6
.param t_start = 200n
.param t_stop  = 600n
.param t_step  = 10p
* EMF per side of a 100 ohm differential source at p_rf dBm available
.param a_rf    = {sqrt(8*100*1e-3*10**(p_rf/10))/2}

.csparam f_rf    = {f_rf}
.csparam f_if    = {f_if}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supplies, lo_quadrature's and each TIA's apart
* ------------------------------------------------------------------------------
Vdd_core vdd    0 {vdd}
Vdd_lo   vdd_lo 0 {vdd}
Vdd_i    vdd_i  0 {vdd}
Vdd_q    vdd_q  0 {vdd}
Ven      lo_en  0 {vdd}

* ------------------------------------------------------------------------------
* RF from 100 ohm differential, LO at twice its frequency from 50 ohm a side
* ------------------------------------------------------------------------------
Vrf_p rf_src_p 0 sin(0 {a_rf} {f_rf} 0 0 0)
Vrf_m rf_src_m 0 sin(0 {a_rf} {f_rf} 0 0 180)
Rrf_p rf_src_p rf_p 50
Rrf_m rf_src_m rf_m 50

Vlo_p lo_src_p 0 sin(0 {a_lo} {2*f_lo} 0 0 0)
Vlo_m lo_src_m 0 sin(0 {a_lo} {2*f_lo} 0 0 180)
Rlo_p lo_src_p lo2_in_p 50
Rlo_m lo_src_m lo2_in_m 50

.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit and 1 pF loads
* ------------------------------------------------------------------------------
xmix vdd vdd_lo vdd_i vdd_q 0 rf_p rf_m lo2_in_p lo2_in_m lo_en step1 step2
+ if_i_p if_i_m if_q_p if_q_m if_i_p if_i_m if_q_p if_q_m mixer_iq_core
Cl_ip if_i_p 0 1p
Cl_im if_i_m 0 1p
Cl_qp if_q_p 0 1p
Cl_qm if_q_m 0 1p

.control
save v(rf_p) v(rf_m) v(if_i_p) v(if_i_m) v(if_q_p) v(if_q_m) v(xmix.vg_i_p) v(xmix.vg_i_m)
+ v(xmix.vg_q_p) v(xmix.vg_q_m) v(vdd) i(vdd_core) i(vdd_lo) i(vdd_i) i(vdd_q)
tran $&t_step $&t_stop 0 $&t_step

let rf_p   = v(rf_p)
let rf_m   = v(rf_m)
let if_i_p = v(if_i_p)
let if_i_m = v(if_i_m)
let if_q_p = v(if_q_p)
let if_q_m = v(if_q_m)
let vg_i_p = v(xmix.vg_i_p)
let vg_i_m = v(xmix.vg_i_m)
let vg_q_p = v(xmix.vg_q_p)
let vg_q_m = v(xmix.vg_q_m)
let vdd    = v(vdd)
let i_core = -i(vdd_core)
let i_lo   = -i(vdd_lo)
let i_tia_i = -i(vdd_i)
let i_tia_q = -i(vdd_q)
set wr_singlescale
set wr_vecnames
wrdata tran.txt rf_p rf_m if_i_p if_i_m if_q_p if_q_m vg_i_p vg_i_m vg_q_p vg_q_m vdd i_core i_lo i_tia_i i_tia_q

echo "f_rf = $&f_rf"
echo "f_if = $&f_if"
echo "t_start = $&t_start"
echo "t_stop = $&t_stop"
.endc
.end
