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

The table gives the main figures. Each was made on 2026-12-23 by `signoff sim
signoff/mixer.toml BENCH --corner CORNER` (with `--at vdd=1.35,1.65` for the
supply ends), with the quad and the TIA simulated from their extracted layouts
(capacitance only) and the other blocks from their schematics. The transistor
figures are from commit 34a005a, and the model's (bench `model`) from commit
1a7d6ab, which changes no circuit. The mismatch figures come from the samples
that the same command runs. The R_on and transimpedance rows come from
`signoff run signoff/quad.toml` and `signoff run signoff/tia.toml`.

| figure | tt | slow_cold | fast_hot | limit | bench | source |
|---|---|---|---|---|---|---|
| conversion gain (dB) | 23.89 | 23.81 | 23.80 | ≥ 18 | mixer_tran | extracted |
| conversion gain at 1.35 V / 1.65 V (dB) | 23.72 / 24.01 | | | | mixer_tran | extracted |
| model gain (dB) | 23.88 | 23.80 | 23.74 | | model | model |
| model less transistors (dB) | -0.01 | -0.01 | -0.05 | within ±1 | model | model and extracted |
| IIP3 (dBm) | -2.85 | -4.81 | -2.09 | ≥ -10 | model | model |
| IIP3 of the whole circuit, two tones of -40 dBm (dBm) | -1.73 | -3.87 | -0.79 | ≥ -10 (own row) | model | extracted |
| DSB noise figure (dB), estimate from .noise | 7.02 | 7.01 | 7.31 | ≤ 15 at tt (stretch ≤ 12) | model | model |
| output CM at the 2.5 MHz beat (mV) | 0.16 | 0.37 | 0.05 | unbound | two_tone | extracted |
| (2/π)·gm·R_F into a stand-in quad (dB), commit 77e0e87 | 24.22 | 24.42 | 23.97 | ≥ 19.5 (own row) | gm_inverter_ac | schematic |
| supply power (mW) | 12.10 | 8.51 | 18.25 | ≤ 14 at tt | mixer_tran | extracted |
| supply power at 1.35 V / 1.65 V (mW) | 10.39 / 13.93 | | | unbound | mixer_tran | extracted |
| LO driver power (mW) | 3.63 | 2.75 | 4.86 | unbound | mixer_tran | extracted |
| vcm_if / vcm_vg (V) | 0.447 / 0.303 | 0.414 / 0.298 | 0.486 / 0.297 | 0.45 / 0.30 ± 0.1 | mixer_tran | extracted |
| TIA phase margin, differential (deg) | 70.9 | 71.6 | 69.2 | ≥ 55 | tia_loop | extracted |
| TIA phase margin, common mode (deg) | 76.5 | 82.9 | 71.4 | ≥ 55 | tia_loop | extracted |
| differential margin, worst of 20 samples (deg) | 69.8 | 70.2 | 68.4 | ≥ 55 | tia_loop | extracted |
| start-up, slowest of three starts (µs) | 1.99 | 2.84 | 1.66 | ≤ 10 | powerup | extracted |
| output offset, 3σ of 40 samples (mV) | | 7.90 | | ≤ 40 | offset | extracted |
| switch R_on (Ω) | 24.9 | 35.5 | 21.1 | ≤ 40 (own row) | quad_ron | extracted |
| TIA transimpedance at 5 MHz (kΩ) | 1.790 | 1.975 | 1.588 | 1.55 to 2.05 (own row) | tia_zt | extracted |

The model (model/mixer.py, with its command bench model/characterise.py)
computes gain, noise figure and IIP3 from block runs at each corner and runs
the whole circuit once for the comparison. The noise figure is an estimate from
.noise with the quad held in one state, because ngspice has no periodic noise
analysis. iip3_transistors, gm_budget, quad_ron and tia_zt are rows of the
project's own.
Every open item stands in `signoff/pending`. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst), and the runs at the crossings of the
supply, temperature and passive ranges are in
[doc/crossings.rst](doc/crossings.rst).

## Use

Two commands do all the set-up on a fresh machine, installing the Python
packages of `requirements.txt` first:

```
make run     # whole-circuit transient at typical: gain, power, common modes
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make sim BENCH=tia_loop CORNER=slow_cold` runs one bench at one corner,
`make gds` draws the five blocks into build/gds, `make floorplan` places them
and writes the route table, `make plots` and `make layout-plots` redraw the
datasheet's plots, `make blocker` runs the far-blocker bench at the three
corners, and `make crossings` runs every bench at the crossings of the ranges
and writes doc/crossings.rst.
`.ci/run` installs what it needs, prints `signoff/pending` and calls
`make test`.

## Tools

The project needs ngspice and the SKY130 PDK under `$PDK_ROOT`, and `signoff`,
the sign-off command that judges every row of the specification. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`. The layouts are drawn with the klayout
Python module, and signoff runs Magic, Netgen and KLayout on them. The Python
packages are numpy, scipy, pytest, matplotlib and klayout, all served by PyPI.

## Repository

| path | contents |
|---|---|
| cells/ | bias_ref, gm_inverter, quad, lo_driver, tia, and the top level mixer.spice |
| layout/ | bias_ref.py, gm_inverter.py, quad.py, lo_driver.py and tia.py, which draw the five blocks with klayout.db, their device drawers in devices.py, floorplan.py for the floor plan and its route table, and render.py for the layout plots |
| tb/ | one ngspice deck a bench, measure.py, which turns their output into figures, and crossings.py with its configuration crossings.toml |
| signoff/ | mixer.toml, one configuration a drawn block (bias_ref.toml, gm_inverter.toml, quad.toml, lo_driver.toml, tia.toml), the locked mixer.limits.toml and corners.toml, pending |
| model/ | mixer.py, the model's equations, and characterise.py, its command bench, with the block decks in decks/ |
| tests/ | pytest of the measurements and the model; faults/ holds the planted faults |
| doc/ | datasheet.rst, design_review.rst, failures.rst, crossings.rst and floorplan.rst (generated), plots/ |
