iq_paths: RF transadmittance of each I/Q path and each I/Q TIA's transimpedance
* ==============================================================================
* iq_paths.sp    Path spreads of the I/Q pair under mismatch
* ==============================================================================

* KLU: one operating point and three spot frequencies.
.option klu

vsupply  vdd  0  {vdd}

* ==============================================================================
* Transconductor into quad_iq, one phase held on at a time
* ==============================================================================

* vg_x on fixed sources, so each path's current is read through them
xref     vdd  0  ibias_gm  ibias_tia_i  ibias_tia_q  bias_ref
xgm      vdd  0  rf_p  rf_m  ibias_gm  out_p  out_m  gm_inverter
xquad    0  out_p  out_m  lo_0  lo_90  lo_180  lo_270  vg_ip  vg_im  vg_qp  vg_qm  quad_iq

vlo_0    lo_0    0  {vdd}
vlo_90   lo_90   0  0
vlo_180  lo_180  0  0
vlo_270  lo_270  0  0
vvg_ip   vg_ip   0  0.30
vvg_im   vg_im   0  0.30
vvg_qp   vg_qp   0  0.30
vvg_qm   vg_qm   0  0.30

vemf_p   emf_p  0  dc 0  ac 0.5
vemf_m   emf_m  0  dc 0  ac 0.5 180
rsrc_p   emf_p  rf_p  50
rsrc_m   emf_m  rf_m  50

* ==============================================================================
* Both TIAs, each fed by its own output of one reference
* ==============================================================================

* A fixed 2 kohm a side stands in for the running quad_iq's baseband
* impedance, because only the ratio of the two TIAs is used. The 1 F
* capacitors keep it out of the DC point.
.param zbb = 2k
.csparam vdd_v = {vdd}
vstep1   step1  0  0
vstep2   step2  0  0

xref_t   vdd  0  ibias_gm_t  tia_i  tia_q  bias_ref
xtia_i   vdd  0  ti_p  ti_m  tia_i  step1  step2  oi_p  oi_m  oi_p  oi_m  tia_iq
xtia_q   vdd  0  tq_p  tq_m  tia_q  step1  step2  oq_p  oq_m  oq_p  oq_m  tia_iq
cl_ip    oi_p  0  1p
cl_im    oi_m  0  1p
cl_qp    oq_p  0  1p
cl_qm    oq_m  0  1p

rbb_ip   ti_p  bi_p  {zbb}
rbb_im   ti_m  bi_m  {zbb}
rbb_qp   tq_p  bq_p  {zbb}
rbb_qm   tq_m  bq_m  {zbb}
cbb_ip   bi_p  0  1
cbb_im   bi_m  0  1
cbb_qp   bq_p  0  1
cbb_qm   bq_m  0  1

iin_ip   0  ti_p  dc 0  ac 0.5
iin_im   0  ti_m  dc 0  ac 0.5 180
iin_qp   0  tq_p  dc 0  ac 0.5
iin_qm   0  tq_m  dc 0  ac 0.5 180

.control
set noaskquit

* Idle point of both TIAs, from a transient because a failed operating point
* would fall back on one silently
tran 1n 1u
let vcm_if_i_t = (v(oi_p) + v(oi_m)) / 2
let vcm_if_q_t = (v(oq_p) + v(oq_m)) / 2
let vcm_vg_i_t = (v(ti_p) + v(ti_m)) / 2
let vcm_vg_q_t = (v(tq_p) + v(tq_m)) / 2
let vcm_if_i = -1
let vcm_if_q = -1
let vcm_vg_i = -1
let vcm_vg_q = -1
meas tran vcm_if_i avg vcm_if_i_t from=0.8u to=1u
meas tran vcm_if_q avg vcm_if_q_t from=0.8u to=1u
meas tran vcm_vg_i avg vcm_vg_i_t from=0.8u to=1u
meas tran vcm_vg_q avg vcm_vg_q_t from=0.8u to=1u
if vcm_if_i > 0 & vcm_if_q > 0 & vcm_vg_i > 0 & vcm_vg_q > 0
  echo "vcm_if_i = $&vcm_if_i"
  echo "vcm_if_q = $&vcm_if_q"
  echo "vcm_vg_i = $&vcm_vg_i"
  echo "vcm_vg_q = $&vcm_vg_q"
end

* TIAs at the IF
ac lin 1 5meg 5meg
let zt_i = v(oi_p) - v(oi_m)
let zt_q = v(oq_p) - v(oq_m)
let zt_i_re = real(zt_i)
let zt_i_im = imag(zt_i)
let zt_q_re = real(zt_q)
let zt_q_im = imag(zt_q)
if abs(zt_i) > 1 & abs(zt_q) > 1
  echo "zt_i_re = $&zt_i_re"
  echo "zt_i_im = $&zt_i_im"
  echo "zt_q_re = $&zt_q_re"
  echo "zt_q_im = $&zt_q_im"
end

* I path, phase 0 held on
ac lin 1 1.505g 1.505g
let y_i = (i(vvg_ip) - i(vvg_im)) / (v(rf_p) - v(rf_m))
let y_i_re = real(y_i)
let y_i_im = imag(y_i)
if abs(y_i) > 1e-4
  echo "y_i_re = $&y_i_re"
  echo "y_i_im = $&y_i_im"
end

* Q path, phase 90 held on
alter vlo_0 dc = 0
alter vlo_90 dc = $&vdd_v
ac lin 1 1.505g 1.505g
let y_q = (i(vvg_qp) - i(vvg_qm)) / (v(rf_p) - v(rf_m))
let y_q_re = real(y_q)
let y_q_im = imag(y_q)
if abs(y_q) > 1e-4
  echo "y_q_re = $&y_q_re"
  echo "y_q_im = $&y_q_im"
end
.endc
.end
