SHELL := /bin/bash

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := clqc_pair clqc_cm
DESIGN := designs/clqc.json
SPEC := specs/clqc.toml
TABLES := build/gmid/tables.json

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

# the kit's files are prerequisites of the tables, so a missing PDK_ROOT is named before make
# looks for them
ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(filter-out clean pending,$(or $(MAKECMDGOALS),all)),)
$(error PDK_ROOT is not set; it must point at the folder that holds $(PDK))
endif
endif

KIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice
KIT_FILES := $(addprefix $(KIT)/,models/cornerMOShv.lib models/sg13g2_moshv_mod.lib \
	models/sg13g2_moshv_parm.lib models/cornerRES.lib models/resistors_mod.lib models/cornerCAP.lib \
	models/capacitors_mod.lib osdi/psp103.osdi \
	osdi/r3_cmc.osdi)

.PHONY: all cells netlist tables size test pytest signoff wiring pending clean

all: cells netlist tables size

$(VENV)/done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

cells: $(VENV)/done
	$(PYTHON) -m hulq cells --spec specs/cells.toml $(CELLS)
	$(PYTHON) -m hulq.checks.centroid build/layout/clqc_pair/clqc_pair.tcl
	$(PYTHON) -m hulq layout $(DESIGN) --spec specs/cells.toml
	$(PYTHON) -m hulq.checks.centroid --groups build/layout/groups.json

netlist: cells/clqc.spice

cells/clqc.spice: $(DESIGN) hulq/templates/clqc.spice.j2 hulq/design.py | $(VENV)/done
	$(PYTHON) -m hulq netlist $(DESIGN) --output $@

# the gm/ID tables, swept again whenever the templates, the settings or the kit change
tables: $(TABLES)

$(TABLES): benches/gmid.sp.j2 benches/rppd.sp.j2 benches/cmim.sp.j2 $(SPEC) hulq/gmid.py $(KIT_FILES) | $(VENV)/done
	$(PYTHON) -m hulq gmid --spec $(SPEC) --build build/gmid

# the sizing run of runs/clqc_size again, from the first cut, into build/size; the committed
# design is that run's result with its damping branch mended after extraction, and nothing else
# here sizes
size: cells netlist tables
	$(PYTHON) -m hulq size $(SPEC) --design runs/clqc_size/first_cut.json --folder build/size \
		--write-design build/size/clqc.json --write-cells build/size/cells.toml

# every stage runs, and the target fails afterwards if any of them failed
test: cells netlist tables
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory wiring || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q

signoff:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p build
	set -o pipefail; signoff run signoff/clqc.toml 2>&1 | tee build/signoff.out

# the extracted node capacitances of the last sign-off run against the sizing's wiring allowance
wiring: $(VENV)/done
	$(PYTHON) -m hulq.checks.wiring build/signoff/clqc/netlists/clqc.spice --spec $(SPEC)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
