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

.PHONY: all setup build gds run test unit signoff sim plots layout-plots floorplan blocker crossings clean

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

run: build gds
	$(SIGNOFF) sim signoff/mixer.toml mixer_tran --corner $(CORNER)

# one bench at one corner, e.g. make sim BENCH=tia_loop CORNER=slow_cold
sim: build gds
	$(SIGNOFF) sim signoff/mixer.toml $(BENCH) --corner $(CORNER)

# Datasheet plots, committed with their generator. The runs go side by side,
# one ngspice thread each, and the plots are drawn once every run has ended.
PLOT_RUNS := "mixer_tran --corner tt --out build/plots/mixer_tran" \
             "tia_loop --corner tt --samples 0 --out build/plots/tia_loop" \
             "two_tone --corner tt --out build/plots/two_tone" \
             $(foreach corner,tt slow_cold fast_hot, \
                 "mixer_tran --corner $(corner) --at vdd=1.35,1.5,1.65 --out build/plots/supply_$(corner)" \
                 "model --corner $(corner) --out build/plots/model_$(corner)")

plots: build gds
	@mkdir -p build/plots; \
	rm -f build/plots/run_*; \
	index=0; \
	for run in $(PLOT_RUNS); do \
	    index=$$((index + 1)); \
	    $(SIGNOFF) sim signoff/mixer.toml $$run > build/plots/run_$$index.log 2>&1 & \
	    echo "$$!" > build/plots/run_$$index.pid; \
	done; \
	status=0; \
	for log in build/plots/run_*.log; do \
	    wait $$(cat $${log%.log}.pid) || status=1; \
	    cat $$log; \
	done; \
	[ $$status -eq 0 ] || exit 1; \
	$(PYTHON) doc/plots/make_plots.py build/plots doc/plots

# Far-blocker run at the three corners, side by side, outside CI. Each log is
# kept in build/blocker and printed; a failed corner fails the target once all
# three have ended.
blocker: build gds
	@mkdir -p build/blocker; \
	for corner in tt slow_cold fast_hot; do \
	    $(SIGNOFF) sim signoff/mixer.toml blocker --corner $$corner --out build/blocker/$$corner \
	        > build/blocker/$$corner.log 2>&1 & \
	    echo "$$!" > build/blocker/$$corner.pid; \
	done; \
	status=0; \
	for corner in tt slow_cold fast_hot; do \
	    wait $$(cat build/blocker/$$corner.pid) || status=1; \
	    echo "== blocker $$corner"; \
	    cat build/blocker/$$corner.log; \
	done; \
	exit $$status

# every block bench and the whole-circuit benches at the crossings of the
# ranges, outside CI; writes doc/crossings.rst
crossings: build gds
	$(PYTHON) tb/crossings.py --out build/crossings --doc doc/crossings.rst

# ==============================================================================
# Tests and sign-off
# ==============================================================================

unit: build
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, because the drawn blocks' checks fit
# beside the whole-circuit transients. Each log is printed whole once its run
# ends, and any failed run fails the target.
signoff: build gds
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    echo "$$!" > build/logs/$$(basename $$config .toml).pid; \
	done; \
	status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    wait $$(cat build/logs/$$name.pid) || status=1; \
	    echo "== $(SIGNOFF) run $$config"; \
	    cat build/logs/$$name.log; \
	done; \
	exit $$status

test: unit signoff

clean:
	rm -rf build
