* tapram replica pair read with its mirrored select device named either way round
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vsup=1.8
.temp 25

* The drawn core's extraction names the mirrored select device's storage side as its drain, with
* the drain and source areas following the names. Each pair here discharges a bitline of the
* replica bitline's load from a precharged start, one as the data cells are named and one as
* extracted, so any difference is the model's own drain and source asymmetry.

vdd vdd 0 {vsup}
vss vss 0 0
vrwl srwl 0 pwl(0 0 1n 0 1.1n {vsup})
rrwl srwl rwl 1k

* PAIR AS THE DATA CELLS ARE NAMED
XSA1 mida1 sna vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.0882 as=0.252 pd=1.05 ps=2.28
XSB1 midb1 snb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.0882 as=0.252 pd=1.05 ps=2.28
XRA1 rbl1 rwl mida1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
XRB1 rbl1 rwl midb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
cbl1 rbl1 vss 41.3f

* PAIR AS EXTRACTED
XSA2 mida2 sna vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.0882 as=0.252 pd=1.05 ps=2.28
XSB2 midb2 snb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.6 ad=0.0882 as=0.252 pd=1.05 ps=2.28
XRA2 rbl2 rwl mida2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.0882 pd=1.12 ps=1.05
XRB2 midb2 rwl rbl2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 as=0.1176 pd=1.05 ps=1.12
cbl2 rbl2 vss 41.3f

* storage nodes at a fresh 1 of the corner's supply
vsn sn_source 0 {0.47*vsup}
rsna sn_source sna 1k
rsnb sn_source snb 1k

.ic v(rbl1)={vsup} v(rbl2)={vsup}

.control
set num_threads=1
tran 5p 6n uic
let half = v(vdd)[0] / 2
let t_named = -1
let t_extracted = -1
meas tran t_named trig v(rwl) val=$&half rise=1 targ v(rbl1) val=$&half fall=1
meas tran t_extracted trig v(rwl) val=$&half rise=1 targ v(rbl2) val=$&half fall=1
if t_named < 0 or t_extracted < 0
  echo "FAIL: a bitline did not fall to half the supply"
else
  let t_named_ps = t_named * 1e12
  let t_extracted_ps = t_extracted * 1e12
  let difference_ps = (t_extracted - t_named) * 1e12
  echo "RESULT t_named_ps = $&t_named_ps"
  echo "RESULT t_extracted_ps = $&t_extracted_ps"
  echo "RESULT difference_ps = $&difference_ps"
end
.endc
.end
