# bolstermix

bolstermix is a 1.5 GHz current-mode downconverter on SKY130 for the receiver
of a wearable patch. A split-gate inverter transconductor drives a passive
nfet_01v8_lvt quad through MIM capacitors, a CMOS inverter chain drives the
quad at 50 % duty, and a two-stage Miller TIA with R_F‖C_F and common-mode
feedback turns the IF current into a voltage. A beta-multiplier reference sets
gm against the same res_high_po units that build R_F, so the conversion gain
(2/π)·gm·R_F rests on a resistor ratio and holds from a 1.35 V battery.

```
                 vdd (1.35 .. 1.65 V)
 rf_p ─┬─┤├─ gn_p ─┐                                          ┌── if_p ─┤ 1 pF
       └─┤├─ gp_p ─┤ gm_inverter ├ out_p ─┤├─ a ─┐ ┌─ vg_p ─┤
 rf_m ─┬─┤├─ gn_m ─┤ (split gate)├ out_m ─┤├─ b ─┤ │       │  tia (OTA, R_F‖C_F, CMFB)
       └─┤├─ gp_m ─┘      ▲                       │ quad ├─ vg_m ─┤
                          │ ibias_gm              lo_p lo_m       └── if_m ─┤ 1 pF
                      bias_ref ─── ibias_tia ───────────────────────▶ tia
 lo_in_p ─┤├─┐
 lo_in_m ─┤├─┤ lo_driver ├── lo_p, lo_m
 lo_en ──────┘
```

## Results

The table gives the main figures. Each was made on 2026-12-23 by
`signoff sim signoff/mixer.toml BENCH --corner CORNER` on the schematic (junction
areas and estimated wire loads, no layout), except the mismatch figures, which
come from `signoff run signoff/mixer.toml --only spec` on the same day. No
figure is from an extracted layout or from the model yet.

| figure | tt | slow_cold | fast_hot | limit | bench | source |
|---|---|---|---|---|---|---|
| conversion gain (dB) | 23.98 | 22.98 | 24.60 | ≥ 18 | mixer_tran | schematic |
| supply power (mW) | 11.45 | 7.49 | 18.36 | ≤ 14 at tt | mixer_tran | schematic |
| LO driver power (mW) | 3.13 | 2.33 | 4.15 | unbound | mixer_tran | schematic |
| vcm_if / vcm_vg (V) | 0.453 / 0.311 | 0.421 / 0.312 | 0.490 / 0.298 | 0.45 / 0.30 ± 0.1 | mixer_tran | schematic |
| TIA phase margin, differential (deg) | 71.7 | 71.9 | 70.1 | ≥ 55 | tia_loop | schematic |
| TIA phase margin, common mode (deg) | 86.7 | 91.9 | 82.7 | ≥ 55 | tia_loop | schematic |
| differential margin, worst of 20 mismatch samples (deg) | 69.5 | 68.8 | 68.6 | ≥ 55 | tia_loop | schematic |
| start-up, slowest of three starts (µs) | 1.10 | 1.32 | 1.00 | ≤ 10 | powerup | schematic |
| output offset, 3σ of 40 samples (mV) | | 9.7 | | ≤ 40 | offset | schematic |

The IIP3, noise-figure and model-agreement rows wait for the model, and
conv_gain is judged on the schematic until the quad and the TIA are drawn.
Every open item stands in `signoff/pending`. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Use

Two commands do all the set-up on a fresh machine, installing the Python
packages of `requirements.txt` first:

```
make run     # whole-circuit transient at typical: gain, power, common modes
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make sim BENCH=tia_loop CORNER=slow_cold` runs one bench at one corner, and
`make plots` redraws the datasheet's plots. `.ci/run` installs what it needs,
prints `signoff/pending` and calls `make test`.

## Tools

The project needs ngspice and the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command that judges every row of the specification. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`. The Python packages are numpy, scipy,
pytest and matplotlib, all served by PyPI.

## Repository

| path | contents |
|---|---|
| cells/ | bias_ref, gm_inverter, quad, lo_driver, tia, and the top level mixer.spice |
| tb/ | one ngspice deck a bench, and measure.py, which turns their output into figures |
| signoff/ | mixer.toml, the locked mixer.limits.toml and corners.toml, pending |
| tests/ | pytest of the measurements; faults/ holds the planted faults |
| doc/ | datasheet.rst, design_review.rst, failures.rst, plots/ |
