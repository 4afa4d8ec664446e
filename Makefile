# amatchsizer build of the regulator's cells

VENV ?= $(HOME)/.cache/amatchsizer/venv
PYTHON ?= $(VENV)/bin/python
DESIGN := designs/ldo.toml

# The released variant is read with the system Python, which needs only the standard library,
# so that make setup works before the virtual environment exists.
RELEASED := $(shell python3 -m amatchsizer released $(DESIGN))
ifeq ($(RELEASED),)
$(error make: no released variant, as python3 -m amatchsizer released $(DESIGN) said above)
endif
VARIANT ?= $(RELEASED)
ifeq ($(strip $(VARIANT)),)
$(error make: VARIANT is empty)
endif
B := build/$(VARIANT)

CELLS := ldo_pair ldo_fold ldo_mirror
TABLE_SPEC := designs/tables.toml
TABLES := build/tables/sg13_hv_nmos.npz build/tables/sg13_hv_pmos.npz
TABLE_SOURCES := $(TABLE_SPEC) amatchsizer/tables.py amatchsizer/spice.py amatchsizer/plots.py
MISMATCH_TABLE := build/mismatch/resistor_mismatch.toml
MISMATCH_SOURCES := amatchsizer/resmismatch.py amatchsizer/spice.py amatchsizer/kit.py
SIZING := $(B)/ldo/sizing.json
SIZING_SOURCES := $(DESIGN) designs/resistor_mismatch.toml amatchsizer/design.py amatchsizer/sizing.py amatchsizer/regulator.py \
	amatchsizer/topology.py amatchsizer/mismatch.py amatchsizer/resmismatch.py amatchsizer/lookup.py \
	amatchsizer/stability.py amatchsizer/fastpath.py amatchsizer/loop.py amatchsizer/loadstep.py amatchsizer/devicecheck.py amatchsizer/supply.py \
	signoff/ldo.limits.toml $(TABLES)
BENCHES := dc mc loop loadstep startup startslow startdip startzero linestep psrr noise
# benches of the fast path, which only a variant with it can run
BENCHES_qfg := mcfast

# a step that fails, such as a sizing that misses a budget, leaves no target behind
.DELETE_ON_ERROR:

.PHONY: all setup layout netlist schematic benches check dc-start tables tables-check resistor-mismatch \
	sizing mc-stage1 mc-long proof test signoff pending clean

all: tables resistor-mismatch sizing layout netlist schematic benches

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# every cell of CELLS must come out of the sizer's arrays
layout: $(SIZING)
	$(PYTHON) -m amatchsizer layout $(SIZING) $(B)/layout
	@for cell in $(CELLS); do test -s $(B)/layout/$$cell.gds || { echo "make: no layout of $$cell" >&2; exit 1; }; done

netlist: $(SIZING)
	$(PYTHON) -m amatchsizer netlist $(SIZING) $(B)/netlist
	@for cell in $(CELLS); do test -s $(B)/netlist/$$cell.spice || { echo "make: no netlist of $$cell" >&2; exit 1; }; done

# the regulator's schematic and symbol, and its xschem netlist beside the cells' netlists
schematic: $(SIZING)
	$(PYTHON) -m amatchsizer schematic $(SIZING) $(B)/schematic
	mkdir -p $(B)/netlist
	mv $(B)/schematic/ldo.spice $(B)/netlist/ldo.spice

benches: schematic
	@for bench in $(BENCHES) $(BENCHES_$(VARIANT)); do \
		$(PYTHON) -m amatchsizer bench benches/$$bench.sch $(B)/schematic $(B)/benches || exit 1; \
	done

check: $(SIZING)
	$(PYTHON) -m amatchsizer check $(SIZING) $(B)/layout

# the regulator's bias core, held at zero current, must start at every limits corner
dc-start: schematic
	$(PYTHON) -m amatchsizer dc-start signoff/ldo.limits.toml $(B)/netlist/ldo.spice $(B)/ldo/dc_start \
		$(if $(WORKERS),--workers $(WORKERS))

tables: $(TABLES)

$(TABLES) &: $(TABLE_SOURCES)
	$(PYTHON) -m amatchsizer tables $(TABLE_SPEC) build/tables

TABLE_POINTS := tests/cases/table_points.toml tests/cases/table_points_off_grid.toml

tables-check: tables
	$(PYTHON) -m amatchsizer tables-check $(TABLE_POINTS) build/tables

# WORKERS caps the parallel ngspice runs, and the table does not depend on it
resistor-mismatch: $(MISMATCH_TABLE)

$(MISMATCH_TABLE): $(MISMATCH_SOURCES)
	$(PYTHON) -m amatchsizer resistor-mismatch $@ $(if $(WORKERS),--workers $(WORKERS))

sizing: $(SIZING)

$(SIZING): $(SIZING_SOURCES)
	$(PYTHON) -m amatchsizer sizing $(DESIGN) build/tables $(B)/ldo --variant $(VARIANT)

# the small-signal model against the loop bench, and the closed forms and the load-step
# estimate against ngspice; on a pass the released variant's tables go into the regulator note
proof: $(SIZING) schematic benches
	$(PYTHON) -m amatchsizer proof $(DESIGN) $(SIZING) build/tables $(B)/benches $(B)/netlist/ldo.spice \
		$(B)/proof $(if $(WORKERS),--workers $(WORKERS))
	$(if $(filter $(RELEASED),$(VARIANT)),cp $(B)/proof/report.rst doc/ldo_proof.rst,@echo "make: the proof of $(VARIANT) stays in $(B)/proof/report.rst")

# 300 samples of each case, outside CI; the tests run 40
mc-stage1: $(SIZING)
	$(PYTHON) -m amatchsizer mc-stage1 $(SIZING) $(B)/ldo/mc_stage1 $(if $(WORKERS),--workers $(WORKERS))

# the whole regulator, 300 samples clean and with the pair quartered, outside CI; the tests run 40
mc-long: schematic benches
	$(PYTHON) -m amatchsizer mc-long $(SIZING) signoff/ldo.limits.toml $(B)/benches/mc.spice $(B)/netlist/ldo.spice \
		$(B)/ldo/mc_long $(if $(WORKERS),--workers $(WORKERS))

# the released variant's whole suite; another variant's run takes the tests marked variant,
# which read its sizing and schematic
test: tables sizing benches
	AMATCHSIZER_VARIANT=$(VARIANT) $(PYTHON) -m pytest -q tests $(if $(filter $(RELEASED),$(VARIANT)),,-m "variant or fast_path")

signoff: layout netlist resistor-mismatch schematic benches
	signoff run signoff/ldo.toml -D variant=$(VARIANT)

pending:
	@cat signoff/pending

clean:
	rm -rf build
