export DESIGN_NAME     = tapram_sequencer
export DESIGN_NICKNAME = tapram_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TAPRAM_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(TAPRAM_ROOT)/flow/constraint.sdc
export VERILOG_TOP_PARAMS = REFRESH_CYCLES 300

# CORNERS
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# PORT BUFFERS
# The stock port buffer, clkdlybuf4s15_1, rises much slower than it falls at the slow corner, and
# repair only swaps it within its own footprint. A plain buffer lets repair size the row and
# tog drivers to the skew checks.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# The tree is built before the SDC is read again and timing is repaired, in post_cts.tcl.
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TAPRAM_ROOT)/flow/post_cts.tcl
export TAPRAM_SDC             = $(SDC_FILE)
export TAPRAM_SKEW_SDC        = $(TAPRAM_ROOT)/flow/skew.sdc
