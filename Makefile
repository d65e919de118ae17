KIT      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    := $(KIT)/spice/sky130_fd_sc_hd.spice
PYTHON   ?= python3
BUILD    := build

# The pattern bench runs a shortened refresh period so that a timed pass falls inside its first 2 us sleep.
SHORT_REFRESH := 64

.PHONY: all rtl synth stimuli tables sizing crossings test sleep-corners model-records clean

all: rtl synth stimuli layout

# RTL FOR D_COSIM
rtl: $(BUILD)/sequencer.vvp $(BUILD)/sequencer_short_period.vvp

COSIM := bench/include/sequencer_cosim.sv rtl/sequencer.sv

$(BUILD)/sequencer.vvp: $(COSIM) Makefile
	@mkdir -p $(BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -P tapram_sequencer_cosim.REFRESH_CYCLES=300 -s tapram_sequencer_cosim \
	  -o $@ $(COSIM) $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

$(BUILD)/sequencer_short_period.vvp: $(COSIM) Makefile
	@mkdir -p $(BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -P tapram_sequencer_cosim.REFRESH_CYCLES=$(SHORT_REFRESH) -s tapram_sequencer_cosim \
	  -o $@ $(COSIM) $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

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

# SKEW SWEEP
# Outside CI: the read of rows 7 and 15 with tog moved against the row bits from -1 to +1 ns at
# tt, ff_hot and sf_cold, and with the core's clk late by 0 to 2 ns at ff_hot, on the extracted
# core. The tables land in build/skew/ (design note "Read enable against sequencer skew").
.PHONY: skew-sweep
skew-sweep: layout
	signoff extract signoff/tapram_array.toml
	$(PYTHON) -m tapram.skew --sweep tog -j 3
	$(PYTHON) -m tapram.skew --sweep clk -j 3

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SLEEP POWER AT EVERY CORNER
# Outside CI: the row is judged at tt, and the datasheet gives the other corners from this run.
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
JOBS    ?= 3

sleep-corners: all
	signoff sim signoff/tapram.toml sleep_power --corner $(CORNERS) -j $(JOBS) --out $(BUILD)/signoff/sleep_corners

# MARGIN AT THE CROSSINGS
# Outside CI: the margin bench at every corner and at the crossings that signoff sim reaches, in
# both brackets of the 1, and 30 samples of the own-write bracket where the strobe comes earliest
# or the 1 is weakest. R and C follow the named corner at a crossing. A signoff sim that fails still
# lets the others run, and the summary then fails on its missing figures. The table lands in
# build/margin_crossings/summary.md (design note "Read margin bracket of the 1").
MARGIN_RUNS := $(BUILD)/margin_crossings
MARGIN_SIM  := signoff sim signoff/tapram.toml margin -j $(JOBS)
margin_run   = -$(MARGIN_SIM) --at own_write_replica=$(1) $(3) --out $(MARGIN_RUNS)/$(2)
COLD_PAIR   := fs_hot,ff_hot

.PHONY: margin-crossings margin-crossings-nominal margin-crossings-sampled

margin-crossings: margin-crossings-nominal margin-crossings-sampled
	$(PYTHON) -m tapram.margin_summary $(MARGIN_RUNS)/nominal_*/ $(MARGIN_RUNS)/sampled_*/ --limit 50 --out $(MARGIN_RUNS)/summary.md

margin-crossings-nominal: layout
	$(call margin_run,0,nominal_present_corners,--samples 0 --corner $(CORNERS))
	$(call margin_run,0,nominal_present_0c,--samples 0 --corner $(COLD_PAIR) --at temp=0)
	$(call margin_run,0,nominal_present_sf_70c,--samples 0 --corner sf_cold --at temp=70)
	$(call margin_run,0,nominal_present_ff_1v62,--samples 0 --corner ff_hot --at vdd=1.62)
	$(call margin_run,1,nominal_own_corners,--samples 0 --corner $(CORNERS))
	$(call margin_run,1,nominal_own_0c,--samples 0 --corner $(COLD_PAIR) --at temp=0)
	$(call margin_run,1,nominal_own_sf_70c,--samples 0 --corner sf_cold --at temp=70)
	$(call margin_run,1,nominal_own_ff_1v62,--samples 0 --corner ff_hot --at vdd=1.62)
	$(PYTHON) -m tapram.margin_summary $(MARGIN_RUNS)/nominal_*/ --limit 50 --out $(MARGIN_RUNS)/nominal.md

margin-crossings-sampled: layout
	$(call margin_run,1,sampled_own_fs_hot,--corner fs_hot)
	$(call margin_run,1,sampled_own_fs_0c,--corner fs_hot --at temp=0)
	$(call margin_run,1,sampled_own_sf_cold,--corner sf_cold)
	$(call margin_run,1,sampled_own_ff_1v62,--corner ff_hot --at vdd=1.62)

# DATASHEET PLOTS
# From the values of a signoff run of both configurations (set DATASHEET_RUN to another build
# folder), the header bench at tt and ss_cold, and the model's droop records.
DATASHEET_RUN ?= $(BUILD)
HEADER_RUNS   := $(BUILD)/signoff/datasheet/spec/header

.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) -m tapram.plots access $(DATASHEET_RUN)/signoff/tapram/spec/values.csv $(DATASHEET_RUN)/signoff/tapram_array/spec/values.csv \
	  --label "core extracted, other blocks schematic" --label "core and dout kit cells extracted" --png doc/access_vs_corner.png
	signoff sim signoff/tapram.toml header --corner tt,ss_cold -j 1 --out $(BUILD)/signoff/datasheet
	$(PYTHON) -m tapram.plots header $(HEADER_RUNS)/tt $(HEADER_RUNS)/ss_cold --png doc/header_startup.png
	$(MAKE) model-records
	$(PYTHON) -m tapram.plots droop $(BUILD)/model --png doc/droop_vs_time.png

# MODEL RECORDS
# Outside CI: the model fitted at tt by its own bench gives the storage droop at 0, 25 and 70 C,
# retention from 0 to 70 C and a 200 us sleep with its timed passes, into build/model/.
model-records: all
	signoff sim signoff/tapram.toml model --corner tt --out $(BUILD)/signoff/model_records
	$(PYTHON) -m tapram.model_records $(BUILD)/signoff/model_records/spec/model/tt/model_parameters.txt $(BUILD)/model

clean:
	rm -rf $(BUILD)
