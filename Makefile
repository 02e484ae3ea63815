# Praxel build, benches and tests

BUILD := build
LOGIC := $(BUILD)/logic
RTL := rtl/praxel_logic.sv rtl/praxel_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all deps rtl layout extract logic-bench flow sine test unit signoff loop model crossings duty-corners long-sine

all: rtl

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

rtl: $(LOGIC)/praxel_cosim.vvp

$(LOGIC)/praxel_cosim.vvp: $(RTL)
	mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ $(RTL)

# the last integrator's layout; Magic leaves the rppd's EXTBlock out of its GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(BUILD)/layout/last_integrator.gds

$(BUILD)/layout/last_integrator.gds: layout/last_integrator.tcl scripts/extblock.py
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/last_integrator.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	$(PYTHON_EXE) scripts/extblock.py $@ last_integrator

# the extracted netlist that the models configuration simulates, one
# instance for each group of parallel fingers
extract: $(BUILD)/extracted/last_integrator.merged.spice

$(BUILD)/extracted/last_integrator.merged.spice: $(BUILD)/layout/last_integrator.gds cells/last_integrator.spice cells/opamp.spice scripts/merge_fingers.py
	signoff extract signoff/last_integrator.toml last_integrator
	python3 scripts/merge_fingers.py $(BUILD)/extracted/last_integrator.spice $@

# self-checking RTL bench, run by signoff as the bench logic
logic-bench:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/praxel_logic_tb.vvp rtl/praxel_logic.sv tests/logic/praxel_logic_tb.sv
	vvp -n $(LOGIC)/praxel_logic_tb.vvp

# the logic through the stock OpenROAD flow, run by signoff as the bench flow
flow:
	flow/run.sh

# whole circuit at typical with a -3 dBFS sine, and its plot
sine: deps rtl extract
	signoff sim signoff/praxel.toml sine --corner tt --out $(BUILD)/signoff/sine
	python3 scripts/plot_bitstream.py $(BUILD)/signoff/sine/spec/sine/tt/bits.txt doc/sine_tt.png

loop:
	python3 model/loop.py

# ideal figures, or those of PARAMETERS (a JSON file with every field of Parameters)
model:
	python3 model/modulator.py $(PARAMETERS)

# Runs outside CI, each recorded in doc/ with its failures. A run that misses
# or fails is kept in the page, so these targets do not stop on it.
JOBS ?= 4
CROSSINGS := ss_hot_low ff_cold_low ff_cold_high tt_low tt_high ss_fast_passives ff_slow_passives

crossings: rtl extract
	rm -rf $(BUILD)/crossings
	for corner in $(CROSSINGS); do for bench in dc_positive dc_negative loop_last; do \
	  echo "$$bench $$corner"; done; done | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim crossings/outside_ci.toml $$0 --corner $$1 --samples 0 --out $(BUILD)/crossings/$$0-$$1 > /dev/null 2>&1; true'
	python3 scripts/collect_runs.py doc/crossings.md "Crossings of the operating ranges" "make crossings" $(BUILD)/crossings/* \
	  --note "The specification sets the power row at typical, 1.2 V and 27 C, so at the other crossings its figure is printed for information. A stretch row gates nothing."

duty-corners: rtl extract
	rm -rf $(BUILD)/duty
	for corner in slow fast; do for bench in duty_cycle overload; do \
	  echo "$$bench $$corner"; done; done | xargs -P $(JOBS) -L 1 sh -c \
	  'signoff sim crossings/outside_ci.toml $$0 --corner $$1 --samples 0 --out $(BUILD)/duty/$$0-$$1 > /dev/null 2>&1; true'
	python3 scripts/collect_runs.py doc/duty_cycle.md "Duty cycling and overload at slow and fast" "make duty-corners" $(BUILD)/duty/* \
	  --note "In CI these benches run at tt only, so here their rows are judged at slow and fast against the same limits."

unit: deps
	python3 -m pytest -q tests

signoff: rtl layout extract
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# 2048 cycles of a sine at typical, some 100 CPU-minutes
long-sine: rtl extract
	rm -rf $(BUILD)/long_sine
	signoff sim crossings/outside_ci.toml long_sine --corner tt --samples 0 --out $(BUILD)/long_sine/long_sine-tt; true
	python3 scripts/collect_runs.py doc/long_sine.md "Long sine record at typical" "make long-sine" $(BUILD)/long_sine/*
