# ----------------------------------------------------------------------------
# Makefile    swathclock runs, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/swathclock.toml
CONFIGS := signoff/swathclock.toml signoff/bank.toml
JOBS    ?= 8

.PHONY: all loop vco drv unit signoff test plots clean

# ----------------------------------------------------------------------------
# Design runs, one bench at the typical corner
# ----------------------------------------------------------------------------

all: loop

loop:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

vco:
	$(SIGNOFF) sim $(CONFIG) vco --corner tt

drv:
	$(SIGNOFF) sim $(CONFIG) drv --corner tt

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || exit 1; done
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Longer runs, recorded in doc/
# ----------------------------------------------------------------------------

RUNS ?= build/signoff/swathclock/spec

plots:
	$(PYTHON) doc/plots.py $(RUNS)/vco/tt/vco_table.csv $(RUNS)/loop/tt/lock_trajectory.csv

clean:
	rm -rf build
