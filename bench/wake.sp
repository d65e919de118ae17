tapram wake-up from a fully gated periphery
.param vdd=1.8 vref_drop=0.2
.model tapram_stimulus d_source(input_file="$ROOT/build/stimuli/wake.vec")
.model tapram_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.include $ROOT/bench/include/host.spice
.include $ROOT/bench/include/macro_rtl.spice
.include $ROOT/spice/tapram.spice

.include $ROOT/bench/include/whole_macro_options.spice

* MACRO
xmacro clk sleep_n addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we re vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 ready pgood vdd vss tapram_macro

.control
set num_threads=1
save v(clk) v(ready) v(sleep_n) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.xcore.vvdd) v(xmacro.xcore.wbl_rep) v(xmacro.xcore.wbl0) v(xmacro.xcore.wbl1) v(xmacro.xcore.wbl2) v(xmacro.xcore.wbl3) v(xmacro.xcore.wbl4) v(xmacro.xcore.wbl5) v(xmacro.xcore.wbl6) v(xmacro.xcore.wbl7) v(xmacro.xcore.wbl8) v(xmacro.xcore.wbl9) v(xmacro.xcore.wbl10) v(xmacro.xcore.wbl11) v(xmacro.xcore.wbl12) v(xmacro.xcore.wbl13) v(xmacro.xcore.wbl14) v(xmacro.xcore.wbl15) v(xmacro.hdr_en) v(xmacro.iso)
tran 50p 2200n 0 5n
write tapram.raw
rusage elapsed time traniter tranpoints totiter
.endc
.end
