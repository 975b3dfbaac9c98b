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

.PHONY: all python-packages netlist cosim unit rtl-test synth-check loop loop-long start-check power-up tuning blocks-decks logic-bench model-parameters plots ratios signoff test clean

all: netlist cosim loop

# ---------------------------------------------------------------- python packages
# A package of requirements.txt that the Python can't import is installed in
# build/python, never in the system or the user site. The folder is exported
# on PYTHONPATH, so it reaches the benches that signoff starts as python3.
PACKAGES    := build/python
PACKAGES_OK := $(PACKAGES)/.installed

export PYTHONPATH   := $(abspath $(PACKAGES))$(if $(PYTHONPATH),:$(PYTHONPATH))
export MPLCONFIGDIR := $(abspath build/matplotlib)

python-packages: $(PACKAGES_OK)

$(PACKAGES_OK): requirements.txt tools/python_packages.py
	$(PYTHON) tools/python_packages.py --target $(PACKAGES) requirements.txt
	@mkdir -p $(PACKAGES) && touch $@

# ---------------------------------------------------------------- netlists
netlist: $(NETLISTS)

# Many xschem runs in one second need undo in memory, which xschemrc sets.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym) tools/add_wire_load.py | $(PACKAGES_OK)
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	$(PYTHON) tools/add_wire_load.py build/xschem/$*.spice $@

# ---------------------------------------------------------------- logic
cosim: $(COSIM)

$(COSIM): rtl/integral_path.sv rtl/gain_ladder.sv benches/cosim/integral_path_cosim.sv tools/build_cosim.sh
	bash tools/build_cosim.sh build/cosim

# Every testbench is built from all of rtl/ and the ring model, with its own top.
RTL         := $(wildcard rtl/*.sv)
RTL_TESTS   := integral_path register_block frequency_counter band_search fb_monitor \
               lock_detector gain_ladder startup_sequencer drift_tracker clock_generator_logic
RTL_IMAGES  := $(addprefix build/rtl/,$(addsuffix _tb.vvp,$(RTL_TESTS)))

# The testbenches run side by side (band_search and clock_generator_logic take
# about 110 s and 106 s, the rest under 3 s), each into its own log, which is
# printed in the list's order; any that fails fails the target.
rtl-test: $(RTL_IMAGES)
	@mkdir -p build/rtl/logs; pids=""; \
	for image in $^; do vvp -n $$image > build/rtl/logs/$$(basename $$image .vvp).log 2>&1 & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for image in $^; do echo "== $$image"; cat build/rtl/logs/$$(basename $$image .vvp).log; done; exit $$status

build/rtl/%_tb.vvp: tests/rtl/%_tb.sv tests/rtl/ring_model.sv tests/rtl/case_tasks.svh $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -I tests/rtl -s $*_tb -o $@ $(RTL) tests/rtl/ring_model.sv $<

# Yosys fails on an unresolved module, a multiple driver or a latch.
synth-check: $(RTL) tools/synth_check.ys
	@mkdir -p build/synth
	yosys -q -l build/synth/synth.log -p "read_slang $(RTL); script tools/synth_check.ys"
	@awk '/cells$$/ {print "cells = " $$1; exit}' build/synth/stat.txt

# ---------------------------------------------------------------- measurements
# tests/test_wire_load.py reads the built leaves.
unit: netlist | $(PACKAGES_OK)
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- benches
loop: netlist cosim | $(PACKAGES_OK)
	signoff sim $(CONFIG) loop --corner tt

# Every deck of benches/blocks/ at one corner, with the loop model after them.
CORNER ?= tt
blocks-decks: netlist | $(PACKAGES_OK)
	signoff sim $(CONFIG) blocks --corner $(CORNER)

logic-bench: | $(PACKAGES_OK)
	signoff sim $(CONFIG) logic --corner tt

# The blocks bench at each corner, then the parameter files from its runs. A
# dirty tree is refused, because the files name the commit that was run. A
# missed row does not stop the target, because model_band_table misses against
# the old files whenever the ring has changed; a run that wrote no blocks.json
# does.
model-parameters: netlist cosim | $(PACKAGES_OK)
	git diff --quiet HEAD || { echo "commit first: the parameter files name the commit that was run"; exit 1; }
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) blocks --corner $$corner; \
	  mkdir -p build/parameters/$$corner; \
	  cp build/signoff/clockgen.sim.blocks/spec/blocks/$$corner/blocks.json build/parameters/$$corner/ || exit 1; \
	done
	$(PYTHON) model/parameters/make_parameters.py --commit HEAD build/parameters/{tt,ss,ff}/blocks.json

# The longer transistor run does not fit the CI time, so it is run here and
# its figures are recorded in doc/datasheet.rst.
loop-long: netlist cosim | $(PACKAGES_OK)
	LOOP_LONG=1 signoff sim $(CONFIG) loop --corner $(or $(CORNER),tt)

# The loop deck's start with 2 fF on a new port, at each corner, outside CI.
start-check: netlist cosim | $(PACKAGES_OK)
	@mkdir -p build/start-check
	@status=0; for corner in tt ss ff; do \
		signoff sim signoff/start_check.toml start --corner $$corner --out build/start-check/$$corner \
			> build/start-check/$$corner.log 2>&1; \
		code=$$?; [ $$code = 0 ] || status=1; \
		echo "== start check at $$corner, exit $$code"; \
		cat build/start-check/$$corner/spec/start/$$corner/command.log; \
	done; exit $$status

# The bias and the integral DAC from a supply ramp, at each corner and two
# crossings, three runs at a time, outside CI. Each run's log, exit status and
# CPU time stay beside its folder, and the figures follow in the list's order.
POWER_UP_RUNS := tt ss ff ss_cold ff_hot
POWER_UP_tt      := --corner tt
POWER_UP_ss      := --corner ss
POWER_UP_ff      := --corner ff
POWER_UP_ss_cold := --corner ss --at temp=-40
POWER_UP_ff_hot  := --corner ff --at temp=110 --at vdd=0.735

power-up: netlist | $(PACKAGES_OK)
	@mkdir -p build/power-up
	@$(MAKE) --no-print-directory -j 3 $(addprefix power-up/,$(POWER_UP_RUNS))
	@status=0; for run in $(POWER_UP_RUNS); do \
		code=$$(cat build/power-up/$$run.status); [ $$code = 0 ] || status=1; \
		echo "== power-up $$run ($$(cat build/power-up/$$run.commit)), exit $$code, CPU $$(cat build/power-up/$$run.time) s"; \
		cat build/power-up/$$run/spec/power_up/*/command.log; \
	done; exit $$status

.PHONY: $(addprefix power-up/,$(POWER_UP_RUNS))
$(addprefix power-up/,$(POWER_UP_RUNS)): power-up/%: | $(PACKAGES_OK)
	@git describe --always --dirty --abbrev=7 > build/power-up/$*.commit
	@/usr/bin/time -f "%U %S" -o build/power-up/$*.cpu \
		signoff sim signoff/power_up.toml power_up $(POWER_UP_$*) --out build/power-up/$* -j 1 \
		> build/power-up/$*.log 2>&1; echo $$? > build/power-up/$*.status
	@tail -n 1 build/power-up/$*.cpu | awk '{ printf "%.1f\n", $$1 + $$2 }' > build/power-up/$*.time

tuning: netlist | $(PACKAGES_OK)
	for corner in tt ss ff; do signoff sim $(CONFIG) tuning --corner $$corner || exit 1; done

plots: | $(PACKAGES_OK)
	@test -n "$(COMMIT)" || { echo "make plots needs COMMIT, the commit that the run signed off"; exit 1; }
	$(PYTHON) doc/plots/make_plots.py $(RUN)/spec "sign-off run of $(COMMIT)"

# Output ratios at every corner. RATIOS_CLOCK_GHZ=2.5 runs the ring at 2.5 GHz,
# which CI leaves out for its time; its figures are recorded in doc/datasheet.rst.
RATIOS_CLOCK_GHZ ?= 5
ratios: netlist | $(PACKAGES_OK)
	for corner in tt ss ff; do \
		RATIOS_CLOCK_GHZ=$(RATIOS_CLOCK_GHZ) signoff sim $(CONFIG) ratios --corner $$corner \
			--out build/ratios/$(RATIOS_CLOCK_GHZ)ghz/$$corner || exit 1; \
	done

# The ring at the tt file's lock settings for N = 10 and 20 at -40, 25 and
# 110 C, then model/parameters/temperature.json from the three runs. A dirty
# tree is refused, because the file names the commit that was run.
TEMPERATURE_RUN := build/ring_temperature
.PHONY: ring-temperature
ring-temperature: netlist | $(PACKAGES_OK)
	git diff --quiet HEAD || { echo "commit first: the temperature file names the commit that was run"; exit 1; }
	signoff sim signoff/ring_temperature.toml ring_temperature --corner tt --at temp=-40,25,110 \
		--out $(TEMPERATURE_RUN) -j 1
	$(PYTHON) model/parameters/make_temperature.py --commit HEAD \
		$(TEMPERATURE_RUN)/spec/ring_temperature/*/ring_temperature.json

# capacitance of each band bit at 5 GHz, switch on and off, at every corner
.PHONY: band-capacitor
band-capacitor: netlist | $(PACKAGES_OK)
	for corner in tt ss ff; do \
		signoff sim signoff/band_capacitor.toml band_capacitor --corner $$corner --out build/band_capacitor/$$corner || exit 1; \
	done

# bias seeds and their loop figures at CORNER, without the 64 ring decks
.PHONY: bias-check
bias-check: netlist | $(PACKAGES_OK)
	signoff sim signoff/bias_check.toml bias_check --corner $(CORNER) --out build/bias-check/$(CORNER)

# random jitter estimate at tt alone, and its phase noise plot
.PHONY: noise
noise: netlist | $(PACKAGES_OK)
	signoff sim signoff/noise_design.toml noise --corner tt
	$(PYTHON) doc/plots/phase_noise.py build/signoff/noise_design.sim.noise/spec/noise/tt/noise/phase_noise.json \
		"noise run of $$(git rev-parse --short HEAD)"

# ---------------------------------------------------------------- corner crossings
# Each block's shortest bench at the crossings of the specification's ranges,
# run outside CI. One crossing or bench alone: make crossings CROSSINGS=ss_cold
# BENCHES=duty. make crossings-tuning runs the tuning bench at every crossing
# of supply and temperature with tt, ss and ff transistors, the passives as
# each process's sign-off corner takes them. make crossings-table rebuilds the
# table from the folders present.
CROSSINGS        ?= ss_cold ff_hot_low rc_high rc_low
BENCHES          ?= tuning detector duty blocks
TUNING_CROSSINGS := ss_cold ss_cold_high ss_hot_high ff_cold_low ff_hot_low ff_hot_high \
                    tt_cold_low tt_cold_high tt_hot_low tt_hot_high
# Every crossing sets temp, vdd and cwire, so that rows with their own
# supply or temperature points run at the crossing alone.
CROSSING_ss_cold      := --corner ss --at temp=-40 --at vdd=0.665 --at cwire=1.5e-16
CROSSING_ss_cold_high := --corner ss --at temp=-40 --at vdd=0.735 --at cwire=1.5e-16
CROSSING_ss_hot_high  := --corner ss --at temp=110 --at vdd=0.735 --at cwire=1.5e-16
CROSSING_ff_cold_low  := --corner ff --at temp=-40 --at vdd=0.665 --at cwire=1.5e-16
CROSSING_ff_hot_low   := --corner ff --at temp=110 --at vdd=0.665 --at cwire=1.5e-16
CROSSING_ff_hot_high  := --corner ff --at temp=110 --at vdd=0.735 --at cwire=1.5e-16
CROSSING_tt_cold_low  := --corner tt --at temp=-40 --at vdd=0.665 --at cwire=1.5e-16
CROSSING_tt_cold_high := --corner tt --at temp=-40 --at vdd=0.735 --at cwire=1.5e-16
CROSSING_tt_hot_low   := --corner tt --at temp=110 --at vdd=0.665 --at cwire=1.5e-16
CROSSING_tt_hot_high  := --corner tt --at temp=110 --at vdd=0.735 --at cwire=1.5e-16
CROSSING_rc_high      := --corner tt --at temp=25 --at vdd=0.70 --at res_factor=1.2 --at cap_factor=1.2 --at cwire=1.5e-16
CROSSING_rc_low       := --corner tt --at temp=25 --at vdd=0.70 --at res_factor=0.8 --at cap_factor=0.8 --at cwire=1.5e-16
CROSSING_RUNS    := $(foreach crossing,$(CROSSINGS),$(addprefix crossings/$(crossing)/,$(BENCHES)))
TUNING_RUNS      := $(addprefix crossings/,$(addsuffix /tuning,$(TUNING_CROSSINGS)))
.PHONY: crossings crossings-tuning crossings-table $(sort $(CROSSING_RUNS) $(TUNING_RUNS))
crossings: netlist | $(PACKAGES_OK)
	$(MAKE) -j 4 $(CROSSING_RUNS)
	$(MAKE) crossings-table

crossings-tuning: netlist | $(PACKAGES_OK)
	$(MAKE) -j 4 $(TUNING_RUNS)
	$(MAKE) crossings-table

# A failing run does not stop the others. Its exit status, commit, CPU time
# and log stay beside its folder, because signoff empties the folder first.
$(sort $(CROSSING_RUNS) $(TUNING_RUNS)): crossings/%: | $(PACKAGES_OK)
	@mkdir -p build/crossings/$(dir $*)
	@echo "== $*"
	@rm -f build/crossings/$*.status
	@git describe --always --dirty --abbrev=7 > build/crossings/$*.commit
	@/usr/bin/time -f "%U %S" -o build/crossings/$*.time \
		signoff sim $(CONFIG) $(notdir $*) $(CROSSING_$(patsubst %/,%,$(dir $*))) \
		--out build/crossings/$* -j 1 > build/crossings/$*.log 2>&1; \
		echo $$? > build/crossings/$*.status; \
		echo "== $* exit $$(cat build/crossings/$*.status)"

crossings-table: | $(PACKAGES_OK)
	$(PYTHON) tools/crossings_table.py build/crossings doc/crossings.rst
# ---------------------------------------------------------------- layout of the logic
# The stock ORFS flow in build/flow, on one core, then its layout plot.
.PHONY: flow layout-plot
flow: | $(PACKAGES_OK)
	$(PYTHON) flow/flow.py

layout-plot: | $(PACKAGES_OK)
	$(PYTHON) doc/plots/logic_layout.py build/flow "flow run of $$(git rev-parse --short HEAD)"

# ---------------------------------------------------------------- sign-off
signoff: netlist cosim | $(PACKAGES_OK)
	signoff run $(CONFIG)

# The sign-off starts first, in the background, and the unit tests, logic
# testbenches and synthesis check run beside its first bench points; its log
# is followed from then on. Any of them failing fails the target.
test: netlist cosim | $(PACKAGES_OK)
	@mkdir -p build; status=0; \
	signoff run $(CONFIG) > build/signoff.log 2>&1 & signoff_pid=$$!; \
	$(MAKE) --no-print-directory unit rtl-test synth-check || status=1; \
	echo "== signoff run $(CONFIG)"; tail -n +1 -f --pid=$$signoff_pid build/signoff.log; \
	wait $$signoff_pid || status=1; exit $$status

clean:
	rm -rf build

# ---------------------------------------------------------------- datasheet
# Results tables of the datasheet and README, and the wire study table, from
# one signoff run's folder. The run does not record its commit, so give it.
RUN   ?= build/signoff/clockgen
PLACE ?= a clean-clone .ci/run
.PHONY: datasheet
datasheet:
	@test -n "$(COMMIT)" || { echo "make datasheet needs COMMIT, the commit that the run signed off"; exit 1; }
	$(PYTHON) tools/datasheet_tables.py --run $(RUN) --commit $(COMMIT) --place "$(PLACE)"
	$(PYTHON) tools/wire_study_table.py $(RUN)/spec/values.csv "the sign-off run of commit $(COMMIT)" doc/wire_study.rst
