tapram header start-up into the gated periphery, held idle
.param vdd=1.8 vref_drop=0.2
.include $ROOT/spice/tapram.spice

* SUPPLY, REFERENCE AND ENABLE
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref_source 0 {vdd - vref_drop}
rreference vref_source vref 1k
venable enable_source 0 pwl(0 0 20n 0 20.1n {vdd})
renable enable_source hdr_en 1k

* IDLE INPUTS
* No clock and no access; iso stays high as it does until the sequencer sees pgood.
vlow low_source 0 0
vhigh high_source 0 {vdd}
rlow low_source low 1k
rhigh high_source high 1k

* MACRO
xcore low low low low low low low low low low low low low low low low low low low low low low low low low hdr_en high vref dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 pgood vdd vss tapram_core
cpgood pgood 0 5f
cdout0 dout0 0 20f
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f
cdout8 dout8 0 20f
cdout9 dout9 0 20f
cdout10 dout10 0 20f
cdout11 dout11 0 20f
cdout12 dout12 0 20f
cdout13 dout13 0 20f
cdout14 dout14 0 20f
cdout15 dout15 0 20f

.control
set num_threads=1
save v(vdd) v(hdr_en) v(xcore.vvdd) v(pgood) i(vsupply)
tran 20p 300n 0 200p
write header.raw
rusage elapsed time traniter tranpoints totiter

let half = 0.5 * v(vdd)[0]
let target = 0.97 * v(vdd)[0]
let supply_current = -i(vsupply)
meas tran startup trig v(hdr_en) val=$&half rise=1 targ v(xcore.vvdd) val=$&target rise=1
meas tran pgood_time trig v(hdr_en) val=$&half rise=1 targ v(pgood) val=$&half rise=1
meas tran inrush max supply_current from=20n to=300n
meas tran rail_end find v(xcore.vvdd) at=299n

if rail_end < target
  echo "vvdd ends at $&rail_end V, short of 97 % of vdd: no figure"
else
  let t_startup_ns = startup * 1e9
  let t_pgood_ns = pgood_time * 1e9
  let i_inrush_ma = inrush * 1e3
  print t_startup_ns t_pgood_ns i_inrush_ma
end
.endc
.end
