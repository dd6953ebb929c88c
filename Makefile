# hingeramp

VENV ?= .venv
PYTHON3 ?= python3
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv layout layout-plot extract sim test check review settle crossings spread div2-switch model-records plots datasheet-table clean

all: sim

# Python environment
venv: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# drawn core: GDS from the Magic script, then the extracted netlist
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/core.log 2>&1 || (tail -20 build/layout/core.log; exit 1)
	@test -s $@

# layout plot for the docs; needs PYTHON_EXE with the klayout module
layout-plot: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

extract: build/extracted/core_mim.spice
build/extracted/core_mim.spice: build/layout/core.gds spice/core.spice hingeramp/extracted.py
	$(SIGNOFF) extract layout/extract.toml core
	$(PYTHON3) -m hingeramp.extracted build/extracted/core.spice $@

# the oscillator at typical, 6 MHz setting
sim: venv extract
	$(SIGNOFF) sim signoff/hingeramp.toml osc6 --corner tt
	$(PYTHON) -m hingeramp.plot build/signoff/hingeramp.sim.osc6/spec/osc6/tt/osc6.txt build/osc6_tt.png

# measurement tests
test: venv
	$(PYTHON) -m pytest -q tests

# tests, then sign-off of every configuration
check: test review extract
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# design-review runs against their budgets
review: venv extract
	$(PYTHON) -m hingeramp.review

# osc6 for 24 us at each corner, outside CI
settle: venv
	@for corner in tt ss ff; do \
	  $(SIGNOFF) sim records/settle.toml settle --corner $$corner --out build/settle/$$corner || exit 1; \
	done

# each block's shortest bench at the crossings, outside CI
CROSSING_BENCHES := bias_dc vtoi_dc csa_loop lift_tran loopcmp_tran outbuf_tran phases_tran
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
crossings: venv
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim records/crossings.toml $$bench --corner $(CROSSING_CORNERS) \
	    --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || exit 1; \
	  grep "^$$bench " build/crossings/$$bench.log; \
	done

# law spread from 30 mismatch samples at tt, outside CI
spread: venv extract
	$(SIGNOFF) sim signoff/hingeramp.toml cmpbias --corner tt --samples 30 --seed 31 --out build/spread
	$(PYTHON) -m hingeramp.spread build/spread/spec/cmpbias f_full_mhz 0.010 doc/spread.rst

# DIV2 changed at sixteen phases in the whole oscillator, outside CI
div2-switch: venv extract
	@for corner in tt ss ff; do \
	  $(SIGNOFF) sim signoff/hingeramp.toml div2_switch --corner $$corner --out build/div2_switch/$$corner || exit 1; \
	done

# fitted model over the whole law, supply, temperature and 10,000 periods, outside CI
model-records: venv extract
	$(PYTHON) -m hingeramp.model_records

# datasheet plots from the model records and the model fit at tt
plots: venv
	$(PYTHON) -m hingeramp.datasheet_plots

# characteristics table of the datasheet from the last make check
datasheet-table:
	$(PYTHON3) -m hingeramp.datasheet_table

clean:
	rm -rf build
