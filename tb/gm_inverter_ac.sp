gm_inverter ac bench
* ==============================================================================
* gm_inverter_ac.sp    Transconductance, input and output impedance
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply   vdd     0         {vdd}
vidd_gm   vdd     vdd_gm    0
vidd_bias vdd     vdd_bias  0

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

xref    vdd_bias  0         ibias_gm  ibias_tia  0 bias_ref
xdut    vdd_gm    0         rf_p      rf_m       ibias_gm  out_p  out_m  gm_inverter

* tia diode on the sink output
xptia   ibias_tia ibias_tia vdd       vdd        sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ------------------------------------------------------------------------------
* RF source, 50 ohm a side
* ------------------------------------------------------------------------------

vsrc_p  src_p   0       dc 0 ac 1
vsrc_m  src_m   0       dc 0 ac 1 180
rsrc_p  src_p   rf_p    50
rsrc_m  src_m   rf_m    50

* ------------------------------------------------------------------------------
* Quad and tia input stand-in
* ------------------------------------------------------------------------------

xcq_p   out_p   q_p     sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
xcq_m   out_m   q_m     sky130_fd_pr__cap_mim_m3_1  w=31.2 l=31.2
rsw_p   q_p     s_p     30
rsw_m   q_m     s_m     30
vvg_p   s_p     0       dc 0.30
vvg_m   s_m     0       dc 0.30

* Test current for the output admittance, off for the gm run
itest   0       out_p   dc 0 ac 0

* ------------------------------------------------------------------------------
* Resistor unit at this corner
* ------------------------------------------------------------------------------

vunit   unit    0       dc 1
xrunit  unit    0       0       sky130_fd_pr__res_high_po   w=1 l=4.4

.control

* ------------------------------------------------------------------------------
* Operating point from a transient
* ------------------------------------------------------------------------------

tran 1n 1u

* Sentinels, since a failed measure keeps the old value
let idd_gm     = -1
let vout       = -1
let vgsn       = -1
let vgp        = -1
let vsupply_gm = -1
let iunit      = 1

meas tran idd_gm     avg i(vidd_gm)   from=0.8u to=1u
meas tran vout       avg v(out_p)     from=0.8u to=1u
meas tran vgsn       avg v(xdut.xcore.gn_p) from=0.8u to=1u
meas tran vgp        avg v(xdut.xcore.gp_p) from=0.8u to=1u
meas tran vsupply_gm avg v(vdd_gm)    from=0.8u to=1u
meas tran iunit      avg i(vunit)     from=0.8u to=1u
let idd_gm_ma   = idd_gm * 1e3
let vout_dc_v   = vout
let vgsn_v      = vgsn
let vsgp_v      = vsupply_gm - vgp
let vdsn_v      = vout
let r_unit_ohm  = -1 / iunit
set idd_gm_ma   = $&idd_gm_ma
set vout_dc_v   = $&vout_dc_v
set vgsn_v      = $&vgsn_v
set vsgp_v      = $&vsgp_v
set vdsn_v      = $&vdsn_v
set r_unit_ohm  = $&r_unit_ohm

* ------------------------------------------------------------------------------
* Transconductance at the load
* ------------------------------------------------------------------------------

ac lin 1 1.505g 1.505g
let vpin_half   = abs(v(rf_p) - v(rf_m)) / 2
let gm_eff_ms   = real(1e3 * abs(i(vvg_p)) / vpin_half)
let gm_eff_m_ms = real(1e3 * abs(i(vvg_m)) / vpin_half)
let src_loss_db = real(db((v(rf_p) - v(rf_m)) / 2))
let div_n_db    = real(db(v(xdut.xcore.gn_p) / v(rf_p)))
let div_p_db    = real(db(v(xdut.xcore.gp_p) / v(rf_p)))
let zin_ohm     = real(abs(v(rf_p) / i(vsrc_p)))
let gm_r_unit   = gm_eff_ms * 1e-3 * $r_unit_ohm
let gain_est_db = db(2 / pi * gm_r_unit)
set gm_eff_ms   = $&gm_eff_ms
set gm_eff_m_ms = $&gm_eff_m_ms
set src_loss_db = $&src_loss_db
set div_n_db    = $&div_n_db
set div_p_db    = $&div_p_db
set zin_ohm     = $&zin_ohm
set gm_r_unit   = $&gm_r_unit
set gain_est_db = $&gain_est_db

* Low band, where the coupling corners already cut in
ac lin 1 5meg 5meg
let gm_eff_5mhz_ms = real(1e3 * abs(i(vvg_p)) / (abs(v(rf_p) - v(rf_m)) / 2))
set gm_eff_5mhz_ms = $&gm_eff_5mhz_ms

* ------------------------------------------------------------------------------
* Output admittance
* ------------------------------------------------------------------------------

alter vsrc_p acmag = 0
alter vsrc_m acmag = 0
alter itest acmag = 1
ac lin 1 1.5g 1.5g
let yout    = (1 - i(vvg_p)) / v(out_p)
let ro_kohm = real(1e-3 / real(yout))
let cout_ff = real(1e15 * imag(yout) / (2 * pi * 1.5e9))
set ro_kohm = $&ro_kohm
set cout_ff = $&cout_ff

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

if ($idd_gm_ma > 0) & ($vout_dc_v > 0) & ($vgsn_v > 0) & ($vsgp_v < 2)
  echo "idd_gm_ma = $idd_gm_ma"
  echo "vout_dc_v = $vout_dc_v"
  echo "vgsn_v = $vgsn_v"
  echo "vsgp_v = $vsgp_v"
  echo "vdsn_v = $vdsn_v"
end
echo "gm_eff_ms = $gm_eff_ms"
echo "gm_eff_m_ms = $gm_eff_m_ms"
if $r_unit_ohm > 0
  echo "r_unit_ohm = $r_unit_ohm"
  echo "gm_r_unit = $gm_r_unit"
  echo "gain_est_db = $gain_est_db"
end
echo "gm_eff_5mhz_ms = $gm_eff_5mhz_ms"
echo "src_loss_db = $src_loss_db"
echo "div_n_db = $div_n_db"
echo "div_p_db = $div_p_db"
echo "zin_ohm = $zin_ohm"
echo "ro_kohm = $ro_kohm"
echo "cout_ff = $cout_ff"
.endc

.end
