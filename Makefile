# hingeramp

VENV ?= .venv
PYTHON3 ?= python3
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv sim test check review pending clean

all: sim

# Python environment
venv: $(VENV)/done
$(VENV)/done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# the oscillator at typical, 6 MHz setting
sim: venv
	$(SIGNOFF) sim signoff/hingeramp.toml osc6 --corner tt
	$(PYTHON) -m hingeramp.plot build/signoff/hingeramp.sim.osc6/spec/osc6/tt/osc6.txt build/osc6_tt.png

# measurement tests
test: venv
	$(PYTHON) -m pytest -q tests

# tests, then sign-off of every configuration
check: test review
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# design-review runs against their budgets
review: venv
	$(PYTHON) -m hingeramp.review

clean:
	rm -rf build
