tia_op: TIA bias margins in the whole circuit
* ==============================================================================
* tia_op.sp    TIA saturation margins and common-mode split
* ==============================================================================
.include cells/mixer.spice

* ------------------------------------------------------------------------------
* Supply, LO parked, sources idle
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ven   lo_en 0 0
Rrf_p rf_p    0 50
Rrf_m rf_m    0 50
Rlo_p lo_in_p 0 50
Rlo_m lo_in_m 0 50

* Gain step: 0 is the top step, 1 and 2 lower the gain by 6 and 12 dB
.param gain_step = 0
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

xmix vdd 0 rf_p rf_m lo_in_p lo_in_m lo_en step1 step2 if_p if_m mixer
Cl_p if_p 0 1p
Cl_m if_m 0 1p

.control
op
let vcm_if = (v(if_p) + v(if_m)) / 2
let vcm_vg = (v(xmix.xcore.vg_p) + v(xmix.xcore.vg_m)) / 2
let split = vcm_if - vcm_vg
echo "vcm_if = $&vcm_if"
echo "vcm_vg = $&vcm_vg"
echo "split_v = $&split"

* V_DS - V_dsat of each device that must stay saturated, p side
let m_cas  = @m.xmix.xcore.xtia.xcore.xota.xcas_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmix.xcore.xtia.xcore.xota.xcas_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_fold = @m.xmix.xcore.xtia.xcore.xota.xfold_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xmix.xcore.xtia.xcore.xota.xfold_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_sink = @m.xmix.xcore.xtia.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xcore.xtia.xcore.xsink_p.msky130_fd_pr__nfet_01v8[vdsat]
let m_in   = @m.xmix.xcore.xtia.xcore.xota.xin_p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xmix.xcore.xtia.xcore.xota.xin_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_tail = @m.xmix.xcore.xtia.xcore.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xmix.xcore.xtia.xcore.xota.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let v_fold = v(xmix.xcore.xtia.xcore.xota.f_p)
echo "cas_margin_v = $&m_cas"
echo "fold_margin_v = $&m_fold"
echo "sink_margin_v = $&m_sink"
echo "pair_margin_v = $&m_in"
echo "tail_margin_v = $&m_tail"
echo "v_fold_v = $&v_fold"
.endc
.end
