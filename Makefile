SHELL := /bin/bash

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := clqc_pair clqc_cm

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all cells test pytest signoff pending clean

all: cells

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/done
	$(PYTHON) -m hulq cells --spec specs/cells.toml $(CELLS)
	$(PYTHON) -m hulq.checks.centroid build/layout/clqc_pair/clqc_pair.tcl

# every stage runs, and the target fails afterwards if any of them failed
test: cells
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q

signoff:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	set -o pipefail; signoff run signoff/clqc.toml 2>&1 | tee build/signoff.out

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
