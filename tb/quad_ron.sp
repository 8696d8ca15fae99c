quad on resistance and gate capacitance
* ==============================================================================
* quad_ron.sp    Switch on resistance and LO gate load
* ==============================================================================

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
* LO static with lo_p on, TIA inputs held at 0.30 V
vlo_p  lo_p  0  dc {vdd}  ac 0
vlo_m  lo_m  0  dc 0
vvg_p  vg_p  0  dc 0.30
vvg_m  vg_m  0  dc 0.30
vin_p  in_p  0  dc 0  ac 1
vin_m  in_m  0  dc 0

xquad  0  in_p  in_m  lo_p  lo_m  vg_p  vg_m  quad

* A second copy takes the AC on one LO pin at a time, so its gate current gives
* the capacitance of that phase alone, on (lo_p) and off (lo_m).
vlo_p2  lo_p2  0  dc {vdd}  ac 1
vlo_m2  lo_m2  0  dc 0      ac 0
vvg_p2  vg_p2  0  dc 0.30
vvg_m2  vg_m2  0  dc 0.30
xquad2  0  0  0  lo_p2  lo_m2  vg_p2  vg_m2  quad

* The extracted quad's devices are renumbered, so a lone switch biased like
* sw_ap reports the overdrive.
vrep_g  rep_g  0  dc {vdd}
vrep_s  rep_s  0  dc 0.30
xrep  rep_s  rep_g  rep_s  0  sky130_fd_pr__nfet_01v8_lvt  w=48  l=0.15  nf=8
+ ad=6.96  as=8.7  pd=50.32  ps=62.9

.control
op
let vov = @m.xrep.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xrep.msky130_fd_pr__nfet_01v8_lvt[vth]
if vov > 0
  echo "vov_v = $&vov"
end

* On resistance and on-phase gate
ac lin 1 100meg 100meg
let z = v(xquad.a) / i(vvg_p)
let ron = real(z)
let cgate = imag(-i(vlo_p2)) / (2 * pi * 100e6) * 1e15
if ron > 0
  echo "ron_ohm = $&ron"
end
if cgate > 0
  echo "cgate_ff = $&cgate"
end

* Off-phase gate
alter vlo_p2 acmag=0
alter vlo_m2 acmag=1
ac lin 1 100meg 100meg
let cgate_off = imag(-i(vlo_m2)) / (2 * pi * 100e6) * 1e15
if cgate_off > 0
  echo "cgate_off_ff = $&cgate_off"
end
.endc

.end
