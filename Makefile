KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    := $(KIT)/spice/sky130_fd_sc_hd.spice
PYTHON   ?= python3
BUILD    := build

# The pattern bench runs a shortened refresh period so that a timed pass falls inside its first 2 us sleep.
SHORT_REFRESH := 64

.PHONY: all rtl synth stimuli tables sizing test sleep-corners clean

all: rtl synth stimuli

# RTL FOR D_COSIM
rtl: $(BUILD)/sequencer.vvp $(BUILD)/sequencer_short_period.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv Makefile
	@mkdir -p $(BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -P tapram_sequencer.REFRESH_CYCLES=300 -s tapram_sequencer \
	  -o $@ $< $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

$(BUILD)/sequencer_short_period.vvp: rtl/sequencer.sv Makefile
	@mkdir -p $(BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -P tapram_sequencer.REFRESH_CYCLES=$(SHORT_REFRESH) -s tapram_sequencer \
	  -o $@ $< $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

# SYNTHESIS TO KIT CELLS
synth: $(BUILD)/sequencer_gates.spice

$(BUILD)/sequencer_gates.json: rtl/sequencer.sv flow/synth.tcl
	@mkdir -p $(BUILD)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) BLACKBOX=$(KIT)/verilog/sky130_fd_sc_hd__blackbox.v REFRESH_CYCLES=300 OUT=$(BUILD)/sequencer_gates \
	  yosys -q -l $(BUILD)/synth.log -c flow/synth.tcl

$(BUILD)/sequencer_gates.spice: $(BUILD)/sequencer_gates.json tapram/netlist.py
	$(PYTHON) -m tapram.netlist $< $@ --library $(CELLS)

# BENCH STIMULI
stimuli: $(BUILD)/stimuli/access.vec

$(BUILD)/stimuli/access.vec: tapram/stimulus.py
	$(PYTHON) -m tapram.stimulus $(BUILD)/stimuli

# TABLES AND SIZING
tables:
	$(PYTHON) -m tapram.tables

sizing:
	for script in tapram/sizing/[a-z]*.py; do $(PYTHON) -m tapram.sizing.$$(basename $$script .py) || exit 1; done

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SLEEP POWER AT EVERY CORNER
# Outside CI: the row is judged at tt, and the datasheet gives the other corners from this run.
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
JOBS    ?= 3

sleep-corners: all
	signoff sim signoff/tapram.toml sleep_power --corner $(CORNERS) -j $(JOBS) --out $(BUILD)/signoff/sleep_corners

clean:
	rm -rf $(BUILD)
