KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    := $(KIT)/spice/sky130_fd_sc_hd.spice
PYTHON   ?= python3
BUILD    := build

# The pattern bench runs a shortened refresh period so that a timed pass falls inside its first 2 us sleep.
SHORT_REFRESH := 64

.PHONY: all rtl synth stimuli tables sizing crossings test sleep-corners clean

all: rtl synth stimuli layout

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

# DRAWN CORE
.PHONY: layout plot loads

layout: $(BUILD)/layout/tapram_array.gds

$(BUILD)/layout/tapram_array.gds: layout/tapram_array.py
	$(PYTHON) layout/tapram_array.py $@

# The picture is committed, so remake it after a layout change.
plot: $(BUILD)/layout/tapram_array.gds layout/plot.py
	$(PYTHON) layout/plot.py $< doc/tapram_array_layout.png

# Read bitline loads at the sense inputs, on the extracted core at tt
loads: $(BUILD)/layout/tapram_array.gds
	signoff extract signoff/tapram_array.toml
	cd layout && ngspice -b bitline_load.sp

# TABLES AND SIZING
tables:
	$(PYTHON) -m tapram.tables

sizing:
	for script in tapram/sizing/[a-z]*.py; do $(PYTHON) -m tapram.sizing.$$(basename $$script .py) || exit 1; done

# CORNER CROSSINGS
# Each block's own deck at the crossings of the specification's ranges, outside CI. The table
# lands in build/crossings/crossings.md.
crossings: layout
	signoff extract signoff/tapram_array.toml
	$(PYTHON) -m tapram.crossings -j 2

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
