gm_two_tone: transconductor in two tones into the quad held in one state
* ==============================================================================
* gm_two_tone.sp    Transconductor third-order term
* ==============================================================================

* ------------------------------------------------------------------------------
* Tones
* ------------------------------------------------------------------------------
* The caller gives the tones f_rf1 and f_rf2, the window t_start to t_stop
* (whole periods of the beat, after the gate bias settles) and emf, the
* differential source amplitude per tone. The intercept falls as the tones
* move apart: 0.82 V with tones 50 MHz apart against 1.78 V at 2.5 MHz (tt).
.param t_step  = 2p

.csparam f_rf1   = {f_rf1}
.csparam f_rf2   = {f_rf2}
.csparam t_start = {t_start}
.csparam t_stop  = {t_stop}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The caller gives ibias_gm, the reference's own output into this load at the
* corner from gm_bias's operating point. The reference is left out of the
* transient, because it made the run 1.6 times as long (255 s against 158 s of
* one core at tt, extracted) for the same intercepts within 0.005 dB.
Vsupply   vdd        0          {vdd}
Ibias     vdd        ibias_gm   {ibias_gm}

* ------------------------------------------------------------------------------
* Source, 50 ohm a side
* ------------------------------------------------------------------------------
Vtone1_p  emf_p   tone_p  sin(0 {emf/2} {f_rf1})
Vtone2_p  tone_p  0       sin(0 {emf/2} {f_rf2})
Vtone1_m  emf_m   tone_m  sin(0 {-emf/2} {f_rf1})
Vtone2_m  tone_m  0       sin(0 {-emf/2} {f_rf2})
Rsrc_p    emf_p   rf_p    50
Rsrc_m    emf_m   rf_m    50

* ------------------------------------------------------------------------------
* Transconductor into the quad, lo_p on
* ------------------------------------------------------------------------------
xgm       vdd  0  rf_p  rf_m  ibias_gm  out_p  out_m  gm_inverter
xquad     0    out_p  out_m  lo_p  lo_m  vg_p  vg_m   quad
Vlo_p     lo_p    0       {vdd}
Vlo_m     lo_m    0       0

* The TIA's shunt capacitors hold vg_x near 10 ohm a side at RF
Rsense_p  vg_p    hold_p  10  noisy=0
Rsense_m  vg_m    hold_m  10  noisy=0
Vhold_p   hold_p  0       0.30
Vhold_m   hold_m  0       0.30

.control
save v(rf_p) v(rf_m) i(vhold_p) i(vhold_m)
tran $&t_step $&t_stop 0 $&t_step

let pin   = v(rf_p) - v(rf_m)
let i_out = i(vhold_p) - i(vhold_m)
set wr_singlescale
set wr_vecnames
wrdata tran.txt pin i_out

echo "f_rf1 = $&f_rf1"
echo "f_rf2 = $&f_rf2"
echo "t_start = $&t_start"
echo "t_stop = $&t_stop"
.endc
.end
