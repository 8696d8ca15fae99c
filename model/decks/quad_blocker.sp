quad_blocker: running quad fed two blockers by a linear source, into the TIA
* ==============================================================================
* quad_blocker.sp    Quad third-order term for far blockers
* ==============================================================================

* KLU solves the TIA's extracted matrix faster, as in whole_two_tone.
.option klu

* ------------------------------------------------------------------------------
* Blockers
* ------------------------------------------------------------------------------
* The caller gives the blockers f_rf1 and f_rf2, the window t_start to t_stop
* (whole periods of every tone and product), the step t_step, i_b (peak current
* per side and blocker, the transconductor's short-circuit current at the pins'
* amplitude) and the transconductor's output admittance per side at the LO as
* g_out and c_out.
*
* The quad's term at tt, extracted, window 100 to 300 ns: +2.55 dBm at 10 ps,
* +2.63 dBm at 5 ps and +2.65 dBm at 2.5 ps. At 20 ps it reads -5.7 dBm,
* because the LO edges are then too coarse, so 10 ps is the longest step.
* The window from 200 ns gives +2.59 dBm against +2.67 dBm from 100 ns in one
* run to 400 ns, so the run is settled by 100 ns. The run takes about 150 s of
* one core at tt.
.param f_lo    = 1.5e9
.param a_lo    = 0.6

.csparam f_lo    = {f_lo}
.csparam f_rf1   = {f_rf1}
.csparam f_rf2   = {f_rf2}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vsupply   vdd       0         {vdd}
Vlo_en    lo_en     0         {vdd}
xbias     vdd       0         ibias_gm   ibias_tia  0 bias_ref
xgm_load  ibias_gm  ibias_gm  0          0          sky130_fd_pr__nfet_01v8 w=4.1 l=0.15 as=1.19 ad=1.19 ps=8.78 pd=8.78

* ------------------------------------------------------------------------------
* Transconductor as a Norton source
* ------------------------------------------------------------------------------
* The transconductor is a linear current source behind its own output
* admittance, because its third-order term comes from gm_blocker and would
* otherwise be counted twice. The quad's inputs are MIM-coupled, so the
* source's DC level does not matter.
Ib1_p     0         out_p     sin(0 {i_b} {f_rf1})
Ib2_p     0         out_p     sin(0 {i_b} {f_rf2})
Ib1_m     0         out_m     sin(0 {-i_b} {f_rf1})
Ib2_m     0         out_m     sin(0 {-i_b} {f_rf2})
Rout_p    out_p     0         {1/g_out}  noisy=0
Rout_m    out_m     0         {1/g_out}  noisy=0
Cout_p    out_p     0         {c_out}
Cout_m    out_m     0         {c_out}

* ------------------------------------------------------------------------------
* LO, 50 ohm a side
* ------------------------------------------------------------------------------
Vosc_p    osc_p     0         sin(0 {a_lo} {f_lo})
Vosc_m    osc_m     0         sin(0 {-a_lo} {f_lo})
Rosc_p    osc_p     lo_in_p   50
Rosc_m    osc_m     lo_in_m   50

* Gain step: the quad's term is taken at the top step and kept at every step
.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Quad, LO driver and TIA
* ------------------------------------------------------------------------------
* The TIA is the real load, because vg_x swings at the blocker IFs (the loop
* gain is small at 55 MHz) and that swing moves the switches' overdrive.
xquad     0    qin_p  qin_m  lo_p  lo_m  qvg_p  qvg_m       quad
xlo       vdd  0  lo_in_p  lo_in_m  lo_en  lo_p  lo_m       lo_driver
xtia      vdd  0  vg_p  vg_m  ibias_tia  step1  step2  if_p  if_m  if_p  if_m  tia
Cload_p   if_p      0         1p
Cload_m   if_m      0         1p

* RF current into the quad, IF current into the TIA
Vrf_p     out_p     qin_p     0
Vrf_m     out_m     qin_m     0
Vif_p     qvg_p     vg_p      0
Vif_m     qvg_m     vg_m      0

.control
save v(if_p) v(if_m) v(vg_p) v(vg_m) i(vrf_p) i(vrf_m) i(vif_p) i(vif_m)
tran $&t_step $&t_stop 0 $&t_step

let i_rf  = i(vrf_p) - i(vrf_m)
let i_if  = i(vif_p) - i(vif_m)
let if_p  = v(if_p)
let if_m  = v(if_m)
let vg_p  = v(vg_p)
let vg_m  = v(vg_m)
set wr_singlescale
set wr_vecnames
wrdata tran.txt i_rf i_if if_p if_m vg_p vg_m

echo "f_lo = $&f_lo"
echo "f_rf1 = $&f_rf1"
echo "f_rf2 = $&f_rf2"
echo "t_start = $&t_start"
echo "t_stop = $&t_stop"
.endc
.end
