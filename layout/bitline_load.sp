* tapram drawn core: read bitline loads at the sense inputs, extracted array
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/tapram_array.spice
.include ../spice/column.spice
.include ../spice/timing.spice
.param vsup=1.8
.temp 25

* SUPPLIES AND PARKED LINES
* Word lines low, write bitlines parked high, precharge off: the array as it stands in a read
* before the selected cells pull.
vdd vdd 0 {vsup}
vss vss 0 0
vzero zero 0 0

* BITLINES UNDER TEST
* Both lines fall to half the supply in 20 ns. A data line falls by about a quarter of the
* supply by the strobe (11 ns here), the replica line to near half (21 ns), the detector's trip.
* The other read bitlines stay at the supply.
vdata rbl0 0 pwl(0 {vsup} 1n {vsup} 21n {0.5*vsup})
vreplica rbl_rep 0 pwl(0 {vsup} 1n {vsup} 21n {0.5*vsup})
vother rest 0 {vsup}
vbare bare 0 pwl(0 {vsup} 1n {vsup} 21n {0.5*vsup})
vbarerep barerep 0 pwl(0 {vsup} 1n {vsup} 21n {0.5*vsup})

xarray zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest rbl_rep vdd vdd vdd vss tapram_array

* SENSE INPUTS
* Column 0 before its strobe (sa_en low), and the timing block with clk low, so that its
* detector stays armed and no strobe fires during the ramp.
xcolumn rbl0 vref zero zero zero zero x q vdd vdd vss tapram_column
vref vref 0 {vsup-0.2}
xtiming zero vdd zero zero zero rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vdd vdd vss tapram_timing

* SENSE INPUTS ALONE
xcolumnalone bare vref zero zero zero zero xa qa vdd vdd vss tapram_column
xtimingalone zero vdd zero zero zero barerep pre_ba rwl_ena wwl_ena sa_ena wphasea rep_xa ur_ena vdd vdd vss tapram_timing

.control
set num_threads=1
tran 10p 22n
meas tran q_data_quarter integ i(vdata) from=1n to=11n
meas tran q_replica_quarter integ i(vreplica) from=1n to=11n
meas tran q_strongarm_quarter integ i(vbare) from=1n to=11n
meas tran q_detector_quarter integ i(vbarerep) from=1n to=11n
meas tran q_data_half integ i(vdata) from=1n to=21n
meas tran q_replica_half integ i(vreplica) from=1n to=21n
meas tran q_strongarm_half integ i(vbare) from=1n to=21n
meas tran q_detector_half integ i(vbarerep) from=1n to=21n
let quarter = 0.25*1.8
let half = 0.5*1.8
let data_quarter_ff = q_data_quarter/quarter*1e15
let replica_quarter_ff = q_replica_quarter/quarter*1e15
let strongarm_quarter_ff = q_strongarm_quarter/quarter*1e15
let detector_quarter_ff = q_detector_quarter/quarter*1e15
let data_half_ff = q_data_half/half*1e15
let replica_half_ff = q_replica_half/half*1e15
let strongarm_half_ff = q_strongarm_half/half*1e15
let detector_half_ff = q_detector_half/half*1e15
print data_quarter_ff replica_quarter_ff strongarm_quarter_ff detector_quarter_ff
print data_half_ff replica_half_ff strongarm_half_ff detector_half_ff
.endc
.end
