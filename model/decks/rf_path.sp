rf_path: transconductance, output admittance, held quad and path into the TIA
* ==============================================================================
* rf_path.sp    RF path terms of the conversion gain
* ==============================================================================

* KLU: every printed term the same to six digits at tt, in two thirds the time.
.option klu

* Each fixture is its own copy with its own reference, so one AC run serves all.
* The quads are held with lo_p high, so in_p reaches vg_p and in_m reaches vg_m.

vsupply  vdd  0  {vdd}
vlo_on   lo_on   0  {vdd}
vlo_off  lo_off  0  0

* ==============================================================================
* Transconductance and divider, outputs shorted at RF
* ==============================================================================

xref_gm   vdd  0  ibias_gm_g  ibias_tia_g  0 bias_ref
xpd_gm    ibias_tia_g  ibias_tia_g  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xgm_g     vdd  0  rf_p_g  rf_m_g  ibias_gm_g  out_p_g  out_m_g  gm_inverter

vemf_p_g  emf_p_g  0  dc 0  ac 0.5
vemf_m_g  emf_m_g  0  dc 0  ac 0.5 180
rsrc_p_g  emf_p_g  rf_p_g  50
rsrc_m_g  emf_m_g  rf_m_g  50

cshort_p  out_p_g  short_p  1
cshort_m  out_m_g  short_m  1
vshort_p  short_p  0  0
vshort_m  short_m  0  0

* ==============================================================================
* Output admittance, inputs on the idle source
* ==============================================================================

xref_y    vdd  0  ibias_gm_y  ibias_tia_y  0 bias_ref
xpd_y     ibias_tia_y  ibias_tia_y  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xgm_y     vdd  0  rf_p_y  rf_m_y  ibias_gm_y  out_p_y  out_m_y  gm_inverter

rsrc_p_y  rf_p_y  0  50
rsrc_m_y  rf_m_y  0  50

itest_p_y  0  out_p_y  dc 0  ac 0.5
itest_m_y  0  out_m_y  dc 0  ac 0.5 180

* ==============================================================================
* Held quad alone, vg_x on fixed sources
* ==============================================================================

xquad_s   0  in_p_s  in_m_s  lo_on  lo_off  vg_p_s  vg_m_s  quad
vvg_p_s   vg_p_s  0  0.30
vvg_m_s   vg_m_s  0  0.30

* The inputs sit between MIM plates, so 1 Gohm gives them a DC level.
rdc_p_s   in_p_s  0  1g
rdc_m_s   in_m_s  0  1g
itest_p_s  0  in_p_s  dc 0  ac 0.5
itest_m_s  0  in_m_s  dc 0  ac 0.5 180

* ==============================================================================
* Held quad into the TIA
* ==============================================================================

* Gain step from the model: 0 is the top step, 1 and 2 are 6 and 12 dB lower
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

xref_z    vdd  0  ibias_gm_z  ibias_tia_z  0 bias_ref
xquad_z   0  in_p_z  in_m_z  lo_on  lo_off  vg_p_z  vg_m_z  quad
xtia_z    vdd  0  vg_p_z  vg_m_z  ibias_tia_z  step1  step2  if_p_z  if_m_z  if_p_z  if_m_z  tia
cload_p_z if_p_z  0  1p
cload_m_z if_m_z  0  1p

rdc_p_z   in_p_z  0  1g
rdc_m_z   in_m_z  0  1g
itest_p_z  0  in_p_z  dc 0  ac 0.5
itest_m_z  0  in_m_z  dc 0  ac 0.5 180

* ==============================================================================
* Whole RF path, transconductor to TIA
* ==============================================================================

xref_t    vdd  0  ibias_gm_t  ibias_tia_t  0 bias_ref
xgm_t     vdd  0  rf_p_t  rf_m_t  ibias_gm_t  out_p_t  out_m_t  gm_inverter
xquad_t   0  out_p_t  out_m_t  lo_on  lo_off  qvg_p_t  qvg_m_t  quad
vsense_p  qvg_p_t  vg_p_t  0
vsense_m  qvg_m_t  vg_m_t  0
xtia_t    vdd  0  vg_p_t  vg_m_t  ibias_tia_t  step1  step2  if_p_t  if_m_t  if_p_t  if_m_t  tia
cload_p_t if_p_t  0  1p
cload_m_t if_m_t  0  1p

vemf_p_t  emf_p_t  0  dc 0  ac 0.5
vemf_m_t  emf_m_t  0  dc 0  ac 0.5 180
rsrc_p_t  emf_p_t  rf_p_t  50
rsrc_m_t  emf_m_t  rf_m_t  50

.control
set noaskquit

* ==============================================================================
* Idle point
* ==============================================================================

* The path figures are printed only with both TIA copies within 0.1 V of their
* planned common modes, because a failed operating point can leave one latched.
op
let shift_vg = max(abs((v(vg_p_z) + v(vg_m_z)) / 2 - 0.30), abs((v(vg_p_t) + v(vg_m_t)) / 2 - 0.30))
let shift_if = max(abs((v(if_p_z) + v(if_m_z)) / 2 - 0.45), abs((v(if_p_t) + v(if_m_t)) / 2 - 0.45))
set idle = 0
if shift_vg < 0.1 & shift_if < 0.1
  set idle = 1
end

* ==============================================================================
* RF tone
* ==============================================================================

ac lin 1 1.505g 1.505g
let gm_s    = (i(vshort_p) - i(vshort_m)) / (v(rf_p_g) - v(rf_m_g))
let divider = (v(rf_p_g) - v(rf_m_g)) / (v(emf_p_g) - v(emf_m_g))
let z_path  = v(in_p_z) - v(in_m_z)
let t_rf_s  = (i(vsense_p) - i(vsense_m)) / (v(rf_p_t) - v(rf_m_t))

let gm_re_s      = real(gm_s)
let gm_im_s      = imag(gm_s)
let divider_re   = real(divider)
let divider_im   = imag(divider)
let z_path_re    = real(z_path)
let z_path_im    = imag(z_path)
let t_rf_re_s    = real(t_rf_s)
let t_rf_im_s    = imag(t_rf_s)

if abs(gm_s) > 1e-4 & abs(divider) > 0.1
  echo "gm_re_s = $&gm_re_s"
  echo "gm_im_s = $&gm_im_s"
  echo "divider_re = $&divider_re"
  echo "divider_im = $&divider_im"
end
if z_path_re > 0 & $idle = 1
  echo "z_path_re = $&z_path_re"
  echo "z_path_im = $&z_path_im"
end
if abs(t_rf_s) > 1e-4 & $idle = 1
  echo "t_rf_re_s = $&t_rf_re_s"
  echo "t_rf_im_s = $&t_rf_im_s"
end

* ==============================================================================
* LO harmonics
* ==============================================================================

* Nine points 1.5 GHz apart, the odd harmonics at even indices
ac lin 9 1.5g 13.5g
let y_out    = 1 / (v(out_p_y) - v(out_m_y))
let z_switch = v(in_p_s) - v(in_m_s)

foreach harmonic 1 3 5 7 9
  let index = $harmonic - 1
  let y_re = real(y_out[$&index])
  let y_im = imag(y_out[$&index])
  let z_re = real(z_switch[$&index])
  let z_im = imag(z_switch[$&index])
  if y_re > 0
    echo "y_out_re_$harmonic = $&y_re"
    echo "y_out_im_$harmonic = $&y_im"
  end
  if z_re > 0
    echo "z_switch_re_$harmonic = $&z_re"
    echo "z_switch_im_$harmonic = $&z_im"
  end
end
.endc

.end
