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

## I/Q pair

A second top level, cells/mixer_iq.spice, gives I and Q outputs from one
transconductor for a low-IF receiver. Each side's coupling MIM feeds four
switches of the quad's size (quad_iq), and lo_quadrature divides a 3 GHz LO
by two and combines its phases into four 25 % pulses, so one switch a side
conducts at a time and the RF current reaches one TIA. Both TIAs wrap the
single path's OTA (tia_ota) in a feedback network of their own with R_F raised
to 2.41 kΩ (three branches of two res_high_po units), and each takes its own
output of the reference. A tone above the LO stands at +5 MHz of I − jQ.

```
 rf_p, rf_m ─┤ gm_inverter ├─ out_p, out_m ─┤ quad_iq ├─ vg_i_p, vg_i_m ─┤ tia_iq ├─ if_i_p, if_i_m
                  ▲ ibias_gm                │         └─ vg_q_p, vg_q_m ─┤ tia_iq ├─ if_q_p, if_q_m
 bias_ref ────────┴──── ibias_tia_i, ibias_tia_q ─────────────────────────▶ both TIAs
 lo2_in_p, lo2_in_m, lo_en ─┤ lo_quadrature ├─ lo_0, lo_90, lo_180, lo_270 ─▶ quad_iq
```

The I/Q pair has the pins below. step1 and step2 select the same three gain
steps in both TIAs.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.35 V to 1.65 V, one domain |
| rf_p, rf_m | input | RF, 1.5 GHz, from a 100 Ω differential source |
| lo2_in_p, lo2_in_m | input | LO sine at twice the LO, 3 GHz, about 0.6 V peak a side from 50 Ω |
| lo_en | input | CMOS level; low parks lo_0 on and the other phases off |
| step1, step2 | input | gain step, as in the single path |
| if_i_p, if_i_m | output | I output, 5 MHz IF, common mode about 0.45 V, 1 pF load each |
| if_q_p, if_q_m | output | Q output, the same |

The I/Q pair's figures are given below, at the top gain step. They were made
on 2026-12-24 by ``signoff run signoff/mixer_iq.toml`` at commit 35bd106
(bias_ref and gm_inverter extracted, quad_iq, lo_quadrature and tia_iq from
their schematics with estimated wire loads), the lo_quadrature rows by the
third attempt's own runs at commit cb205f5, the I/Q model's gain with the
gap equation of commit f94c9ff applied to the same runs, and the balance under
mismatch by `make iq` at commit 35bd106, recomputed from its runs with the
pulse-timing fix of commit 338d5b3. Every row of
signoff/mixer_iq.toml is the project's own, and the misses stand in
signoff/pending.

| figure | tt | slow_cold | fast_hot | limit | bench | source |
|---|---|---|---|---|---|---|
| I and Q conversion gain (dB) | 22.46 | 21.54 | 22.70 | ≥ 18 | model_iq | whole I/Q circuit |
| I/Q gain error (dB) | 0.000 | 0.000 | 0.000 | within ±0.2 | model_iq | whole I/Q circuit |
| I/Q phase error (deg) | 0.000 | −0.001 | 0.000 | within ±2 | model_iq | whole I/Q circuit |
| image rejection from I − jQ (dB) | 123.6 | 94.9 | 130.1 | ≥ 30 | model_iq | whole I/Q circuit |
| model I/Q gain less transistors (dB) | +0.13 | +0.47 | +0.05 | within ±1 | model_iq | model |
| supply power, steps 0 / 1 / 2 (mW) | 22.15 / 22.51 / 23.22 | 14.88 | 33.74 | ≤ 21 at tt, missed | model_iq | whole I/Q circuit and model |
| lo_quadrature power (mW) | 8.89 | 6.06 | 12.39 | ≤ 7.0 at tt, missed | lo_quadrature | schematic |
| supply current of each TIA (mA) | 3.20 | 2.33 | 4.75 | ≤ 2.9 at tt, missed | model_iq | schematic |
| pulse width at mid-rail (%) | 24.81 | 25.11 to 25.16 | 24.39 to 24.40 | 25 ± 1 | lo_quadrature | schematic |
| I less Q pulse width (ps) | −0.035 | +0.098 | −0.038 | within ±2.4 | lo_quadrature | schematic |
| the same, 3σ of 30 samples at tt (ps) | 6.66 | | | within ±2.4, missed, make iq | lo_quadrature | schematic |
| I/Q gain error, 3σ of 30 samples at tt (dB) | 0.02 ± 0.24 | | | within ±0.2, missed, make iq | iq_mismatch | model from block runs |
| I/Q phase error, 3σ of 30 samples at tt (deg) | −0.04 ± 1.20 | | | within ±2, make iq | iq_mismatch | model from block runs |
| image rejection, mean less 3σ of 30 samples at tt (dB) | 28.9 | | | ≥ 30, missed, make iq | iq_mismatch | model from block runs |
| overlap of adjacent pulses at vg_x + V_th (ps) | −13.5 | −36.7 | −5.2 | printed | lo_quadrature | schematic |
| divider at 3.6 GHz, outputs in order | yes | no | yes | yes at every corner, missed | lo_quadrature_div | schematic |
| I / Q TIA differential margin, steps 0 to 2 (deg) | 66.8 to 70.0 / 63.5 to 67.3 | 68.4 to 71.9 / 65.2 to 69.6 | 65.9 to 69.0 / 62.8 to 66.6 | ≥ 55 | tia_iq_loop | schematic |
| I / Q TIA common-mode margin (deg) | 91.8 to 100.5 | 97.4 to 104.9 | 87.7 to 97.4 | ≥ 55 | tia_iq_loop | schematic |
| I / Q common-mode step, least damping | 0.57 / 0.55 | 0.46 / 0.56 | 0.018 / 0.29 | ≥ 0.5, missed | tia_iq_cm_step | schematic |
| escape from the latched state (µs) | 0.04 | 0.04 | 0.03 | ≤ 10 | tia_iq_latch | schematic |
| I / Q output offset, 40 samples at slow_cold (mV) | | mean −0.44 / −0.22, σ 2.18 / 2.64 | | 3σ ≤ 40 | offset_iq | schematic |
| whole I/Q start-up, slowest of three starts (µs) | 2.05 | 2.92 | not finished | ≤ 10, make iq | powerup_iq | schematic |

The loops under mismatch, the balance under mismatch and the start-up run in
`make iq`, outside CI. The DSB noise figure of one I/Q path is not built yet.


## Results

The table gives the main figures, at the top gain step unless a row says
otherwise. All five blocks are drawn, and every figure is from their
extracted layouts (capacitance only) with the route loads of the floor plan,
unless its source says model. The figures in the tt, slow_cold and fast_hot
columns were made on 2026-12-24 by `signoff run signoff/mixer.toml` inside
`.ci/run` on a clean clone of commit a858929, which ended in SIGNOFF PASS,
with the mismatch figures from the samples it runs, the TIA's own rows by
`signoff run signoff/tia.toml` in the same run, and the lower steps'
margins under mismatch and offsets by `make steps` on the same commit. Rows marked cfa5426 were not run again after the gain
steps were added: the supply ends (`make plots`), the far-blocker run (`make
blocker`), the LO edges and the other blocks' own rows (`signoff run
signoff/CELL.toml`), all of 2026-12-23 at commit cfa5426.

| figure | tt | slow_cold | fast_hot | limit | bench | source |
|---|---|---|---|---|---|---|
| conversion gain (dB) | 22.89 | 22.29 | 23.12 | ≥ 18 | mixer_tran | extracted |
| conversion gain at 1.35 V / 1.65 V (dB), cfa5426 | 22.72 / 23.05 | 22.32 / 22.67 | 22.81 / 23.15 | | mixer_tran | extracted |
| model gain (dB) | 22.91 | 22.32 | 23.10 | | model | model |
| model less transistors (dB) | 0.02 | 0.02 | -0.04 | within ±1 | model | model and extracted |
| gain step 1 / step 2 less the top step (dB) | -5.94 / -11.92 | -5.92 / -11.88 | -5.94 / -11.93 | -6.02 / -12.04 ± 0.3 (own rows) | model | model |
| IIP3 (dBm) | -1.63 | -2.62 | -1.49 | ≥ -10 | model | model |
| IIP3 at step 1 / step 2 (dBm) | +0.10 / +0.60 | -1.09 / -0.58 | +0.58 / +1.10 | ≥ -10 (own rows) | model | model |
| IIP3 of the whole circuit, two tones of -40 dBm (dBm) | -0.42 | -1.16 | -0.19 | ≥ -10 (own row) | model | extracted |
| IIP3 for blockers 55 and 105 MHz above the LO (dBm) | +1.70 | +0.49 | +0.80 | ≥ -10 (own row) | model | model |
| the same on the whole circuit (dBm), cfa5426 | -0.33 | -1.20 | -1.41 | 0 target (own, pending) | blocker | extracted |
| DSB noise figure (dB), estimate from .noise | 7.66 | 7.76 | 7.95 | ≤ 15 at tt (stretch ≤ 12) | model | model |
| DSB noise figure at step 1 / step 2 (dB) | 8.43 / 9.85 | 8.56 / 10.04 | 8.74 / 10.18 | unbound | model | model |
| (2/π)·gm·R_F into a stand-in quad (dB) | 23.86 | 23.86 | 23.73 | ≥ 19.5 (own row) | gm_inverter_ac | extracted |
| supply power (mW) | 12.37 | 8.56 | 18.77 | ≤ 14 at tt | mixer_tran | extracted |
| supply power at 1.35 V / 1.65 V (mW), cfa5426 | 10.58 / 14.25 | 8.55 / 11.81 | 14.26 / 18.77 | unbound | mixer_tran | extracted |
| LO driver power (mW) | 3.89 | 2.90 | 5.24 | unbound | mixer_tran | extracted |
| vcm_if / vcm_vg (V) | 0.450 / 0.306 | 0.417 / 0.301 | 0.489 / 0.300 | 0.45 / 0.30 ± 0.1 | mixer_tran | extracted |
| TIA phase margin, differential, steps 0 / 1 / 2 (deg) | 62.2 / 66.6 / 70.7 | 63.8 / 68.4 / 72.9 | 61.8 / 66.0 / 70.0 | ≥ 55 | tia_loop | extracted |
| TIA phase margin, common mode, steps 0 / 1 / 2 (deg) | 87.5 / 89.9 / 93.6 | 92.7 / 94.7 / 98.2 | 83.5 / 86.1 / 91.1 | ≥ 55 | tia_loop | extracted |
| differential margin, worst of 20 samples (deg) | 61.8 | 63.4 | 61.2 | ≥ 55 | tia_loop | extracted |
| the same at steps 1 / 2 (deg) | 66.3 / 70.4 | 68.0 / 72.5 | 65.4 / 69.5 | ≥ 55, runs in make steps | tia_loop | extracted |
| common-mode step, least damping ratio, steps 0 / 1 / 2 | 0.665 / 0.655 / 0.655 | 0.657 / 0.648 / 0.646 | 0.704 / 0.692 / 0.688 | ≥ 0.5 (own row) | tia_cm_step | extracted |
| start-up, slowest of three starts (µs) | 2.05 | 2.92 | 1.71 | ≤ 10 | powerup | extracted |
| output offset, 3σ of 40 samples (mV) | | -8.55 / +7.69 | | ≤ 40 | offset | extracted |
| the same at steps 1 / 2 (mV) | | -7.81 / +7.16, -7.29 / +6.95 | | printed, runs in make steps | offset | extracted |
| LO rise / fall into the drawn quad (ps), cfa5426 | 57.9 / 35.6 | 80.9 / 44.8 | 49.1 / 32.9 | | lo_driver_tran | extracted |
| switch R_on (Ω), cfa5426 | 24.9 | 35.5 | 21.1 | ≤ 40 (own row) | quad_ron | extracted |
| TIA transimpedance at 5 MHz, steps 0 / 1 / 2 (kΩ) | 1.690 / 0.846 / 0.422 | 1.813 / 0.908 / 0.454 | 1.531 / 0.766 / 0.382 | own rows | tia_zt | extracted |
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
were made again on 2026-12-24 with every block extracted, at each gain step,
and on the I/Q pair's short benches with the first lo_quadrature (commits
dea8a01 and 407bfe6, as the document says).

## Use

Two commands do all the set-up on a fresh machine, installing the Python
packages of `requirements.txt` first:

```
make run     # whole-circuit transient at typical: gain, power, common modes
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make run` says what it runs before it starts (one run of about 8 minutes),
and `make quick` runs the same bench on the schematics in about 2 minutes.
`make sim BENCH=tia_loop CORNER=slow_cold` runs one bench at one corner,
`make gds` draws the five blocks into build/gds, `make floorplan` places them
and writes the route table, `make plots` and `make layout-plots` redraw the
datasheet's plots, `make blocker` runs the far-blocker bench at the three
corners and prints the model less the whole circuit, `make steps` runs the
gain-step runs that CI leaves out, `make iq` the I/Q pair's runs that CI
leaves out, and
`make crossings` runs every bench at the crossings of the ranges
and writes doc/crossings.rst.
`.ci/run` installs what it needs, prints `signoff/pending` and calls
`make test`. On a clean clone of commit f94c9ff with the shared lock beside
it, it took 25 min 55 s and 168.6 core-minutes of user time (10117 s), inside
the budget of about 180 that keeps it within two hours on two cores, while
`make iq` ran beside it for part of the time. All seven configurations ended
SIGNOFF PASS except mixer_iq, which ended SIGNOFF OPEN on the rows listed in
signoff/pending.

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
| cells/ | bias_ref, gm_inverter, quad, lo_driver, tia, quad_iq, lo_quadrature, tia_iq, and the top levels mixer.spice and mixer_iq.spice |
| layout/ | bias_ref.py, gm_inverter.py, quad.py, lo_driver.py and tia.py, which draw the five blocks with klayout.db, their device drawers in devices.py, floorplan.py for the floor plan and its route table, and render.py for the layout plots |
| tb/ | one ngspice deck a bench, measure.py, which turns their output into figures, and crossings.py with its configuration crossings.toml |
| signoff/ | mixer.toml, mixer_iq.toml for the I/Q pair, one configuration a drawn block (bias_ref.toml, gm_inverter.toml, quad.toml, lo_driver.toml, tia.toml), the locked mixer.limits.toml and corners.toml, pending |
| model/ | mixer.py, the model's equations, characterise.py and characterise_iq.py, its command benches for the single path and the I/Q pair, iq_mismatch.py for the I/Q balance of a mismatch sample, compare_blocker.py, and the block decks in decks/ |
| tests/ | pytest of the measurements and the model; faults/ holds the planted faults |
| doc/ | datasheet.rst, design_review.rst, failures.rst, crossings.rst and floorplan.rst (generated), plots/ |
