# Praxel build, benches and tests

BUILD := build
LOGIC := $(BUILD)/logic
RTL := rtl/praxel_logic.sv rtl/praxel_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp

.PHONY: all deps rtl logic-bench sine test unit signoff loop

all: rtl

deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

rtl: $(LOGIC)/praxel_cosim.vvp

$(LOGIC)/praxel_cosim.vvp: $(RTL)
	mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ $(RTL)

# self-checking RTL bench, run by signoff as the bench logic
logic-bench:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/praxel_logic_tb.vvp rtl/praxel_logic.sv tests/logic/praxel_logic_tb.sv
	vvp -n $(LOGIC)/praxel_logic_tb.vvp

# whole circuit at typical with a -3 dBFS sine, and its plot
sine: deps rtl
	signoff sim signoff/praxel.toml sine --corner tt --out $(BUILD)/signoff/sine
	python3 scripts/plot_bitstream.py $(BUILD)/signoff/sine/spec/sine/tt/bits.txt doc/sine_tt.png

loop:
	python3 model/loop.py

unit: deps
	python3 -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
