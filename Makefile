# ============================================================================
# Makefile : build, test and sign-off entry points
# ============================================================================

PYTHON  ?= python3
VENV    ?= .venv
BIN     := $(VENV)/bin
SWEEPS  := designs/primitives/sweep.toml designs/rectifier/sweep.toml
CONFIGS := signoff/primitives.toml signoff/rectifier.toml

# the kit's .spiceinit names its models through $PDK
export PDK := ihp-sg13g2

.PHONY: all setup build test rings check signoff switch-table pending clean

all: build

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

$(BIN)/mekal: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/mekal

# ----------------------------------------------------------------------------
# Views, tests and sign-off
# ----------------------------------------------------------------------------

build: setup
	for sweep in $(SWEEPS); do $(BIN)/mekal build $$sweep || exit 1; done

# one worker for each core that this process may use
test: setup
	$(BIN)/pytest -n auto

# closure, well and label of every ring record, which LVS does not judge
rings: build
	for sweep in $(SWEEPS); do \
	    for cell in $$($(BIN)/mekal list --kind guard_ring $$sweep); do \
	        $(BIN)/mekal ring-check build/gds/$$cell.gds $$cell || exit 1; \
	    done; \
	done

# centroids of every pair and cap array, and the guard ring around every device
check: build
	for sweep in $(SWEEPS); do \
	    lines=$$($(BIN)/mekal list --checks $$sweep) || exit 1; \
	    echo "$$lines" | while read -r cell flags; do \
	        [ -n "$$cell" ] || continue; \
	        $(BIN)/mekal check build/gds/$$cell.gds $$cell $$flags || exit 1; \
	    done || exit 1; \
	done

signoff: build rings check
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# on-current per width of the hv switches, which the switch generator reads
switch-table: setup
	$(BIN)/python benches/switch/characterise.py

# seconds of one time point of two channels, for the bridge's budget
.PHONY: point-cost
point-cost: setup
	$(BIN)/python benches/rect_bridge/point_cost.py

# ratio error of the reference mirror against its drain voltage at 50 nA
.PHONY: mirror-vcas
mirror-vcas: setup
	$(BIN)/python benches/mirror/vcas_sweep.py

# the datasheet prints the run's last line, so the whole output is kept
.PHONY: datasheet
datasheet: build
	mkdir -p build/signoff
	signoff run signoff/primitives.toml 2>&1 | tee build/signoff/primitives.out
	$(BIN)/python doc/primitives/generate.py

# Run by hand, never by CI. The spec check fails while the comparator has no
# layout, so the report's generator judges each value against its row.
CROSSINGS := designs/rectifier/crossings.toml

.PHONY: crossings
crossings: build
	mkdir -p build/signoff
	{ echo "command: signoff run $(CROSSINGS)"; \
	  echo "commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/rect_comparator' || echo ' with uncommitted changes')"; \
	  echo "started: $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	  signoff run $(CROSSINGS) 2>&1; \
	  echo "ended: $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; } | tee build/signoff/crossings.out
	$(BIN)/python doc/rect_comparator/crossings.py

# tables of the comparator's datasheet, from a whole run of the rectifier
.PHONY: comparator-datasheet
comparator-datasheet: build
	mkdir -p build/signoff
	signoff run signoff/rectifier.toml 2>&1 | tee build/signoff/rectifier.out
	$(BIN)/python doc/rect_comparator/generate.py

# tables and picture of the channel's datasheet, from a whole run of the rectifier
.PHONY: channel-datasheet
channel-datasheet: build
	mkdir -p build/signoff
	signoff run signoff/rectifier.toml 2>&1 | tee build/signoff/rectifier.out
	$(BIN)/python doc/rect_channel/generate.py

# ----------------------------------------------------------------------------
# Random records that once broke the kit deck or the drawing
# ----------------------------------------------------------------------------

CASES := tests/cases/random

# every cell of the configuration's library must draw; refused records are named
.PHONY: cases
cases: setup
	rm -rf build/cases
	$(BIN)/mekal build $(CASES)/records.toml --out build/cases --keep-going
	cells=$$($(BIN)/python -c 'import sys, tomllib; print(" ".join(tomllib.load(open(sys.argv[1], "rb"))["library"]["cells"]))' $(CASES)/signoff.toml) || exit 1; \
	for cell in $$cells; do \
	    [ -f build/cases/gds/$$cell.gds ] || { echo "cases: record $$cell did not draw"; exit 1; }; \
	done
	signoff run $(CASES)/signoff.toml --only drc,lvs

pending:
	@cat signoff/pending

clean:
	rm -rf build
