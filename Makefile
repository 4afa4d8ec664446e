# amatchsizer build of the regulator's cells

VENV ?= $(HOME)/.cache/amatchsizer/venv
PYTHON ?= $(VENV)/bin/python
DESIGN := designs/ldo.toml
CELLS := ldo_pair ldo_fold ldo_mirror
TABLE_SPEC := designs/tables.toml
TABLES := build/tables/sg13_hv_nmos.npz build/tables/sg13_hv_pmos.npz
TABLE_SOURCES := $(TABLE_SPEC) amatchsizer/tables.py amatchsizer/spice.py amatchsizer/plots.py
MISMATCH_TABLE := build/mismatch/resistor_mismatch.toml
MISMATCH_SOURCES := amatchsizer/resmismatch.py amatchsizer/spice.py amatchsizer/kit.py

.PHONY: all setup layout netlist check tables tables-check resistor-mismatch test signoff pending clean

all: tables resistor-mismatch layout netlist

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# every cell of CELLS must come out of the design file's arrays
layout:
	$(PYTHON) -m amatchsizer layout $(DESIGN) build/layout
	@for cell in $(CELLS); do test -s build/layout/$$cell.gds || { echo "make: no layout of $$cell" >&2; exit 1; }; done

netlist:
	$(PYTHON) -m amatchsizer netlist $(DESIGN) build/netlist
	@for cell in $(CELLS); do test -s build/netlist/$$cell.spice || { echo "make: no netlist of $$cell" >&2; exit 1; }; done

check:
	$(PYTHON) -m amatchsizer check $(DESIGN) build/layout

tables: $(TABLES)

$(TABLES) &: $(TABLE_SOURCES)
	$(PYTHON) -m amatchsizer tables $(TABLE_SPEC) build/tables

tables-check: tables
	$(PYTHON) -m amatchsizer tables-check tests/cases/table_points.toml build/tables

# WORKERS caps the parallel ngspice runs, and the table does not depend on it
resistor-mismatch: $(MISMATCH_TABLE)

$(MISMATCH_TABLE): $(MISMATCH_SOURCES)
	$(PYTHON) -m amatchsizer resistor-mismatch $@ $(if $(WORKERS),--workers $(WORKERS))

test: tables
	$(PYTHON) -m pytest -q tests

signoff: layout netlist resistor-mismatch
	signoff run signoff/ldo.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
