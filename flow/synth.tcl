yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang rtl/sequencer.sv $::env(BLACKBOX) --top tapram_sequencer -G REFRESH_CYCLES=$::env(REFRESH_CYCLES)
yosys hierarchy -top tapram_sequencer
yosys synth -top tapram_sequencer -flatten

# Isolation cells are kept for the always-on edge, never used as logic.
yosys dfflibmap -liberty $::env(LIBERTY) -dont_use *lpflow*
yosys abc -liberty $::env(LIBERTY) -dont_use *lpflow*
yosys opt_clean -purge
yosys tee -o $::env(OUT).stat stat -liberty $::env(LIBERTY)
yosys write_json $::env(OUT).json
yosys write_verilog -noattr $::env(OUT).v
