tapram power-up: the first write to a row whose replica pair starts at 0 V, then its first read
.param vdd=1.8 vref_drop=0.2
.model tapram_stimulus d_source(input_file="$ROOT/build/stimuli/powerup.vec")
.model tapram_sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.include $ROOT/bench/include/host.spice
.include $ROOT/bench/include/macro_rtl.spice
.include $ROOT/spice/tapram.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/timing.spice
.include $ROOT/spice/header.spice
.include $ROOT/spice/aon.spice

.include $ROOT/bench/include/whole_macro_options.spice

* MACRO
xmacro clk sleep_n addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 we re vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 ready pgood vdd vss tapram_macro

* POWER-UP STATE
* The core's inner nets are named as the extraction names them (xrep15_sna for xrep15.sna), because
* names below an instance of the deck's own are not mapped to the drawn core.
* Every replica pair starts discharged, as after power-up. Row 15 starts at the inverse of the
* word that its first write brings (a5c3), a 0 where the write puts a 1 and a strong 1 elsewhere.
.ic v(xmacro.xcore.xarray.xrep0_sna)=0 v(xmacro.xcore.xarray.xrep0_snb)=0
.ic v(xmacro.xcore.xarray.xrep1_sna)=0 v(xmacro.xcore.xarray.xrep1_snb)=0
.ic v(xmacro.xcore.xarray.xrep2_sna)=0 v(xmacro.xcore.xarray.xrep2_snb)=0
.ic v(xmacro.xcore.xarray.xrep3_sna)=0 v(xmacro.xcore.xarray.xrep3_snb)=0
.ic v(xmacro.xcore.xarray.xrep4_sna)=0 v(xmacro.xcore.xarray.xrep4_snb)=0
.ic v(xmacro.xcore.xarray.xrep5_sna)=0 v(xmacro.xcore.xarray.xrep5_snb)=0
.ic v(xmacro.xcore.xarray.xrep6_sna)=0 v(xmacro.xcore.xarray.xrep6_snb)=0
.ic v(xmacro.xcore.xarray.xrep7_sna)=0 v(xmacro.xcore.xarray.xrep7_snb)=0
.ic v(xmacro.xcore.xarray.xrep8_sna)=0 v(xmacro.xcore.xarray.xrep8_snb)=0
.ic v(xmacro.xcore.xarray.xrep9_sna)=0 v(xmacro.xcore.xarray.xrep9_snb)=0
.ic v(xmacro.xcore.xarray.xrep10_sna)=0 v(xmacro.xcore.xarray.xrep10_snb)=0
.ic v(xmacro.xcore.xarray.xrep11_sna)=0 v(xmacro.xcore.xarray.xrep11_snb)=0
.ic v(xmacro.xcore.xarray.xrep12_sna)=0 v(xmacro.xcore.xarray.xrep12_snb)=0
.ic v(xmacro.xcore.xarray.xrep13_sna)=0 v(xmacro.xcore.xarray.xrep13_snb)=0
.ic v(xmacro.xcore.xarray.xrep14_sna)=0 v(xmacro.xcore.xarray.xrep14_snb)=0
.ic v(xmacro.xcore.xarray.xrep15_sna)=0 v(xmacro.xcore.xarray.xrep15_snb)=0
.ic v(xmacro.xcore.xarray.xc15_0_sn)=0 v(xmacro.xcore.xarray.xc15_1_sn)=0 v(xmacro.xcore.xarray.xc15_2_sn)=1.0 v(xmacro.xcore.xarray.xc15_3_sn)=1.0
.ic v(xmacro.xcore.xarray.xc15_4_sn)=1.0 v(xmacro.xcore.xarray.xc15_5_sn)=1.0 v(xmacro.xcore.xarray.xc15_6_sn)=0 v(xmacro.xcore.xarray.xc15_7_sn)=0
.ic v(xmacro.xcore.xarray.xc15_8_sn)=0 v(xmacro.xcore.xarray.xc15_9_sn)=1.0 v(xmacro.xcore.xarray.xc15_10_sn)=0 v(xmacro.xcore.xarray.xc15_11_sn)=1.0
.ic v(xmacro.xcore.xarray.xc15_12_sn)=1.0 v(xmacro.xcore.xarray.xc15_13_sn)=0 v(xmacro.xcore.xarray.xc15_14_sn)=1.0 v(xmacro.xcore.xarray.xc15_15_sn)=0

.control
set num_threads=1
save v(clk) v(ready) v(sleep_n) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(xmacro.xcore.sa_en) v(xmacro.xcore.rwl15) v(xmacro.xcore.wwl15) v(xmacro.xcore.xarray.xrep15_sna) v(xmacro.xcore.xarray.xrep15_snb) v(xmacro.xcore.xarray.xc15_0_sn)
tran 50p 650n 0 1n
write tapram.raw
rusage elapsed time traniter tranpoints totiter
.endc
.end
