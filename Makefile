# amatchsizer build of the regulator's cells

VENV ?= $(HOME)/.cache/amatchsizer/venv
PYTHON ?= $(VENV)/bin/python
DESIGN := designs/ldo.toml
CELLS := ldo_pair
TABLE_SPEC := designs/tables.toml
TABLES := build/tables/sg13_hv_nmos.npz build/tables/sg13_hv_pmos.npz
TABLE_SOURCES := $(TABLE_SPEC) amatchsizer/tables.py amatchsizer/spice.py amatchsizer/plots.py

.PHONY: all setup layout netlist check tables tables-check test signoff pending clean

all: tables layout netlist

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

layout:
	$(PYTHON) -m amatchsizer layout $(DESIGN) build/layout

netlist:
	$(PYTHON) -m amatchsizer netlist $(DESIGN) build/netlist

check:
	$(PYTHON) -m amatchsizer check $(DESIGN) build/layout

tables: $(TABLES)

$(TABLES) &: $(TABLE_SOURCES)
	$(PYTHON) -m amatchsizer tables $(TABLE_SPEC) build/tables

tables-check: tables
	$(PYTHON) -m amatchsizer tables-check tests/cases/table_points.toml build/tables

test: tables
	$(PYTHON) -m pytest -q tests

signoff: layout netlist
	signoff run signoff/ldo.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
