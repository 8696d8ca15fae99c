bias_ref dc and start-up bench
* ==============================================================================
* bias_ref_dc.sp    Output currents and held-off start-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vsupply vdd       0         {vdd}
vidd    vdd       vdd_ref   0

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

xref    vdd_ref   0         ibias_gm  ibias_tia  bias_ref

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* gm_inverter diode NMOS
vigm    ibias_gm  gm_diode  0
xngm    gm_diode  gm_diode  0         0          sky130_fd_pr__nfet_01v8     w=3.6 l=0.15 as=1.04 ad=1.04 ps=7.78 pd=7.78

* tia diode PMOS
vitia   tia_diode ibias_tia 0
xptia   tia_diode tia_diode vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ------------------------------------------------------------------------------
* Held-off state
* ------------------------------------------------------------------------------

* The operating point is solved with both gate lines clamped off, then released
* at t = 0, so the core can only start through the start-up branch.
.ic v(xref.pgate)={vdd} v(xref.ngate)=0

.control
save all @m.xref.xms3.msky130_fd_pr__nfet_01v8[id]
tran 10n 20u

* Sentinels, since a failed measure keeps the old value
let igm_final    = -1
let itia_final   = -1
let idd_final    = -1
let istart_final = -1

* Final values
meas tran igm_final    avg i(vigm)  from=18u to=20u
meas tran itia_final   avg i(vitia) from=18u to=20u
meas tran idd_final    avg i(vidd)  from=18u to=20u
meas tran istart_final avg @m.xref.xms3.msky130_fd_pr__nfet_01v8[id] from=18u to=20u

* Settling to 2 %
let settle_error = abs(i(vigm) - igm_final) / abs(igm_final)
let start_time = -1
meas tran start_time when settle_error=0.02 cross=last

* Report
let ibias_gm_ua  = igm_final * 1e6
let ibias_tia_ua = itia_final * 1e6
let idd_ua       = idd_final * 1e6
let start_us     = start_time * 1e6
let istart_ua    = abs(istart_final) * 1e6
if igm_final > 0
  echo "ibias_gm_ua = $&ibias_gm_ua"
end
if itia_final > 0
  echo "ibias_tia_ua = $&ibias_tia_ua"
end
if idd_final > 0
  echo "idd_ua = $&idd_ua"
end
if start_time > 0
  echo "start_us = $&start_us"
end
if istart_final > -1
  echo "istart_ua = $&istart_ua"
end
.endc

.end
