# ----------------------------------------------------------------------------
# Makefile    swathclock runs, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/swathclock.toml
BANK_CONFIG := signoff/bank.toml
JOBS    ?= 16

.PHONY: all loop vco drv logic-outside logic-wake logic-variation logic-trimrange logic-sweeps \
        trim-tt unit signoff test plots clean

# ----------------------------------------------------------------------------
# Design runs, one bench at the typical corner
# ----------------------------------------------------------------------------

all: loop

# The bank is simulated from its extraction, so every sign-off run needs
# its layout.
loop: layout
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

vco: layout
	$(SIGNOFF) sim $(CONFIG) vco --corner tt

drv: layout
	$(SIGNOFF) sim $(CONFIG) drv --corner tt

# the logic bench's outside case on every committed set, failing on any check
logic-outside:
	SIGNOFF_NETLIST=circuits/refclk.sp $(PYTHON) benches/logic.py --cases outside \
	  --simulators icarus --strict --out build/logic-outside

# the logic bench's writes in WAKE on every committed set, failing on any check
logic-wake:
	SIGNOFF_NETLIST=circuits/refclk.sp $(PYTHON) benches/logic.py --cases wakewrite \
	  --simulators icarus --jobs 2 --strict --out build/logic-wake

# the cases built from a set's own figures, on the committed sets with the
# oscillator's gain and centre moved by 10 %, failing on any check
logic-variation:
	SIGNOFF_NETLIST=circuits/refclk.sp $(PYTHON) benches/logic.py --vary \
	  --cases timeout,trim,dead,stuck,outside --simulators icarus --jobs 2 --strict \
	  --out build/logic-variation

# the trim at every reference of the range on the committed sets, a listed miss
logic-trimrange:
	SIGNOFF_NETLIST=circuits/refclk.sp $(PYTHON) benches/logic.py --cases trimrange \
	  --simulators icarus --jobs 2 --out build/logic-trimrange

# the per-cycle sweeps of the reference-write cases at every cycle, which CI
# runs at every eighth, recorded in the logic's notes
logic-sweeps:
	SIGNOFF_NETLIST=circuits/refclk.sp $(PYTHON) benches/logic.py \
	  --cases renewal,wakewrite,searchcold --stride 1 --jobs 2 --strict --out build/logic-sweeps

# the model bench's pump deck and trim at tt, around the committed tt set,
# failing when the bandwidth leaves its window
trim-tt: layout
	$(PYTHON) benches/trim_check.py --corner tt --out build/trim-tt

# ----------------------------------------------------------------------------
# What CI runs
# ----------------------------------------------------------------------------

# The unit tests run beside the sign-off run, their output held until it ends,
# since they keep one core busy for some minutes that the sign-off run would
# otherwise wait; either failing fails the target. Their few real ngspice and
# Verilator runs take slots of their own, so that they do not queue behind
# the sign-off run's decks.
test: layout
	mkdir -p build
	SPICE_SLOT_FOLDER=$(CURDIR)/build/unit-slots \
	  $(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; signoff=$$?; \
	wait $$unit; unit=$$?; \
	echo "---- unit tests ----"; cat build/unit.log; \
	[ $$unit -eq 0 ] && [ $$signoff -eq 0 ]

unit:
	$(PYTHON) -m pytest -q tests

# The bank's configuration runs beside the PLL's, its output held until the
# PLL's run ends; either failing fails the target. Every ngspice run of both,
# and every Verilator build, takes run slots in build/spice-slots (counts in
# sim/spice.py), named by its full path so that the fault runs in the sign-off
# tool's copies share them; they hold ngspice to about 18 GB at worst. JOBS
# stays above the core count, because the slots bound ngspice and a command
# bench held back by a job would only join the slot queue later. A deck that
# another bench of the same run has run already on the same header and cells
# is taken from the run cache in build/spice-cache (sim/spice.py), emptied
# here first.
signoff: layout
	mkdir -p build
	rm -rf build/spice-cache
	export SPICE_SLOT_FOLDER=$(CURDIR)/build/spice-slots; \
	export SPICE_CACHE_FOLDER=$(CURDIR)/build/spice-cache; \
	$(SIGNOFF) run $(BANK_CONFIG) -j $(JOBS) > build/signoff-bank.log 2>&1 & bank=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS); pll=$$?; \
	wait $$bank; bank=$$?; \
	cat build/signoff-bank.log; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	[ $$pll -eq 0 ] && [ $$bank -eq 0 ]

# ----------------------------------------------------------------------------
# Drawn bank
# ----------------------------------------------------------------------------

.PHONY: layout layout-png

layout: build/layout/bank.gds

build/layout/bank.gds: layout/bank.py circuits/bank.sp
	$(PYTHON) layout/bank.py --netlist circuits/bank.sp --out $@

layout-png: build/layout/bank.gds
	$(PYTHON) layout/bank_png.py build/layout/bank.gds doc/bank_layout.png

# ----------------------------------------------------------------------------
# Longer runs, recorded in doc/
# ----------------------------------------------------------------------------

RUNS ?= build/signoff/swathclock/spec

plots:
	$(PYTHON) doc/plots.py $(RUNS)/vco/tt/vco_table.csv $(RUNS)/loop/tt/lock_trajectory.csv \
	  "tt, extracted bank"
	$(PYTHON) doc/noise_plot.py $(RUNS)/model/ss/noise_budget.csv "ss, extracted bank"

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Every block's shortest bench at the crossings, recorded in doc/crossings.rst
# ----------------------------------------------------------------------------

.PHONY: crossings

# BLOCKS="oscillator bias" runs those blocks alone and keeps the others' record.
BLOCKS ?=

crossings: layout
	$(PYTHON) crossings/run.py --out build/crossings --record crossings/results.rst \
	  $(if $(BLOCKS),--only $(BLOCKS))

# ----------------------------------------------------------------------------
# Parameter sets of the logic bench, from the model bench at each corner
# ----------------------------------------------------------------------------

.PHONY: params $(PARAM_CORNERS:%=params-%)

PARAM_CORNERS := tt ss ff

params: $(PARAM_CORNERS:%=params-%)

# each corner's model bench in its own make job (make -j3 params runs them side by side)
params-%: layout
	mkdir -p model/params
	rm -rf build/params/$*
	-$(SIGNOFF) sim $(CONFIG) model --corner $* --out build/params/$*
	test -f build/params/$*/spec/model/$*/params.txt
	sed '1c # generated by make params from the model bench (benches/model.py) at corner '$* \
	  build/params/$*/spec/model/$*/params.txt > model/params/$*.txt

# ----------------------------------------------------------------------------
# Constant package of the logic, from the model's constants
# ----------------------------------------------------------------------------

.PHONY: rtl-constants

rtl-constants:
	$(PYTHON) -m model.svpackage rtl/swathclock_pkg.sv
