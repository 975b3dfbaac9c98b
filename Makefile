# ----------------------------------------------------------------------------
# Makefile  Netlists, logic and benches of the clock generator
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
PYTHON      ?= python3
XSCHEM_HOME := build/xschem-home
LEAVES      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist clean

all: netlist

# ---------------------------------------------------------------- netlists
netlist: $(NETLISTS)

# Many xschem runs in one second need undo in memory, which xschemrc sets.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym) tools/add_wire_load.py
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	$(PYTHON) tools/add_wire_load.py build/xschem/$*.spice $@

clean:
	rm -rf build
