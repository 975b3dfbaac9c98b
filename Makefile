# ----------------------------------------------------------------------------
# Makefile  Netlists, logic and benches of the clock generator
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
PYTHON      ?= python3
CONFIG      := signoff/clockgen.toml
XSCHEM_HOME := build/xschem-home
LEAVES      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS    := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
COSIM       := build/cosim/integral_path_cosim.vvp

.PHONY: all netlist cosim unit rtl-test loop loop-long tuning plots signoff test clean

all: netlist cosim loop

# ---------------------------------------------------------------- netlists
netlist: $(NETLISTS)

# Many xschem runs in one second need undo in memory, which xschemrc sets.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym) tools/add_wire_load.py
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	$(PYTHON) tools/add_wire_load.py build/xschem/$*.spice $@

# ---------------------------------------------------------------- logic
cosim: $(COSIM)

$(COSIM): rtl/integral_path.sv rtl/integral_path_cosim.sv tools/build_cosim.sh
	bash tools/build_cosim.sh build/cosim

rtl-test: build/rtl/integral_path_tb.vvp
	vvp -n $<

build/rtl/integral_path_tb.vvp: rtl/integral_path.sv tests/rtl/integral_path_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# ---------------------------------------------------------------- measurements
unit:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- benches
loop: netlist cosim
	signoff sim $(CONFIG) loop --corner tt

# The longer transistor run does not fit the CI time, so it is run here and
# its figures are recorded in doc/datasheet.rst.
loop-long: netlist cosim
	LOOP_LONG=1 signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt)

tuning: netlist
	for corner in tt ss ff; do signoff sim $(CONFIG) tuning --corner $$corner || exit 1; done

plots:
	$(PYTHON) doc/plots/make_plots.py

# ---------------------------------------------------------------- sign-off
signoff: netlist cosim
	signoff run $(CONFIG)

test: unit rtl-test signoff

clean:
	rm -rf build
