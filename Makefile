# eiswave-array: build, tests and sign-off

PYTHON ?= python3
JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build test unit signoff demo vco-mismatch clean

all: test

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet "numpy>=1.24" "pytest>=7"

# nothing is compiled yet; this catches a broken measurement or bench script early
build: setup
	$(PYTHON) -m compileall -q eiswave benches sweeps

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

# whole array at typical, steered, with its frequency, swings and phases
demo: build
	signoff sim signoff/eiswave.toml array --corner tt

# 30 mismatch samples of two VCOs on one bias block, outside CI; the table is written
# even when a row misses, and the run's status is kept
MISMATCH_RUN = signoff sim sweeps/vco_mismatch.toml vco_mismatch --samples 30 -j $(JOBS) --out build/vco_mismatch
vco-mismatch: build
	status=0; $(MISMATCH_RUN) || status=$$?; \
	$(PYTHON) sweeps/record_mismatch.py build/vco_mismatch results/vco_mismatch.csv "make vco-mismatch ($(MISMATCH_RUN))" || exit 1; \
	exit $$status

clean:
	rm -rf build
