tapram active power: one swap a cycle in round-robin, synthesized sequencer at transistor level
.param vdd=1.8 vref_drop=0.2
.model tapram_stimulus d_source(input_file="$ROOT/build/stimuli/active_power.vec")
.model tapram_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.include $ROOT/bench/include/host.spice
.include $ROOT/bench/include/macro_rtl.spice
.include $ROOT/bench/include/sequencer_shadow.spice
.include $ROOT/spice/tapram.spice

.include $ROOT/bench/include/whole_macro_options.spice

* MACRO
xmacro clk sleep_n addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we re vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 ready pgood vdd vss tapram_macro

* SYNTHESIZED SEQUENCER
vsequencer vdd vdd_sequencer 0
xshadow clk sleep_n addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we re pgood vdd_sequencer vss tapram_sequencer_shadow

.control
set num_threads=1
save v(clk) v(ready) v(sleep_n) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vsupply) i(vsequencer)
tran 50p 1950n 0 2n
write tapram.raw
rusage elapsed time traniter tranpoints totiter
.endc
.end
