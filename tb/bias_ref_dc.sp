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

xref    vdd_ref   0         ibias_gm  ibias_tia  0 bias_ref

* ------------------------------------------------------------------------------
* Loads as in the circuit
* ------------------------------------------------------------------------------

* The transconductor itself on ibias_gm. Its servo holds ibias_gm at the
* replica's drain, which follows vdd (0.44 V at slow_cold to 0.77 V at tt and
* 1.65 V), so a fixed diode would hide the output PMOS's V_DS.
vigm    ibias_gm  gm_ref    0
xgm     vdd       0         rf_p      rf_m       gm_ref  out_p  out_m  gm_inverter
rsrc_p  rf_p      0         50
rsrc_m  rf_m      0         50

* tia bias diode, as drawn in the tia
vitia   tia_diode ibias_tia 0
xptia   tia_diode tia_diode vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 as=17.4 ad=17.4 ps=120.6 pd=120.6

* ------------------------------------------------------------------------------
* Held-off state
* ------------------------------------------------------------------------------

* The operating point is solved with both gate lines clamped off, then released
* at t = 0, so the core can only start through the start-up branch.
.ic v(xref.pgate)={vdd} v(xref.ngate)=0

* Gear integration, because trapezoidal steps leave the supply and output
* currents ringing from step to step once the nodes have settled
.option method=gear

.control
save all
tran 10n 20u

* Sentinels, since a failed measure keeps the old value
let igm_final    = -1
let itia_final   = -1
let idd_final    = -1
let kick_final   = -1
let vgm_final    = -1
let error_final  = -1

* Final values
meas tran igm_final    avg i(vigm)  from=18u to=20u
meas tran itia_final   avg i(vitia) from=18u to=20u
meas tran idd_final    avg i(vidd)  from=18u to=20u
* The start-up's gate, since a device current can't be probed on the extracted netlist
meas tran kick_final   avg v(xref.xcore.kick) from=18u to=20u
meas tran vgm_final    avg v(ibias_gm) from=18u to=20u
* Offset by 1 V so that a negative error can't pass for the sentinel
let drain_error = v(xref.xcore.nd2) - v(xref.ngate) + 1
meas tran error_final  avg drain_error from=18u to=20u

* Settling to 2 %
let settle_error = abs(i(vigm) - igm_final) / abs(igm_final)
let start_time = -1
meas tran start_time when settle_error=0.02 cross=last

* Report
let ibias_gm_ua  = igm_final * 1e6
let ibias_tia_ua = itia_final * 1e6
let idd_ua       = idd_final * 1e6
let start_us     = start_time * 1e6
let kick_v       = kick_final
let drain_error_mv = (error_final - 1) * 1e3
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
if kick_final > -1
  echo "kick_v = $&kick_v"
end
if vgm_final > 0
  echo "vgm_v = $&vgm_final"
end
if error_final > 0
  echo "drain_error_mv = $&drain_error_mv"
end
.endc

.end
