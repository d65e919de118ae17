* tapram column: sense decision, strobe to q delay, write mux and pre-driver
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/column.spice
.param vsup=1.8 vref_drop=0.2
.temp 25

* SUPPLIES
vdd vdd 0 {vsup}
vvdd vvdd 0 {vsup}
vss vss 0 0

* COLUMN
* rbl carries the planned 18 fF less the sense input; x drives one NAND2 input of the always-on edge
xcol rbl vref sa_en wphase wsel din x q vvdd vdd vss tapram_column
xdecap vref vss tapram_vref_decap
crbl rbl vss 12f
cx x vss 3f

* STIMULUS
* 50 ns cycles: strobe 5 to 25 ns, write phase 25 to 50 ns
* cycle 0 reads 0 to set q, cycle 1 reads 1 and writes back, cycle 2 reads 0 and writes back,
* cycle 3 writes din 1, cycle 4 writes din 0
vrbl rbl_s 0 pwl(0 {vsup} 52n {vsup} 54n {vsup-0.45} 76n {vsup-0.45} 76.1n {vsup} 102n {vsup} 104n {vsup-0.02} 126n {vsup-0.02} 126.1n {vsup})
vsa sa_en_s 0 pulse(0 {vsup} 5n 0.1n 0.1n 19.9n 50n)
vwp wphase_s 0 pulse(0 {vsup} 25n 0.1n 0.1n 24.9n 50n)
vwsel wsel_s 0 pwl(0 0 150n 0 150.1n {vsup})
vdin din_s 0 pwl(0 0 150n 0 150.1n {vsup} 200n {vsup} 200.1n 0)
vref vref_s 0 {vsup-vref_drop}
rrbl rbl_s rbl 1k
rsa sa_en_s sa_en 1k
rwp wphase_s wphase 1k
rwsel wsel_s wsel 1k
rdin din_s din 1k
rref vref_s vref 1k

.control
set num_threads=1
save v(q) v(x) v(sa_en) v(vdd)
tran 10p 250n 0 200p
let half = v(vdd)[0]/2
meas tran t_sa when v(sa_en)=$&half rise=2
meas tran t_q when v(q)=$&half rise=1
meas tran q_one find v(q) at=70n
meas tran x_one find v(x) at=95n
meas tran q_zero find v(q) at=120n
meas tran x_zero find v(x) at=145n
meas tran x_din1 find v(x) at=195n
meas tran x_din0 find v(x) at=245n
meas tran x_idle find v(x) at=170n
let strobe_to_q_ps = (t_q - t_sa)*1e12
print strobe_to_q_ps q_one x_one q_zero x_zero x_din1 x_din0 x_idle
.endc
.end
