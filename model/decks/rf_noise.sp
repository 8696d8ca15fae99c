rf_noise: transconductor and held quad noise current into vg_x at the LO harmonics
* ==============================================================================
* rf_noise.sp    RF-side noise current at odd LO harmonics
* ==============================================================================

.include cells/mixer.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

xref   vdd        0  ibias_gm   ibias_tia  0 bias_ref
xptia  ibias_tia  ibias_tia  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.5
+ as=2.32  ad=2.32  ps=16.58  pd=16.58

* ------------------------------------------------------------------------------
* RF source, 50 ohm a side
* ------------------------------------------------------------------------------
* The source resistors are noiseless, so only the circuit's own noise is read.

vsrc_p  src_p  0  dc 0  ac 1
vsrc_m  src_m  0  dc 0  ac 1 180
rsrc_p  src_p  rf_p  50  noisy=0
rsrc_m  src_m  rf_m  50  noisy=0

* ------------------------------------------------------------------------------
* Transconductor and held quad
* ------------------------------------------------------------------------------

vidd_gm  vdd  vdd_gm  0
xgm    vdd_gm  0  rf_p  rf_m  ibias_gm  out_p  out_m  gm_inverter
vlo_p  lo_p  0  {vdd}
vlo_m  lo_m  0  0
xquad  0  out_p  out_m  lo_p  lo_m  vg_p  vg_m  quad

* ------------------------------------------------------------------------------
* TIA input at RF
* ------------------------------------------------------------------------------
* The 4.9 pF shunt is about 10 ohm a side at 1.5 GHz, so vg_x is held by a
* noiseless sense resistor on the TIA's input common mode.

vvg     vg_dc  0  0.30
rsns_p  vg_p   vg_dc  10  noisy=0
rsns_m  vg_m   vg_dc  10  noisy=0

.control
set noaskquit

* Bias check
* A reference stuck at zero current leaves the transconductor at microamps.
op
let idd_gm_ma = i(vidd_gm) * 1e3
set biased = 0
if idd_gm_ma > 0.2
  set biased = 1
  echo "idd_gm_ma = $&idd_gm_ma"
end

* One noise run a harmonic. A run that fails leaves an older plot current, so
* a density is printed only from a plot at its own frequency.
foreach n 1 3 5 7 9
  let f_n = $n * 1.5e9
  noise v(vg_p, vg_m) vsrc_p lin 1 $&f_n $&f_n
  let f_run = frequency
  let s_gm = onoise_spectrum^2 / @rsns_p[resistance]^2
  if $biased = 1 & abs(f_run - $n * 1.5e9) < 1 & s_gm > 0
    echo "s_gm_$n = $&s_gm"
  end
end
.endc

.end
