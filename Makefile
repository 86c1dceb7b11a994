# ============================================================================
# Makefile  Build, main conversion and checks of alevin-column
# ============================================================================

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VLNGGEN    := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
LEVELS     := $(basename $(notdir $(wildcard benches/levels/*.csv)))
STIMULI    := $(LEVELS:%=build/stim/%.sp)
RTL        := rtl/column_pkg.sv rtl/column_seq.sv rtl/column_digital.sv rtl/column_ctrl.sv \
              rtl/column_ctrl_cosim.sv
CONTROL    := build/rtl/column_ctrl.so
LAYOUTS    := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
PICTURES   := $(LAYOUTS:build/layout/%.gds=doc/%.png)
CONFIGS    := $(wildcard signoff/*.toml)

# ---------------------------------------------------------------- top targets
.PHONY: all build netlist layout pictures conversion sweeps psr_tone psr_column crossings flow check test signoff pending clean
all: conversion

build: $(NETLISTS) $(STIMULI) $(CONTROL) $(LAYOUTS)

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# the committed pictures of the drawn blocks
pictures: $(PICTURES)

# dark and full scale at gain 8 through the whole column at typical
conversion: build
	signoff sim benches/conversion.toml one --corner tt

# whole-column sweeps outside CI, about an hour of CPU
sweeps: build
	signoff run benches/sweeps.toml

# VDD tone over 16 rows in the code spectrum, outside CI, one corner at a time
# with its four decks side by side
psr_tone: build
	@status=0; signoff run -j 1 benches/tone.toml || status=1; \
	python3 scripts/bench_times.py build/signoff/tone || status=1; \
	exit $$status

# frozen supply deck against two whole-column rows at S1, outside CI, one corner
# at a time with its two decks side by side
psr_column: build
	@status=0; signoff run -j 1 benches/psr_column.toml || status=1; \
	python3 scripts/bench_times.py build/signoff/psr_column || status=1; \
	exit $$status

# shortest block benches at the crossing corners, outside CI, two simulations at a time
crossings: build
	@status=0; signoff run -j 2 benches/crossings.toml || status=1; \
	python3 scripts/bench_times.py build/signoff/crossings || status=1; \
	exit $$status

# stock ORFS flow of the control, which signoff also runs as the bench flow
flow:
	bash flow/run.sh

# The pending list is printed whatever the verdict.
check: build test
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

test:
	python3 -m pytest -q -rxX tests

# Each configuration's bench wall times follow its verdict.
signoff: build
	@status=0; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  echo "== bench wall times of $$name"; \
	  python3 scripts/bench_times.py build/signoff/$$name || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# ---------------------------------------------------------------- xschem netlists
# xschem exits 0 even when it writes nothing, so the rule checks the file.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "netlist of $* missing"; exit 1; }

# ---------------------------------------------------------------- layouts
# Magic exits 0 after a Tcl error, so the rule checks for the GDS and Magic's DRC count.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1
	@grep -q '^DRC 0$$' $(@D)/$*.log && test -f $@ || { cat $(@D)/$*.log; echo "layout of $* missing or not clean"; exit 1; }

# The array's many tracks need a smaller picture to stay under the script's size limit.
doc/caparray.png: PICTURE_SIZE := --size 1200

doc/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $(PICTURE_SIZE) $< $@

# ---------------------------------------------------------------- bench stimulus
build/stim/%.sp: benches/levels/%.csv scripts/stimulus.py
	@mkdir -p $(@D)
	python3 scripts/stimulus.py $< $@

# ---------------------------------------------------------------- control for d_cosim
# vlnggen names its library after the first .v file, and there is none.
$(CONTROL): $(RTL)
	@rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	cd build/rtl/verilator && ngspice -b -- $(VLNGGEN) --top-module column_ctrl_cosim -Wno-fatal \
	  $(abspath $(RTL)) >build.log 2>&1 || { cat build.log; exit 1; }
	@test -f build/rtl/verilator/.so || { cat build/rtl/verilator/build.log; echo "control library missing"; exit 1; }
	mv build/rtl/verilator/.so $@
