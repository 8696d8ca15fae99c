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
                                                      step1, step2 ──▶ tia
 lo_in_p ─┤├─┐
 lo_in_m ─┤├─┤ lo_driver ├── lo_p, lo_m
 lo_en ──────┘
```

## Pins

The IP has the pins below. The RF and LO inputs are AC-coupled inside the IP.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.35 V to 1.65 V, one domain |
| rf_p, rf_m | input | RF, 1.5 GHz, from a 100 Ω differential source |
| lo_in_p, lo_in_m | input | LO sine, 1.5 GHz, about 0.6 V peak a side from 50 Ω |
| lo_en | input | CMOS level; low parks lo_p high and lo_m low |
| step1, step2 | input | CMOS levels in the vdd domain, static; select the gain step below |
| if_p, if_m | output | IF, 5 MHz, common mode about 0.45 V, 1 pF load each |

The two step pins are a thermometer code that selects R_F, C_F, the input
sinks and the Miller capacitors of the TIA together. There is no logic block:
each pin drives its switches through an inverter pair inside the TIA.

| step1 | step2 | R_F a side | C_F a side | gain change |
|---|---|---|---|---|
| 0 | 0 | 1.81 kΩ (2 units) | 6.8 pF | 0 dB (top step) |
| 1 | 0 | 0.905 kΩ (4 units) | 13.6 pF | −6.02 dB nominal |
| 1 | 1 | 0.452 kΩ (8 units) | 27.2 pF | −12.04 dB nominal |

Code 01 is not a gain step. It gives R_F of six units (about −9.5 dB) with
the C_F, sinks and Miller capacitors of that branch, and is neither
simulated nor specified.

## Results

The table gives the main figures, at the top gain step unless a row says
otherwise. All five blocks are drawn, and every figure is from their
extracted layouts (capacitance only) with the route loads of the floor plan,
unless its source says model. The figures in the tt, slow_cold and fast_hot
columns were made on 2026-12-24 by `signoff run signoff/mixer.toml` on the
circuit and benches of commit c32eedf, which ended in SIGNOFF PASS, with the
mismatch figures from the samples it runs, the TIA's own rows by `signoff
run signoff/tia.toml`, and the lower steps' offsets by `signoff sim
signoff/mixer.toml offset --corner slow_cold --samples 40 --at
gain_step=1,2`, the run that `make steps` holds. Rows marked cfa5426 were not run again after the gain
steps were added: the supply ends (`make plots`), the far-blocker run (`make
blocker`), the LO edges and the other blocks' own rows (`signoff run
signoff/CELL.toml`), all of 2026-12-23 at commit cfa5426.

| figure | tt | slow_cold | fast_hot | limit | bench | source |
|---|---|---|---|---|---|---|
| conversion gain (dB) | 22.90 | 22.30 | 23.14 | ≥ 18 | mixer_tran | extracted |
| conversion gain at 1.35 V / 1.65 V (dB), cfa5426 | 22.72 / 23.05 | 22.32 / 22.67 | 22.81 / 23.15 | | mixer_tran | extracted |
| model gain (dB) | 22.92 | 22.33 | 23.11 | | model | model |
| model less transistors (dB) | 0.01 | 0.01 | -0.04 | within ±1 | model | model and extracted |
| gain step 1 / step 2 less the top step (dB) | -5.94 / -11.92 | -5.93 / -11.89 | -5.95 / -11.93 | -6.02 / -12.04 ± 0.3 (own rows) | model | model |
| IIP3 (dBm) | -1.38 | -2.34 | -1.41 | ≥ -10 | model | model |
| IIP3 at step 1 / step 2 (dBm) | +0.36 / +0.84 | -0.80 / -0.30 | +0.59 / +1.07 | ≥ -10 (own rows) | model | model |
| IIP3 of the whole circuit, two tones of -40 dBm (dBm) | -0.08 | -0.66 | -0.09 | ≥ -10 (own row) | model | extracted |
| IIP3 for blockers 55 and 105 MHz above the LO (dBm) | +1.70 | +0.46 | +0.71 | ≥ -10 (own row) | model | model |
| the same on the whole circuit (dBm), cfa5426 | -0.33 | -1.20 | -1.41 | 0 target (own, pending) | blocker | extracted |
| DSB noise figure (dB), estimate from .noise | 7.66 | 7.76 | 7.94 | ≤ 15 at tt (stretch ≤ 12) | model | model |
| DSB noise figure at step 1 / step 2 (dB) | 8.42 / 9.84 | 8.55 / 10.03 | 8.73 / 10.18 | unbound | model | model |
| (2/π)·gm·R_F into a stand-in quad (dB) | 23.86 | 23.86 | 23.73 | ≥ 19.5 (own row) | gm_inverter_ac | extracted |
| supply power (mW) | 12.35 | 8.55 | 18.75 | ≤ 14 at tt | mixer_tran | extracted |
| supply power at 1.35 V / 1.65 V (mW), cfa5426 | 10.58 / 14.25 | 8.55 / 11.81 | 14.26 / 18.77 | unbound | mixer_tran | extracted |
| LO driver power (mW) | 3.89 | 2.90 | 5.23 | unbound | mixer_tran | extracted |
| vcm_if / vcm_vg (V) | 0.447 / 0.303 | 0.414 / 0.298 | 0.486 / 0.297 | 0.45 / 0.30 ± 0.1 | mixer_tran | extracted |
| TIA phase margin, differential, steps 0 / 1 / 2 (deg) | 61.3 / 65.7 / 69.9 | 62.9 / 67.5 / 72.0 | 61.0 / 65.2 / 69.3 | ≥ 55 | tia_loop | extracted |
| TIA phase margin, common mode, steps 0 / 1 / 2 (deg) | 85.8 / 88.2 / 92.3 | 91.0 / 93.1 / 97.0 | 81.9 / 84.6 / 90.1 | ≥ 55 | tia_loop | extracted |
| differential margin, worst of 20 samples (deg) | 61.0 | 62.5 | 60.7 | ≥ 55 | tia_loop | extracted |
| the same at steps 1 / 2 (deg) | 65.4 / 69.4 | 67.0 / 71.6 | 64.9 / 68.9 | ≥ 55, runs in make steps | tia_loop | extracted |
| common-mode step, least damping ratio, steps 0 / 1 / 2 | 0.667 / 0.657 / 0.656 | 0.660 / 0.650 / 0.647 | 0.707 / 0.694 / 0.690 | ≥ 0.5 (own row) | tia_cm_step | extracted |
| start-up, slowest of three starts (µs) | 2.05 | 2.92 | 1.71 | ≤ 10 | powerup | extracted |
| output offset, 3σ of 40 samples (mV) | | -7.60 / +8.05 | | ≤ 40 | offset | extracted |
| the same at steps 1 / 2 (mV) | | -7.42 / +7.78, -6.90 / +7.18 | | printed, runs in make steps | offset | extracted |
| LO rise / fall into the drawn quad (ps), cfa5426 | 57.9 / 35.6 | 80.9 / 44.8 | 49.1 / 32.9 | | lo_driver_tran | extracted |
| switch R_on (Ω), cfa5426 | 24.9 | 35.5 | 21.1 | ≤ 40 (own row) | quad_ron | extracted |
| TIA transimpedance at 5 MHz, steps 0 / 1 / 2 (kΩ) | 1.690 / 0.846 / 0.422 | 1.813 / 0.908 / 0.454 | 1.532 / 0.766 / 0.382 | own rows | tia_zt | extracted |
| transconductor gm_eff a side (mS), cfa5426 | 13.54 | 14.15 | 11.95 | 11.5 to 15.5 (own row) | gm_eff | extracted |
| LO duty at the quad pins (%), cfa5426 | 50.60 | 51.10 | 49.82 | 48 to 52 (own row) | lo_duty | extracted |
| reference gm·R_ref, worse line, cfa5426 | 0.837 | 0.858 | 0.808 | 0.758 to 0.926 (own row) | bias_gm_r | extracted |

The model (model/mixer.py, with its command bench model/characterise.py)
computes gain, noise figure and IIP3 from block runs at each corner and runs
the whole circuit once for the comparison. The noise figure is an estimate from
.noise with the quad held in one state, because ngspice has no periodic noise
analysis. iip3_transistors, iip3_oob, gm_budget, the gain-step rows and the
block rows are rows of the project's own. The far-blocker bench is too long
for CI and runs as `make blocker`. The whole circuit's gain at each gain step,
the TIA loop's mismatch samples at the lower steps and the offset at the
lower steps do not fit CI's time either and run as `make steps`. The results
of both stand in the datasheet.
Every open item stands in `signoff/pending`. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst). The runs at the crossings of the
supply, temperature and passive ranges in [doc/crossings.rst](doc/crossings.rst)
predate the cross-fed transconductor gates, the doubled C_F, the three
blocks drawn last and the gain steps, and were not made again.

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
corners, `make steps` runs the gain-step runs that CI leaves out, and
`make crossings` runs every bench at the crossings of the ranges
and writes doc/crossings.rst.
`.ci/run` installs what it needs, prints `signoff/pending` and calls
`make test`. On a clean clone of commit 8b22ece on an idle eight-core
machine it took 47 min 45 s and 346.7 core-minutes of user time, over the
budget of about 180 that keeps it within two hours on two cores
(doc/failures.rst 4.11).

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
