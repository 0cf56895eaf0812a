# rapid-ports register file

PYTHON_VERSION ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CELLS := rf_bitcell rf_tap
SOURCES := $(shell find src -name '*.py')

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/rf_site.lef

XSCHEM := xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all venv gds netlist lef views test pytest check-ties signoff pending clean

all: views

views: gds netlist lef

venv: $(STAMP)

$(STAMP): pyproject.toml
	$(PYTHON_VERSION) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

gds: $(GDS)

build/gds/%.gds: $(SOURCES) $(STAMP)
	$(PY) -m rapidports.regfile.build gds build/gds $*

netlist: $(NETLISTS)

# xschem needs its folder under HOME, and several runs that start together race to make it
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $< </dev/null
	test -s $@

lef: $(LEFS)

build/lef/rf_site.lef: $(SOURCES) $(STAMP)
	$(PY) -m rapidports.regfile.build site build/lef

build/lef/%.lef: $(SOURCES) $(STAMP)
	$(PY) -m rapidports.regfile.build lef build/lef $*

pytest: $(STAMP)
	$(VENV)/bin/pytest -q tests

# Stands in for the tap's LVS, which signoff can't run on a cell with no device
check-ties: build/gds/rf_tap.gds
	$(PY) -m rapidports.layout.ties build/gds/rf_tap.gds

# Each configuration runs in the background beside the others, and its wall and CPU time go to the log
signoff: views
	$(PY) -m rapidports.timed build/signoff-times.txt signoff/regfile.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: views pytest check-ties signoff pending

clean:
	rm -rf build
