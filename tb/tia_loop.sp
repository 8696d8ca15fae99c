tia_loop: TIA differential and common-mode loop gain by Tian's injection
* ==============================================================================
* tia_loop.sp    TIA loop gain, differential and common
* ==============================================================================
.include cells/mixer.spice

* KLU solves the extracted circuit's AC sweeps 2.4 times faster, with the same
* margins (65.442 against 65.442 degrees DM, 73.366 against 73.366 CM, tt).
.option klu

* ------------------------------------------------------------------------------
* Supply, LO parked, sources idle
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ven   lo_en 0 0

Vrf_p rf_src_p 0 0
Vrf_m rf_src_m 0 0
Rrf_p rf_src_p rf_p 50
Rrf_m rf_src_m rf_m 50

Vlo_p lo_src_p 0 0
Vlo_m lo_src_m 0 0
Rlo_p lo_src_p lo_in_p 50
Rlo_m lo_src_m lo_in_m 50

* Gain step: 0 is the top step, 1 and 2 lower the gain by 6 and 12 dB
.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit with the drv_x to if_x join broken
* ------------------------------------------------------------------------------
xmix vdd vdd 0 rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 drv_p drv_m if_p if_m mixer_core
Cl_p if_p 0 1p
Cl_m if_m 0 1p

* Series voltage and shunt current injection at the break, v(if) = v(drv) + Vinj
Vinj_p if_p drv_p dc 0 ac 1
Vinj_m if_m drv_m dc 0 ac 1 180
Iinj_p 0 if_p dc 0 ac 0
Iinj_m 0 if_m dc 0 ac 0

.control
op
let vcm_if = (v(if_p) + v(if_m))/2
let vcm_vg = (v(xmix.vg_p) + v(xmix.vg_m))/2
echo "vcm_if = $&vcm_if" > params.txt
echo "vcm_vg = $&vcm_vg" >> params.txt

* quad switch drive with lo_p parked high, against the input common mode
let vgs_sw = v(xmix.lo_p) - vcm_vg
echo "vgs_sw_v = $&vgs_sw" >> params.txt

set wr_singlescale
set wr_vecnames

* differential, voltage then current
ac dec 40 1e3 1e10
let drv_p = v(drv_p)
let drv_m = v(drv_m)
let if_p  = v(if_p)
let if_m  = v(if_m)
wrdata dm_v.txt drv_p drv_m if_p if_m

alter @vinj_p[acmag] = 0
alter @vinj_m[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_m[acmag] = 1
alter @iinj_m[acphase] = 180
ac dec 40 1e3 1e10
let i_inj_p = i(vinj_p)
let i_inj_m = i(vinj_m)
wrdata dm_i.txt i_inj_p i_inj_m

* common, voltage then current
alter @iinj_p[acmag] = 0
alter @iinj_m[acmag] = 0
alter @iinj_m[acphase] = 0
alter @vinj_p[acmag] = 1
alter @vinj_m[acmag] = 1
alter @vinj_m[acphase] = 0
ac dec 40 1e3 1e10
let drv_p = v(drv_p)
let drv_m = v(drv_m)
let if_p  = v(if_p)
let if_m  = v(if_m)
wrdata cm_v.txt drv_p drv_m if_p if_m

alter @vinj_p[acmag] = 0
alter @vinj_m[acmag] = 0
alter @iinj_p[acmag] = 1
alter @iinj_m[acmag] = 1
ac dec 40 1e3 1e10
let i_inj_p = i(vinj_p)
let i_inj_m = i(vinj_m)
wrdata cm_i.txt i_inj_p i_inj_m
.endc
.end
