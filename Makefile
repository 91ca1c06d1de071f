PYTHON311 ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python

# signoff's post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all benches cells ci-budget crossings follower-study layers montecarlo signoff sizing test venv clean

all: signoff

venv: $(VENV)/ready

# The stamp is written last, so a venv whose install failed is never taken as good.
$(VENV)/ready: requirements.txt
	@command -v $(PYTHON311) >/dev/null 2>&1 || { echo "make: $(PYTHON311) not found; WALP needs Python 3.11 (set PYTHON311)" >&2; exit 1; }
	@$(PYTHON311) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "make: $(PYTHON311) is not Python 3.11" >&2; exit 1; }
	rm -rf $(VENV)
	$(PYTHON311) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt || { rm -rf $(VENV); exit 1; }
	touch $@

cells: venv
	$(PYTHON) -m walp.cells

benches: venv
	$(PYTHON) -m walp.benches

# the reference at the crossed corners, outside CI
crossings: cells
	$(PYTHON) -m walp.blocks.reference_crossings

# the follower's sine and rest state with each fix taken back, its offset tolerance, trip point
# and static I_max, outside CI
follower-study: cells
	$(PYTHON) -m walp.blocks.follower_study --jobs $(or $(JOBS),2)

# long fixed-seed mismatch runs of one bench at one corner, outside CI, e.g.
# make montecarlo BENCH=sine CORNER=ss_cold SAMPLES=300 SEED=1; the summary goes to build/montecarlo
montecarlo: cells benches
	@test -n "$(BENCH)" -a -n "$(CORNER)" -a -n "$(SAMPLES)" -a -n "$(SEED)" || { echo "make: montecarlo needs BENCH, CORNER, SAMPLES and SEED" >&2; exit 1; }
	$(PYTHON) -m walp.montecarlo --bench $(BENCH) --corner $(CORNER) --samples $(SAMPLES) --seed $(SEED) \
		--jobs $(or $(JOBS),2) $(if $(SCHEMATIC),--schematic)

layers: venv
	$(PYTHON) -m walp.layermap

# CI time on two cores once the benches run on the follower's extraction, from walp/ci_budget_times.toml;
# python3 -m walp.ci_budget --measure renews the table
ci-budget: venv
	$(PYTHON) -m walp.ci_budget

sizing: venv
	$(PYTHON) -m walp.sizing

signoff: cells benches
	signoff run signoff/walp.toml

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
