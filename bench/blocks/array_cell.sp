* tapram array cell: written level of a 1 and the read discharge of one bitline
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/array.spice
.param vsup=1.8
.temp 25

* SUPPLIES
vdd vdd 0 {vsup}
vss vss 0 0

* CELL AND BITLINE
* the bitline carries the planned 18 fF: wire, sense input and 16 drains
xcell wwl wbl rwl rbl vss tapram_cell
XP rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crbl rbl vss 18f

* STIMULUS
* a 10 ns write pulse at vdd, then precharge off and the read word line up at 30 ns
vwwl wwl_s 0 pwl(0 0 1n 0 1.1n {vsup} 11n {vsup} 11.1n 0)
vwbl wbl_s 0 {vsup}
vrwl rwl_s 0 pwl(0 0 30n 0 30.1n {vsup})
vpre pre_b_s 0 pwl(0 0 29.9n 0 30n {vsup})
rwwl wwl_s wwl 1k
rwbl wbl_s wbl 1k
rrwl rwl_s rwl 1k
rpre pre_b_s pre_b 1k

.control
set num_threads=1
save v(xcell.sn) v(rbl) v(rwl) v(vdd)
tran 10p 40n 0 100p
meas tran sn_high find v(xcell.sn) at=29n
meas tran t_rwl when v(rwl)=0.9 rise=1
let quarter = v(vdd)[0]*0.75
meas tran t_quarter when v(rbl)=$&quarter fall=1
let read_ns = (t_quarter - t_rwl)*1e9
print sn_high read_ns
.endc
.end
