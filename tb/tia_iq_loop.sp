tia_iq_loop: both I/Q TIAs' differential and common-mode loop gain by Tian's injection
* ==============================================================================
* tia_iq_loop.sp    I/Q TIA loop gains with the LO parked
* ==============================================================================
.include cells/mixer_iq.spice

.option klu

* ------------------------------------------------------------------------------
* Supply, LO parked, sources idle
* ------------------------------------------------------------------------------
* lo_en low parks phase 0 on, so the I TIA sees the RF side through one switch
* a side and the Q TIA only its own shunt, sinks and R_F.
Vdd   vdd   0 {vdd}
Ven   lo_en 0 0

Vrf_p rf_src_p 0 0
Vrf_m rf_src_m 0 0
Rrf_p rf_src_p rf_p 50
Rrf_m rf_src_m rf_m 50

Vlo_p lo_src_p 0 0
Vlo_m lo_src_m 0 0
Rlo_p lo_src_p lo2_in_p 50
Rlo_m lo_src_m lo2_in_m 50

.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

* ------------------------------------------------------------------------------
* Circuit with both TIAs' drv_x to if_x joins broken
* ------------------------------------------------------------------------------
xmix vdd vdd vdd vdd 0 rf_p rf_m lo2_in_p lo2_in_m lo_en step1 step2
+ drv_i_p drv_i_m drv_q_p drv_q_m if_i_p if_i_m if_q_p if_q_m mixer_iq_core
Cl_ip if_i_p 0 1p
Cl_im if_i_m 0 1p
Cl_qp if_q_p 0 1p
Cl_qm if_q_m 0 1p

* One TIA is driven at a time. A source with no AC keeps the other loop closed.
Vinj_ip if_i_p drv_i_p dc 0 ac 0
Vinj_im if_i_m drv_i_m dc 0 ac 0
Iinj_ip 0 if_i_p dc 0 ac 0
Iinj_im 0 if_i_m dc 0 ac 0
Vinj_qp if_q_p drv_q_p dc 0 ac 0
Vinj_qm if_q_m drv_q_m dc 0 ac 0
Iinj_qp 0 if_q_p dc 0 ac 0
Iinj_qm 0 if_q_m dc 0 ac 0

.control
op
let vcm_if_i = (v(if_i_p) + v(if_i_m))/2
let vcm_vg_i = (v(xmix.vg_i_p) + v(xmix.vg_i_m))/2
let vcm_if_q = (v(if_q_p) + v(if_q_m))/2
let vcm_vg_q = (v(xmix.vg_q_p) + v(xmix.vg_q_m))/2
echo "vcm_if_i = $&vcm_if_i" > params.txt
echo "vcm_vg_i = $&vcm_vg_i" >> params.txt
echo "vcm_if_q = $&vcm_if_q" >> params.txt
echo "vcm_vg_q = $&vcm_vg_q" >> params.txt

set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* I TIA: differential then common, each voltage then current
* ------------------------------------------------------------------------------
alter @vinj_ip[acmag] = 1
alter @vinj_im[acmag] = 1
alter @vinj_im[acphase] = 180
ac dec 40 1e3 1e10
let drv_p = v(drv_i_p)
let drv_m = v(drv_i_m)
let if_p  = v(if_i_p)
let if_m  = v(if_i_m)
wrdata i_dm_v.txt drv_p drv_m if_p if_m

alter @vinj_ip[acmag] = 0
alter @vinj_im[acmag] = 0
alter @iinj_ip[acmag] = 1
alter @iinj_im[acmag] = 1
alter @iinj_im[acphase] = 180
ac dec 40 1e3 1e10
let i_inj_p = i(vinj_ip)
let i_inj_m = i(vinj_im)
wrdata i_dm_i.txt i_inj_p i_inj_m

alter @iinj_ip[acmag] = 0
alter @iinj_im[acmag] = 0
alter @iinj_im[acphase] = 0
alter @vinj_ip[acmag] = 1
alter @vinj_im[acmag] = 1
alter @vinj_im[acphase] = 0
ac dec 40 1e3 1e10
let drv_p = v(drv_i_p)
let drv_m = v(drv_i_m)
let if_p  = v(if_i_p)
let if_m  = v(if_i_m)
wrdata i_cm_v.txt drv_p drv_m if_p if_m

alter @vinj_ip[acmag] = 0
alter @vinj_im[acmag] = 0
alter @iinj_ip[acmag] = 1
alter @iinj_im[acmag] = 1
ac dec 40 1e3 1e10
let i_inj_p = i(vinj_ip)
let i_inj_m = i(vinj_im)
wrdata i_cm_i.txt i_inj_p i_inj_m
alter @iinj_ip[acmag] = 0
alter @iinj_im[acmag] = 0

* ------------------------------------------------------------------------------
* Q TIA, the same
* ------------------------------------------------------------------------------
alter @vinj_qp[acmag] = 1
alter @vinj_qm[acmag] = 1
alter @vinj_qm[acphase] = 180
ac dec 40 1e3 1e10
let drv_p = v(drv_q_p)
let drv_m = v(drv_q_m)
let if_p  = v(if_q_p)
let if_m  = v(if_q_m)
wrdata q_dm_v.txt drv_p drv_m if_p if_m

alter @vinj_qp[acmag] = 0
alter @vinj_qm[acmag] = 0
alter @iinj_qp[acmag] = 1
alter @iinj_qm[acmag] = 1
alter @iinj_qm[acphase] = 180
ac dec 40 1e3 1e10
let i_inj_p = i(vinj_qp)
let i_inj_m = i(vinj_qm)
wrdata q_dm_i.txt i_inj_p i_inj_m

alter @iinj_qp[acmag] = 0
alter @iinj_qm[acmag] = 0
alter @iinj_qm[acphase] = 0
alter @vinj_qp[acmag] = 1
alter @vinj_qm[acmag] = 1
alter @vinj_qm[acphase] = 0
ac dec 40 1e3 1e10
let drv_p = v(drv_q_p)
let drv_m = v(drv_q_m)
let if_p  = v(if_q_p)
let if_m  = v(if_q_m)
wrdata q_cm_v.txt drv_p drv_m if_p if_m

alter @vinj_qp[acmag] = 0
alter @vinj_qm[acmag] = 0
alter @iinj_qp[acmag] = 1
alter @iinj_qm[acmag] = 1
ac dec 40 1e3 1e10
let i_inj_p = i(vinj_qp)
let i_inj_m = i(vinj_qm)
wrdata q_cm_i.txt i_inj_p i_inj_m
.endc
.end
