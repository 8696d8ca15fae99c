tia_noise: TIA output noise at IF behind a held quad and the running quad's impedance
* ==============================================================================
* tia_noise.sp    TIA output noise density from 1 to 30 MHz
* ==============================================================================

.include cells/mixer.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

xref   vdd       0         ibias_gm  ibias_tia  0 bias_ref
xngm   ibias_gm  ibias_gm  0  0  sky130_fd_pr__nfet_01v8  w=4.1  l=0.15
+ as=1.19  ad=1.19  ps=8.78  pd=8.78

* ------------------------------------------------------------------------------
* TIA with its loads
* ------------------------------------------------------------------------------

* Gain step from the model: 0 is the top step, 1 and 2 are 6 and 12 dB lower
Vstep1 step1 0 {vdd*min(gain_step, 1)}
Vstep2 step2 0 {vdd*max(gain_step - 1, 0)}

xtia    vdd   0  vg_p  vg_m  ibias_tia  step1  step2  if_p  if_m  if_p  if_m  tia
cload_p if_p  0  1p
cload_m if_m  0  1p

* ------------------------------------------------------------------------------
* Held quad and the transconductor's output resistance
* ------------------------------------------------------------------------------

vlo_p   lo_p  0  {vdd}
vlo_m   lo_m  0  0
xquad   0  in_p  in_m  lo_p  lo_m  vg_p  vg_m  quad
rgm_p   in_p  0  580  noisy=0
rgm_m   in_m  0  580  noisy=0

* ------------------------------------------------------------------------------
* Running quad's baseband impedance
* ------------------------------------------------------------------------------
* Noiseless, and returned through 1 uF so that it carries no DC.

rbb_p   vg_p  bb_p  {zbb}  noisy=0
rbb_m   vg_m  bb_m  {zbb}  noisy=0
cbb_p   bb_p  0  1u
cbb_m   bb_m  0  1u

* Reference input of the noise runs, idle
iin     vg_p  vg_m  dc 0  ac 1

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Idle point
* ------------------------------------------------------------------------------
* The noise runs use the operating point, which is taken only where it agrees
* with a transient's, because a failed operating point may land on the
* latched state.

op
let vcm_op = (v(if_p) + v(if_m)) / 2
set vcm_if_op = "$&vcm_op"

tran 1n 1u
let vcm_if_t = (v(if_p) + v(if_m)) / 2
let vcm_vg_t = (v(vg_p) + v(vg_m)) / 2
let vcm_if = -1
let vcm_vg = -1
meas tran vcm_if  avg vcm_if_t  from=0.8u to=1u
meas tran vcm_vg  avg vcm_vg_t  from=0.8u to=1u

set idle = 0
if vcm_if > 0.35 & vcm_if < 0.55 & vcm_vg > 0.2 & vcm_vg < 0.4
  if abs(vcm_if - $vcm_if_op) < 0.01
    set idle = 1
  end
end
if vcm_if > 0
  echo "vcm_if = $&vcm_if"
  echo "vcm_vg = $&vcm_vg"
end

* ------------------------------------------------------------------------------
* Output noise
* ------------------------------------------------------------------------------

noise v(if_p, if_m) iin lin 1 5meg 5meg
let f_run = frequency
let s_tia_5mhz = onoise_spectrum^2
if $idle = 1 & abs(f_run - 5e6) < 1 & s_tia_5mhz > 0
  echo "s_tia_5mhz = $&s_tia_5mhz"
end

* A swept run adds a plot of integrated noise after the density's.
noise v(if_p, if_m) iin dec 40 1meg 30meg
setplot previous
let s_tia = onoise_spectrum^2
if $idle = 1 & length(frequency) > 50
  wrdata tia_noise.txt s_tia
  let points = length(frequency)
  echo "tia_noise_points = $&points"
end
.endc

.end
