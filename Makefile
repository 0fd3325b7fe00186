# eiswave-array: build, tests and sign-off

PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build layout model plot test unit signoff demo crossings vco-mismatch \
	sweep sweep-lock sweep-phase sweep-run sweep-tuning sweep-lock-transient sweep-phase-noise \
	datasheet-data datasheet-plots span-attempts sample-staircase clean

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

# three typical mismatch samples of the phase bench on the nominal staircase, from about 12
# degrees, outside CI; the table is written even when a sample fails, and the run's status is kept
SAMPLE_RUN = signoff sim sweeps/sample_staircase.toml sample_staircase --corner tt --samples 3 -j 3 --out build/sample_staircase
sample-staircase: build
	status=0; $(SAMPLE_RUN) || status=$$?; \
	$(PYTHON) sweeps/record_sample_staircase.py build/sample_staircase results/sample_staircase.csv "make sample-staircase ($(SAMPLE_RUN))" || exit 1; \
	exit $$status

# Datasheet data, outside CI. Each target keeps derived curves only, with the command and
# commit in the table's header; the waveforms stay in build/.

# tuning curves of the extracted core at the three corners; the table gets whatever corners
# finished, and the target still fails when one did not
TUNING_RUN = signoff sim sweeps/tuning_curves.toml tuning_curves -j $(JOBS) --out build/tuning_curves
sweep-tuning: build
	status=0; $(TUNING_RUN) || status=$$?; \
	$(PYTHON) sweeps/record_tuning.py build/tuning_curves results/tuning_curves.csv "make sweep-tuning ($(TUNING_RUN))" || exit 1; \
	exit $$status

# per-cycle lock transient of the array bench's run at tt
LOCK_RUN = signoff sim signoff/eiswave.toml array --corner tt -j 1 --out build/lock_transient
sweep-lock-transient: build
	$(LOCK_RUN)
	$(PYTHON) sweeps/record_lock.py build/lock_transient results/lock_transient.csv "make sweep-lock-transient ($(LOCK_RUN))"

# phase-noise terms of the sign-off row (slow corner at 85 C)
NOISE_RUN = signoff sim signoff/eiswave.toml phase_noise -j 1 --out build/phase_noise
sweep-phase-noise: build
	$(NOISE_RUN)
	$(PYTHON) sweeps/record_phase_noise.py build/phase_noise results/phase_noise_terms.csv "make sweep-phase-noise ($(NOISE_RUN))"

datasheet-data: sweep-tuning sweep-lock-transient sweep-phase-noise

# figures of doc/datasheet.md from the recorded tables alone, all of them unless FIGURES
# names some (tuning_curves lock_transient phase_noise phase_curves)
datasheet-plots:
	@$(PYTHON) -c "import numpy, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet "numpy>=1.24" "matplotlib>=3.5"
	$(PYTHON) doc/plot_datasheet.py $(FIGURES)

# model runs towards the stretch span, from the model card of a sign-off run at tt;
# writes results/span_attempts.csv
CARD ?= build/signoff/eiswave/spec/model/tt/model_card.json
span-attempts: model
	$(PYTHON) sweeps/span_attempts.py $(CARD) results/span_attempts.csv "make span-attempts CARD=$(CARD)"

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
