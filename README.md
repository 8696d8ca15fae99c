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

The table gives the main figures. All five blocks are drawn, and every
figure is from their extracted layouts (capacitance only) with the route loads
of the floor plan, unless its source says model. The figures were made on
2026-12-23 at commit cfa5426 by `signoff run signoff/mixer.toml`, which ended
in SIGNOFF PASS, with the mismatch figures from the samples it runs. The
supply ends come from `make plots` (`signoff sim signoff/mixer.toml
mixer_tran --at vdd=1.35,1.5,1.65`), the far-blocker row from `make blocker`,
and the block rows from `signoff run signoff/CELL.toml`, all at the same
commit.

| figure | tt | slow_cold | fast_hot | limit | bench | source |
|---|---|---|---|---|---|---|
| conversion gain (dB) | 22.92 | 22.32 | 23.15 | ≥ 18 | mixer_tran | extracted |
| conversion gain at 1.35 V / 1.65 V (dB) | 22.72 / 23.05 | 22.32 / 22.67 | 22.81 / 23.15 | | mixer_tran | extracted |
| model gain (dB) | 22.93 | 22.34 | 23.11 | | model | model |
| model less transistors (dB) | 0.00 | 0.01 | -0.06 | within ±1 | model | model and extracted |
| IIP3 (dBm) | -1.49 | -2.47 | -1.18 | ≥ -10 | model | model |
| IIP3 of the whole circuit, two tones of -40 dBm (dBm) | -0.17 | -0.86 | +0.07 | ≥ -10 (own row) | model | extracted |
| IIP3 for blockers 55 and 105 MHz above the LO (dBm) | +2.37 | +1.29 | +1.30 | ≥ -10 (own row) | model | model |
| the same on the whole circuit (dBm) | -0.33 | -1.20 | -1.41 | 0 target (own, pending) | blocker | extracted |
| output CM at the 2.5 MHz beat (mV), `make plots` | 0.15 | | | unbound | two_tone | extracted |
| DSB noise figure (dB), estimate from .noise | 7.66 | 7.76 | 7.95 | ≤ 15 at tt (stretch ≤ 12) | model | model |
| (2/π)·gm·R_F into a stand-in quad (dB) | 23.86 | 23.86 | 23.73 | ≥ 19.5 (own row) | gm_inverter_ac | extracted |
| supply power (mW) | 12.35 | 8.55 | 18.77 | ≤ 14 at tt | mixer_tran | extracted |
| supply power at 1.35 V / 1.65 V (mW) | 10.58 / 14.25 | 8.55 / 11.81 | 14.26 / 18.77 | unbound | mixer_tran | extracted |
| LO driver power (mW) | 3.89 | 2.90 | 5.23 | unbound | mixer_tran | extracted |
| vcm_if / vcm_vg (V) | 0.447 / 0.303 | 0.414 / 0.298 | 0.486 / 0.297 | 0.45 / 0.30 ± 0.1 | mixer_tran | extracted |
| TIA phase margin, differential (deg) | 65.4 | 67.1 | 64.9 | ≥ 55 | tia_loop | extracted |
| TIA phase margin, common mode (deg) | 73.4 | 79.5 | 68.4 | ≥ 55 | tia_loop | extracted |
| differential margin, worst of 20 samples (deg) | 65.2 | 66.8 | 64.2 | ≥ 55 | tia_loop | extracted |
| start-up, slowest of three starts (µs) | 2.05 | 2.91 | 1.71 | ≤ 10 | powerup | extracted |
| output offset, 3σ of 40 samples (mV) | | -9.27 / +8.48 | | ≤ 40 | offset | extracted |
| LO rise / fall into the drawn quad (ps) | 57.9 / 35.6 | 80.9 / 44.8 | 49.1 / 32.9 | | lo_driver_tran | extracted |
| switch R_on (Ω) | 24.9 | 35.5 | 21.1 | ≤ 40 (own row) | quad_ron | extracted |
| TIA transimpedance at 5 MHz (kΩ) | 1.691 | 1.814 | 1.532 | 1.49 to 1.88 (own row) | tia_zt | extracted |
| transconductor gm_eff a side (mS) | 13.54 | 14.15 | 11.95 | 11.5 to 15.5 (own row) | gm_eff | extracted |
| LO duty at the quad pins (%) | 50.60 | 51.10 | 49.82 | 48 to 52 (own row) | lo_duty | extracted |
| reference gm·R_ref, worse line | 0.837 | 0.858 | 0.808 | 0.758 to 0.926 (own row) | bias_gm_r | extracted |

The model (model/mixer.py, with its command bench model/characterise.py)
computes gain, noise figure and IIP3 from block runs at each corner and runs
the whole circuit once for the comparison. The noise figure is an estimate from
.noise with the quad held in one state, because ngspice has no periodic noise
analysis. iip3_transistors, iip3_oob, gm_budget and the block rows are rows
of the project's own. The far-blocker bench is too long for CI and runs as
`make blocker`, whose results stand in the datasheet.
Every open item stands in `signoff/pending`. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst). The runs at the crossings of the
supply, temperature and passive ranges in [doc/crossings.rst](doc/crossings.rst)
predate the cross-fed transconductor gates, the doubled C_F and the three
blocks drawn last, and were not made again.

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
