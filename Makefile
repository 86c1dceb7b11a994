# ============================================================================
# Makefile  Build, main conversion and checks of alevin-column
# ============================================================================

SHELL      := /bin/bash
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=build/netlist/%.spice)

# ---------------------------------------------------------------- top targets
.PHONY: all netlist
all: netlist

netlist: $(NETLISTS)

# ---------------------------------------------------------------- xschem netlists
# xschem exits 0 even when it writes nothing, so the rule checks the file.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; echo "netlist of $* missing"; exit 1; }
