# amatchsizer build of the regulator's cells

VENV ?= $(HOME)/.cache/amatchsizer/venv
PYTHON ?= $(VENV)/bin/python
DESIGN := designs/ldo.toml
CELLS := ldo_pair

.PHONY: all setup layout netlist check test signoff pending clean

all: layout netlist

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

test:
	$(PYTHON) -m pytest -q tests

signoff: layout netlist
	signoff run signoff/ldo.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
