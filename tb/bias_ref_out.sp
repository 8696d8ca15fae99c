bias_ref_out: constant-gm product of the reference at both outputs
* ==============================================================================
* bias_ref_out.sp    gm*R_ref at the two reference outputs
* ==============================================================================

.param t_ramp = 1u
.param t_stop = 20u
.param t_avg  = 2u
.csparam t_stop = {t_stop}
.csparam t_avg  = {t_avg}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

* The supply ramps from 0 V, so the operating point is the trivial one and the
* reference can only come up through its own start-up branch.
vsupply vdd       0         pwl(0 0 {t_ramp} {vdd})

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

xref    vdd       0         ibias_gm  ibias_tia  ibias_tia_q  bias_ref

* ------------------------------------------------------------------------------
* Replicas of MN1
* ------------------------------------------------------------------------------

* ibias_gm straight into a diode
vigm    ibias_gm  rep_gm    0
xrep_gm rep_gm    rep_gm    0         0          sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16

* ibias_tia from the tia's bias diode, copied 1:1 into a second diode
vitia   tia_diode ibias_tia 0
xptia   tia_diode tia_diode vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6
xpcopy  rep_tia   tia_diode vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6
xrep_tia rep_tia  rep_tia   0         0          sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16

* ibias_tia_q, the I/Q pair's second TIA output, the same way
vitiaq  tia_dq    ibias_tia_q 0
xptiaq  tia_dq    tia_dq    vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6
xpcopyq rep_tiaq  tia_dq    vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6
xrep_tiaq rep_tiaq rep_tiaq 0         0          sky130_fd_pr__nfet_01v8     w=35 l=4 nf=4 as=7.612 ad=5.075 ps=54.24 pd=36.16

* ------------------------------------------------------------------------------
* R_ref rebuilt from two R_F units
* ------------------------------------------------------------------------------

vrref   rref      0         1
xrref1  rref      0         0          sky130_fd_pr__res_high_po   w=1 l=10
xrref2  rref      0         0          sky130_fd_pr__res_high_po   w=1 l=10

.option method=gear

.control
save i(vigm) i(vitia) i(vitiaq) i(vrref)
+ @m.xrep_gm.msky130_fd_pr__nfet_01v8[gm] @m.xrep_tia.msky130_fd_pr__nfet_01v8[gm]
+ @m.xrep_tiaq.msky130_fd_pr__nfet_01v8[gm]
tran 10n $&t_stop

* ------------------------------------------------------------------------------
* Final values
* ------------------------------------------------------------------------------

* Sentinels, since a failed measure keeps its old value
let t_end    = $&t_stop
let t_start  = t_end - $&t_avg
let igm      = -1
let itia     = -1
let iref     = 1
let gm_gm    = -1
let gm_tia   = -1
let itiaq    = -1
let gm_tiaq  = -1
meas tran igm    avg i(vigm)  from=$&t_start to=$&t_end
meas tran itia   avg i(vitia) from=$&t_start to=$&t_end
meas tran iref   avg i(vrref) from=$&t_start to=$&t_end
meas tran gm_gm  avg @m.xrep_gm.msky130_fd_pr__nfet_01v8[gm]  from=$&t_start to=$&t_end
meas tran gm_tia avg @m.xrep_tia.msky130_fd_pr__nfet_01v8[gm] from=$&t_start to=$&t_end
meas tran itiaq   avg i(vitiaq) from=$&t_start to=$&t_end
meas tran gm_tiaq avg @m.xrep_tiaq.msky130_fd_pr__nfet_01v8[gm] from=$&t_start to=$&t_end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

* The 1 V source delivers the current, so it reads negative
let r_ref        = -1 / iref
let gm_r_gm      = gm_gm * r_ref
let gm_r_tia     = gm_tia * r_ref
let ibias_gm_ua  = igm * 1e6
let ibias_tia_ua = itia * 1e6
let gm_r_tiaq    = gm_tiaq * r_ref
let ibias_tia_q_ua = itiaq * 1e6
if (iref < 0) & (igm > 0) & (gm_gm > 0)
  echo "gm_r = $&gm_r_gm"
end
if (iref < 0) & (itia > 0) & (gm_tia > 0)
  echo "gm_r = $&gm_r_tia"
end
if (iref < 0) & (itiaq > 0) & (gm_tiaq > 0)
  echo "gm_r = $&gm_r_tiaq"
end
if igm > 0
  echo "ibias_gm_ua = $&ibias_gm_ua"
end
if itia > 0
  echo "ibias_tia_ua = $&ibias_tia_ua"
end
if itiaq > 0
  echo "ibias_tia_q_ua = $&ibias_tia_q_ua"
end
.endc

.end
