tia_cm1_loop: loop gain of the TIA first stage's local CM loop
* ==============================================================================
* tia_cm1_loop.sp    First-stage local CM loop by Tian's injection
* ==============================================================================
.include cells/mixer.spice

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
.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit with the TIA's xc to xc_gate join broken
* ------------------------------------------------------------------------------
* The blocks are wired as in mixer_core, with tia_core in place of tia.
xbias  vdd 0 ibias_gm ibias_tia  0                  bias_ref
xgm    vdd 0 rf_p rf_m ibias_gm out_p out_m         gm_inverter
xquad  0   out_p out_m lo_p lo_m vg_p vg_m          quad
xlo    vdd 0 lo_in_p lo_in_m lo_en lo_p lo_m        lo_driver
xtia   vdd 0 vg_p vg_m ibias_tia step1 step2 if_p if_m if_p if_m xc xc_gate tia_core
Cl_p if_p 0 1p
Cl_m if_m 0 1p

* Series voltage and shunt current injection, v(xc_gate) = v(xc) + Vinj
Vinj xc_gate xc dc 0 ac 1
Iinj 0 xc_gate dc 0 ac 0

* ------------------------------------------------------------------------------
* Closed copy
* ------------------------------------------------------------------------------
* The whole circuit with the loop joined. Its xc must sit where the broken
* copy's does, which shows that the break keeps the operating point.
xref vdd 0 rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_ref_p if_ref_m mixer
Cl_ref_p if_ref_p 0 1p
Cl_ref_m if_ref_m 0 1p

.control
op
let xc_broken = v(xc)
let xc_closed = v(xref.xcore.xtia.xc)
let xc_error = (xc_broken - xc_closed) * 1e3
echo "xc_v = $&xc_broken" > params.txt
echo "xc_error_mv = $&xc_error" >> params.txt

set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 1e3 1e10
let drv = v(xc)
let fb = v(xc_gate)
wrdata loop_v.txt drv fb

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e3 1e10
let i_inj = i(vinj)
wrdata loop_i.txt i_inj
.endc
.end
