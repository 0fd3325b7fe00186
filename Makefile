# eiswave-array: build, tests and sign-off

PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build layout model plot test unit signoff demo crossings vco-mismatch sweep sweep-lock sweep-phase sweep-run clean

all: test

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet "numpy>=1.24" "pytest>=7"

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the bench scripts are only byte-compiled, which catches a broken one early
build: setup layout model
	$(PYTHON) -m compileall -q eiswave benches layout sweeps crossings

# Van der Pol model of the array, loaded by the benches through [spice] osdi
model: build/ewa_array.osdi

build/ewa_array.osdi: model/ewa_array.va
	mkdir -p build
	openvaf $< -o $@

# Drawn core, from the script to the netlist that signoff/ewa_core.toml simulates:
# the GDS, Magic's flat netlist with sign-off's extraction settings, then identical
# parallel devices merged. Always remade, so no stale netlist is signed off.
layout:
	rm -rf build/layout && mkdir -p build
	$(MAGIC) layout/ewa_core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep "^ewa_core:" build/layout.log
	$(MAGIC) layout/extract.tcl > build/extract.log 2>&1 || (tail -20 build/extract.log; exit 1)
	@grep -q "exttospice finished" build/extract.log || (tail -20 build/extract.log; exit 1)
	$(PYTHON) layout/merge.py build/layout/magic/ewa_core.spice build/layout/ewa_core.spice cells/ewa_core.sp

# plot of the drawn core for the docs
plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/ewa_core.gds doc/ewa_core.png

unit: build
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the drawn core's DRC, LVS and extraction fill
# the cores that the phase bench's second wave leaves idle. Each one's report is printed
# whole when it ends.
RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

signoff: build
	@$(MAKE) --no-print-directory -j $(words $(RUNS)) --output-sync=target $(RUNS)

signoff-%:
	@echo "signoff run signoff/$*.toml"
	@signoff run signoff/$*.toml

test: unit signoff

# whole array at typical, steered, with its frequency, swings and phases
demo: build
	signoff sim signoff/eiswave.toml array --corner tt

# each block's shortest bench at the crossings of the supply, temperature and process
# ranges, outside CI; writes results/crossings.csv
crossings: build
	$(PYTHON) crossings/run.py

# 30 mismatch samples of two VCOs on one bias block, outside CI; the table is written
# even when a row misses, and the run's status is kept
MISMATCH_RUN = signoff sim sweeps/vco_mismatch.toml vco_mismatch --samples 30 -j $(JOBS) --out build/vco_mismatch
vco-mismatch: build
	status=0; $(MISMATCH_RUN) || status=$$?; \
	$(PYTHON) sweeps/record_mismatch.py build/vco_mismatch results/vco_mismatch.csv "make vco-mismatch ($(MISMATCH_RUN))" || exit 1; \
	exit $$status

# Lock range and phase against end detuning, on the model at every corner and in both
# ranges, with steps of the extracted core beside it, outside CI. One bench run makes both
# tables: sweep-lock and sweep-phase each make that run, and sweep makes it once for both.
# The tables are written even when the run fails, and the run's status is kept.
SWEEP_RUN = signoff sim sweeps/sweep.toml sweep --corner tt,slow,fast -j 3 --out build/sweep
SWEEP_RECORD = $(PYTHON) sweeps/record_sweep.py build/sweep

sweep-run: build
	status=0; $(SWEEP_RUN) || status=$$?; mkdir -p build/sweep; echo $$status > build/sweep/status

sweep-lock sweep-phase: sweep-run
	status=$$(cat build/sweep/status); \
	$(SWEEP_RECORD) $(@:sweep-%=%) results/$(subst -,_,$@).csv "make $@ ($(SWEEP_RUN))" $$status || exit 1; \
	exit $$status

sweep: sweep-run
	status=$$(cat build/sweep/status); recorded=0; \
	for kind in phase lock; do \
		$(SWEEP_RECORD) $$kind results/sweep_$$kind.csv "make sweep ($(SWEEP_RUN))" $$status || recorded=1; \
	done; \
	[ $$status -eq 0 ] || exit $$status; exit $$recorded

clean:
	rm -rf build
