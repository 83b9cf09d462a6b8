# ============================================================================
# Makefile : build, test and sign-off entry points
# ============================================================================

PYTHON  ?= python3
VENV    ?= .venv
BIN     := $(VENV)/bin
SWEEPS  := designs/primitives/sweep.toml
CONFIGS := signoff/primitives.toml

.PHONY: all setup build test signoff pending clean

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

test: setup
	$(BIN)/pytest

signoff: build
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@cat signoff/pending

clean:
	rm -rf build
