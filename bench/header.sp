tapram header start-up into the gated periphery

* The load is the estimate of bench/blocks/header_load.sp until the top netlist lands.
* With tapram_core, the header sits inside it: replace the two lines under LOAD with the core,
* held idle (clk, act, uread low, iso high), and probe v(xcore.vvdd).
.include ../spice/header.spice
.include blocks/header_load.sp

* SUPPLY AND INPUT
VDD vdd 0 {vdd}
VSS vss 0 0
VEN en_src 0 pwl(0 0 20n 0 20.1n {vdd})
REN en_src hdr_en 1k

* HEADER AND LOAD
XHDR hdr_en vvdd pgood vdd vss tapram_header
XLOAD vvdd vdd vss tapram_header_load
CPG pgood vss 5f

.control
set num_threads=1
save v(hdr_en) v(vvdd) v(pgood) v(vdd) i(VDD)
tran 20p 200n 0 200p

let vsupply = v(vdd)[0]
let v_half = 0.5 * vsupply
let v_target = 0.97 * vsupply
let i_supply = -i(VDD)
meas tran startup trig v(hdr_en) val=$&v_half rise=1 targ v(vvdd) val=$&v_target rise=1
meas tran pgood_time trig v(hdr_en) val=$&v_half rise=1 targ v(pgood) val=$&v_half rise=1
meas tran inrush max i_supply from=19n to=200n
meas tran vvdd_end find v(vvdd) at=199n

let t_startup_ns = startup * 1e9
let t_pgood_ns = pgood_time * 1e9
let i_inrush_ma = inrush * 1e3
if vvdd_end < v_target
  echo "FAILED vvdd ends at $&vvdd_end V"
else
  echo "t_startup_ns = $&t_startup_ns"
  echo "i_inrush_ma = $&i_inrush_ma"
  echo "t_pgood_ns = $&t_pgood_ns"
end
.endc
.end
