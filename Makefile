# rapid-ports register file

PYTHON_VERSION ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed
ROW_CELLS := rf_bitcell rf_tap
CELLS := $(ROW_CELLS) rf_write_port rf_read_port_a rf_read_port_b rf_slice_8 rf_array_8x8 rf_decoder_8 rf_control rf_8x8
SOURCES := $(shell find src -name '*.py')

# The editable install names this checkout's src by its absolute path, so a copy of the
# project (a planted fault) would import the original. A relative path puts its own first.
export PYTHONPATH := src

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LEFS := $(ROW_CELLS:%=build/lef/%.lef) build/lef/rf_site.lef build/lef/rf_8x8.lef

XSCHEM := xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all venv gds netlist lef verilog views primitives test pytest check-ties check-layout check-fanout check-verilog check-liberty lib check-lib-step signoff release-check pending clean

all: views

views: gds netlist lef verilog primitives

# Primitives alone and as 4x4 arrays, with their schematics
primitives: build/primitives/.stamp

build/primitives/.stamp: $(SOURCES) $(wildcard spice/primitives/*.spice) $(STAMP)
	$(PY) -m rapidports.layout.build build/primitives
	touch $@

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

# The typed-out slice, array, decoder, control and block schematics take in every leaf symbol
build/netlist/rf_slice_8.spice build/netlist/rf_array_8x8.spice build/netlist/rf_decoder_8.spice build/netlist/rf_control.spice build/netlist/rf_8x8.spice: $(wildcard xschem/rf_*.sch xschem/rf_*.sym)

lef: $(LEFS)

build/lef/rf_site.lef: $(SOURCES) $(STAMP)
	$(PY) -m rapidports.regfile.build site build/lef

build/lef/%.lef: $(SOURCES) $(STAMP)
	$(PY) -m rapidports.regfile.build lef build/lef $*

pytest: $(STAMP)
	$(VENV)/bin/pytest -q tests

# Stands in for the LVS of cells with no device, which signoff can't run
DEVICELESS := $(foreach cell,ptap_strip ntap_strip stack_m1 stack_m2 stack_m3,build/primitives/gds/$(cell).gds build/primitives/gds/$(cell)_4x4.gds)

check-ties: build/gds/rf_tap.gds primitives
	$(PY) -m rapidports.layout.ties build/gds/rf_tap.gds
	$(PY) -m rapidports.layout.ties --wiring build/gds/rf_tap.gds $(DEVICELESS)

# Latch-up taps of the block and the slice stack, taps inside every slice outline, and the block's guard ring
check-layout: build/gds/rf_8x8.gds build/gds/rf_array_8x8.gds build/gds/rf_slice_8.gds
	$(PY) -m rapidports.layout.rules --slices 8 --ring build/gds/rf_8x8.gds
	$(PY) -m rapidports.layout.rules --slices 8 build/gds/rf_array_8x8.gds
	$(PY) -m rapidports.layout.rules --slices 1 build/gds/rf_slice_8.gds

# A buffer wherever a net of the decoder or control drives more than five gates
FANOUT_CELLS := rf_decoder_8 rf_control

check-fanout: $(FANOUT_CELLS:%=build/netlist/%.spice) $(STAMP)
	$(foreach cell,$(FANOUT_CELLS),$(PY) -m rapidports.regfile.fanout build/netlist/$(cell).spice $(cell) &&) true

# Each configuration runs in the background beside the others, and its wall and CPU time go to the log,
# beside the CPU time of the reference deck run alone before them.
# The pattern post script writes the buses' samples to build/samples, which check-verilog reads,
# so none of an earlier run's is left.
REFERENCE := benches/stage_delay.sp

signoff: views
	rm -rf build/samples
	$(PY) -m rapidports.timed --reference $(REFERENCE) build/signoff-times.txt signoff/regfile.toml signoff/primitives.toml

# The release bars, with every fault that runs only at a release; the verdict stays FAIL while
# signoff/pending holds a row
# The Liberty of rf_8x8 at the corners of static timing, outside CI: the characteriser and
# the access bench for the late derates, both on the block extracted with wire resistance
# (doc/runs.rst, section Liberty)
LIB_CORNERS := tt,ss_hot,ff_cold
LIB_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- src benches xschem signoff || echo ' with changes not committed')

lib: gds netlist lef
	signoff sim signoff/regfile_characterise.toml characterise --corner $(LIB_CORNERS) --samples 0
	signoff sim signoff/regfile.toml access --corner $(LIB_CORNERS) --samples 0
	$(PY) -m rapidports.views.liberty \
		--run "make lib at commit $(LIB_COMMIT): signoff sim signoff/regfile_characterise.toml characterise --corner $(LIB_CORNERS) --samples 0" \
		--derate-run "make lib at commit $(LIB_COMMIT): signoff sim signoff/regfile.toml access --corner $(LIB_CORNERS) --samples 0"
	$(MAKE) --no-print-directory check-lib-step

# The Liberty's delays and transitions at the grid's lightest point against two read runs at
# tt with steps of at most 5 ps, outside CI (doc/runs.rst, section Liberty)
check-lib-step: gds netlist lef
	signoff sim signoff/regfile_characterise.toml step_check --corner tt --samples 0
	$(PY) -m rapidports.views.step_check --compare

# The committed Liberty against the access bench of the last signoff run and the built views
check-liberty: views
	$(PY) -m rapidports.views.check_liberty

release-check: views
	rm -rf build/samples
	$(PY) -m rapidports.timed --release --reference $(REFERENCE) build/release-times.txt signoff/regfile.toml

# Behavioural Verilog from its template
verilog: build/verilog/rf_8x8.v

build/verilog/rf_8x8.v: src/rapidports/views/templates/rf_8x8.v.j2 $(wildcard lib/rf_8x8__*.lib) $(SOURCES) $(STAMP)
	$(PY) -m rapidports.views.verilog $@

# Icarus runs the pattern files on the Verilog and must sample what the transistor runs of signoff sampled
check-verilog: build/verilog/rf_8x8.v
	$(PY) -m rapidports.views.check_verilog build/verilog/rf_8x8.v build/samples

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: views pytest check-ties check-layout check-fanout signoff check-verilog check-liberty pending

clean:
	rm -rf build
