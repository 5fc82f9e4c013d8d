PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
GROUPS ?= blocks ring buffer divider pump droop
DECK ?= benches/ring_vco_tb.sp
PARAMS ?= tests/cases/model_tt.params
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_DISABLE_PIP_VERSION_CHECK := 1
export PIP_NO_CACHE_DIR := 1

.PHONY: lock droop-run check test signoff pending blocks bench slice plots logic model flow crossings wireload pfd-trip clean

# MAIN JOB
lock: $(PYTHON)
	$(PYTHON) scripts/measure.py loop --corner tt
	$(PYTHON) scripts/plots.py --corner tt

droop-run: $(PYTHON)
	$(PYTHON) scripts/measure.py loop --corner tt --droop only
	$(PYTHON) scripts/plots.py --droop-folder build/run/measure/loop/tt/droop

# TESTS AND SIGN-OFF
# The tests run beside sign-off, whose benches keep every core busy for most of an hour.
check: $(PYTHON)
	$(MAKE) --no-print-directory --output-sync=line -j2 test signoff
	$(MAKE) --no-print-directory pending

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# DESIGN RUNS
blocks: $(PYTHON)
	for group in $(GROUPS); do $(PYTHON) scripts/measure.py $$group --corner $(CORNER) || exit 1; done

bench: $(PYTHON)
	$(PYTHON) scripts/spicerun.py $(DECK) --corner $(CORNER) $(if $(findstring ring_vco_tb,$(DECK)),--extra benches/ring_vco_points.spice)

slice: $(PYTHON)
	for corner in tt ss ff; do $(PYTHON) scripts/measure.py loop --corner $$corner --stop 5e-9 --timed || exit 1; done

plots: $(PYTHON)
	$(PYTHON) scripts/plots.py --corner $(CORNER)

# LOGIC AND MODEL
logic: $(PYTHON)
	$(PYTHON) scripts/logic_bench.py

model: $(PYTHON)
	$(PYTHON) scripts/model_run.py sweep --params $(PARAMS)

# CONTROL LOGIC THROUGH THE OPENROAD FLOW
flow:
	python3 flow/run_flow.py

# CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: $(PYTHON)
	$(PYTHON) scripts/crossings.py $(CROSSINGS_ARGS)

# HOLD MARGIN OF THE PFD'S LAG STAGE OVER THE RANGES, OUTSIDE CI
pfd-trip: $(PYTHON)
	$(PYTHON) scripts/pfd_trip.py

# WIRE LOADS DOUBLED AT THE SLOW CORNER, OUTSIDE CI
wireload: $(PYTHON)
	$(PYTHON) scripts/wireload.py $(WIRELOAD_ARGS)

# PYTHON ENVIRONMENT
$(PYTHON):
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install -q numpy pytest matplotlib

clean:
	rm -rf build
