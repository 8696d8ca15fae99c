gm_inverter gm bench
* ==============================================================================
* gm_inverter_gm.sp    Effective transconductance into the quad's load
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply  vdd     0       {vdd}
vidd_gm  vdd     vdd_gm  0

* bias_ref's ibias_gm at tt (bias_ref_dc)
ibias    vdd     ibias   dc 50.44u

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut     vdd_gm  0       rf_p    rf_m    ibias   out_p   out_m   gm_inverter

* ------------------------------------------------------------------------------
* RF source, 50 ohm a side
* ------------------------------------------------------------------------------

vsrc_p   src_p   0       dc 0 ac 1
vsrc_m   src_m   0       dc 0 ac 1 180
rsrc_p   src_p   rf_p    50
rsrc_m   src_m   rf_m    50

* ------------------------------------------------------------------------------
* Quad stand-in: coupling MIM, switch and TIA input
* ------------------------------------------------------------------------------

xcq_p    out_p   q_p     sky130_fd_pr__cap_mim_m3_1  w=31 l=31
xcq_m    out_m   q_m     sky130_fd_pr__cap_mim_m3_1  w=31 l=31
rsw_p    q_p     s_p     30
rsw_m    q_m     s_m     30
vvg_p    s_p     0       dc 0.30
vvg_m    s_m     0       dc 0.30

.control
save v(out_p) v(out_m) i(vidd_gm) v(rf_p) v(rf_m) i(vvg_p) i(vvg_m)

* ------------------------------------------------------------------------------
* Operating point from a transient
* ------------------------------------------------------------------------------

tran 1n 1u

* Sentinels, since a failed measure keeps the old value
let vout_p = -1
let vout_m = -1
let idd_gm = -1
meas tran vout_p  avg v(out_p)     from=0.8u to=1u
meas tran vout_m  avg v(out_m)     from=0.8u to=1u
meas tran idd_gm  avg i(vidd_gm)   from=0.8u to=1u
let idd_gm_ma = idd_gm * 1e3
set vout_p    = $&vout_p
set vout_m    = $&vout_m
set idd_gm_ma = $&idd_gm_ma

* ------------------------------------------------------------------------------
* Transconductance at the load
* ------------------------------------------------------------------------------

ac lin 1 1.505g 1.505g
let vpin_half = abs(v(rf_p) - v(rf_m)) / 2
let gm_p_ms   = real(1e3 * abs(i(vvg_p)) / vpin_half)
let gm_m_ms   = real(1e3 * abs(i(vvg_m)) / vpin_half)
set gm_p_ms   = $&gm_p_ms
set gm_m_ms   = $&gm_m_ms

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

if ($vout_p > 0) & ($vout_m > 0)
  echo "vout_dc_v = $vout_p"
  echo "vout_dc_v = $vout_m"
end
if $idd_gm_ma > 0
  echo "idd_gm_ma = $idd_gm_ma"
end
echo "gm_eff_ms = $gm_p_ms"
echo "gm_eff_ms = $gm_m_ms"
.endc

.end
