# ==============================================================================
# Makefile    Build, simulate and sign off the downconverter
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt

# any Python with the klayout module draws the layouts
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUTS       := bias_ref gm_inverter quad lo_driver tia

# every configuration but the locked fragments that others include
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR := $(CURDIR)/build/mpl

# $(call side_by_side,DIR,NAMES,COMMAND) starts $(call COMMAND,NAME) for every
# NAME at once, each into DIR/NAME.log. Once all have ended it prints each log
# whole under "== " and its command, and fails if any run failed.
define side_by_side
mkdir -p $(1); \
$(foreach name,$(2),( $(call $(3),$(name)) ) > $(1)/$(name).log 2>&1 & echo "$$!" > $(1)/$(name).pid; ) \
status=0; \
$(foreach name,$(2),wait $$(cat $(1)/$(name).pid) || status=1; echo "== $(call $(3),$(name))"; cat $(1)/$(name).log; ) \
[ $$status -eq 0 ]
endef

.PHONY: all setup build gds run quick test unit signoff sim plots layout-plots floorplan blocker steps iq crossings clean

all: build

# ==============================================================================
# Set-up
# ==============================================================================

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

setup: build/.setup

# The netlists are hand-written; the drawn blocks come from `make gds`.
build: setup

# ==============================================================================
# Layout
# ==============================================================================

gds:
	@for cell in $(LAYOUTS); do \
	    $(LAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

layout-plots: gds
	@for cell in $(LAYOUTS); do \
	    $(LAYOUT_PYTHON) layout/render.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

# placement of the drawn blocks and the route table of the datasheet
floorplan: gds
	$(LAYOUT_PYTHON) layout/floorplan.py build/gds build/gds/floorplan.gds doc/floorplan.rst
	$(LAYOUT_PYTHON) layout/render.py build/gds/floorplan.gds doc/plots/floorplan.png

# ==============================================================================
# Simulation
# ==============================================================================

# CPU time of one run at tt on 2026-12-24: 450 s extracted, 70 s on the
# schematics
RUN_MINUTES   ?= 8
QUICK_MINUTES ?= 2

# The whole-circuit transient, one ngspice run on one core. Each prints what
# it runs before it starts, because neither prints anything until it ends.
run: build gds
	@echo "make run: mixer_tran at $(CORNER), every drawn block extracted;" \
	      "one ngspice run of about $(RUN_MINUTES) minutes with no output until it ends"
	$(SIGNOFF) sim signoff/mixer.toml mixer_tran --corner $(CORNER)

quick: build
	@echo "make quick: mixer_tran at $(CORNER) on the schematics, a first look" \
	      "in about $(QUICK_MINUTES) minutes; make run gives the extracted figures"
	$(SIGNOFF) sim signoff/mixer.toml mixer_tran --corner $(CORNER) --schematic

# one bench at one corner, e.g. make sim BENCH=tia_loop CORNER=slow_cold
sim: build gds
	$(SIGNOFF) sim signoff/mixer.toml $(BENCH) --corner $(CORNER)

# Datasheet plots, committed with their generator. The runs go side by side,
# each into build/plots/NAME with its log beside it, and the plots are drawn
# once every run has ended.
PLOT_ARGS.mixer_tran := mixer_tran --corner tt
PLOT_ARGS.tia_loop   := tia_loop --corner tt --samples 0
PLOT_ARGS.two_tone   := two_tone --corner tt
$(foreach corner,tt slow_cold fast_hot, \
    $(eval PLOT_ARGS.supply_$(corner) := mixer_tran --corner $(corner) --at vdd=1.35,1.5,1.65) \
    $(eval PLOT_ARGS.model_$(corner) := model --corner $(corner)))
PLOT_RUNS := mixer_tran tia_loop two_tone \
             $(foreach corner,tt slow_cold fast_hot,supply_$(corner) model_$(corner))
plot_run = $(SIGNOFF) sim signoff/mixer.toml $(PLOT_ARGS.$(1)) --out build/plots/$(1)

plots: build gds
	@$(call side_by_side,build/plots,$(PLOT_RUNS),plot_run)
	$(PYTHON) doc/plots/make_plots.py build/plots doc/plots

# Far-blocker run and the model at the three corners, side by side, outside
# CI. Each log is kept in build/blocker and printed, and a failed run fails
# the target once all six have ended. The model's iip3_oob_dbm less the
# blocker run's is printed last for every corner.
$(foreach corner,tt slow_cold fast_hot, \
    $(eval BLOCKER_ARGS.$(corner) := blocker --corner $(corner)) \
    $(eval BLOCKER_ARGS.model_$(corner) := model --corner $(corner)))
BLOCKER_RUNS := tt slow_cold fast_hot model_tt model_slow_cold model_fast_hot
blocker_run = $(SIGNOFF) sim signoff/mixer.toml $(BLOCKER_ARGS.$(1)) --out build/blocker/$(1)

blocker: build gds
	@$(call side_by_side,build/blocker,$(BLOCKER_RUNS),blocker_run)
	$(PYTHON) model/compare_blocker.py build/blocker

# The gain steps' runs that do not fit CI's budget, side by side and kept
# like the blocker runs: the whole circuit's gain at every step and corner,
# the TIA loop's 20 mismatch samples a corner at the lower steps, and the
# offset's 40 samples at the lower steps. The gain plot is drawn last.
$(foreach corner,tt slow_cold fast_hot, \
    $(eval STEPS_ARGS.$(corner) := mixer_steps --corner $(corner)) \
    $(eval STEPS_ARGS.loop_$(corner) := tia_loop --corner $(corner) --samples 20 --at gain_step=1,2 -j 2))
STEPS_ARGS.offset := offset --corner slow_cold --samples 40 --at gain_step=1,2 -j 2
STEPS_RUNS := tt slow_cold fast_hot loop_tt loop_slow_cold loop_fast_hot offset
steps_run = $(SIGNOFF) sim signoff/mixer.toml $(STEPS_ARGS.$(1)) --out build/steps/$(1)

steps: build gds
	@$(call side_by_side,build/steps,$(STEPS_RUNS),steps_run)
	$(PYTHON) doc/plots/gain_steps.py build/steps doc/plots/gain_steps.png

# The I/Q runs under mismatch that do not fit CI's budget, side by side and
# kept like the steps' runs: the I/Q TIAs' loops, 20 samples at every step and
# corner, the I/Q balance from block runs, 30 samples at tt, and the whole I/Q
# circuit's start-up at every corner.
$(foreach corner,tt slow_cold fast_hot, \
    $(eval IQ_ARGS.loop_$(corner) := tia_iq_loop --corner $(corner) --samples 20 --at gain_step=0,1,2 -j 2))
IQ_ARGS.balance := iq_mismatch --corner tt --samples 30 -j 2
$(foreach corner,tt slow_cold fast_hot, \
    $(eval IQ_ARGS.start_$(corner) := powerup_iq --corner $(corner)))
IQ_RUNS := loop_tt loop_slow_cold loop_fast_hot balance start_tt start_slow_cold start_fast_hot
iq_run = $(SIGNOFF) sim signoff/mixer_iq.toml $(IQ_ARGS.$(1)) --out build/iq/$(1)

iq: build gds
	@$(call side_by_side,build/iq,$(IQ_RUNS),iq_run)

# Every block bench, the TIA's benches and mixer_tran at each gain step, the
# model and the I/Q pair's short benches at the crossings of the ranges,
# outside CI, three runs at a time; writes doc/crossings.rst and fails if a row
# is missed. About 110 minutes and 245 CPU-minutes on a shared machine.
# CROSSINGS_ARGS=--resume keeps the runs that a stopped run finished.
CROSSINGS_JOBS ?= 3

crossings: build gds
	$(PYTHON) tb/crossings.py --jobs $(CROSSINGS_JOBS) --out build/crossings --doc doc/crossings.rst $(CROSSINGS_ARGS)

# ==============================================================================
# Tests and sign-off
# ==============================================================================

unit: build
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the drawn blocks' checks fit
# beside the whole-circuit transients. Each log is printed whole once its run
# ends, and any failed run fails the target.
signoff_run = $(SIGNOFF) run signoff/$(1).toml

signoff: build gds
	@$(call side_by_side,build/logs,$(basename $(notdir $(CONFIGS))),signoff_run)

test: unit signoff

clean:
	rm -rf build
