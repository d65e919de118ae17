* tapram word-line drivers into the array
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/wl_driver.spice
.include ../../spice/array.spice
.param vsup=1.8
.temp 25

* SUPPLIES
vdd vdd 0 {vsup}
vvdd vvdd 0 {vsup}
vss vss 0 0

* INPUTS
* row 7 decoded, the enables pulse as in a cycle
vdec sdec 0 {vsup}
rdec sdec dec7 1k
vzero szero 0 0
rdec0 szero dec0 1k
rdec1 szero dec1 1k
rdec2 szero dec2 1k
rdec3 szero dec3 1k
rdec4 szero dec4 1k
rdec5 szero dec5 1k
rdec6 szero dec6 1k
rdec8 szero dec8 1k
rdec9 szero dec9 1k
rdec10 szero dec10 1k
rdec11 szero dec11 1k
rdec12 szero dec12 1k
rdec13 szero dec13 1k
rdec14 szero dec14 1k
rdec15 szero dec15 1k
vrwl srwl 0 pwl(0 0 2n 0 2.1n {vsup} 8n {vsup} 8.1n 0)
rrwl srwl rwl_en 1k
vwwl swwl 0 pwl(0 0 27n 0 27.1n {vsup} 39n {vsup} 39.1n 0)
rwwl swwl wwl_en 1k
vwbl swbl 0 {vsup}
rwbl0 swbl wbl0 1k
rwbl1 swbl wbl1 1k
rwbl2 swbl wbl2 1k
rwbl3 swbl wbl3 1k
rwbl4 swbl wbl4 1k
rwbl5 swbl wbl5 1k
rwbl6 swbl wbl6 1k
rwbl7 swbl wbl7 1k
rwbl8 swbl wbl8 1k
rwbl9 swbl wbl9 1k
rwbl10 swbl wbl10 1k
rwbl11 swbl wbl11 1k
rwbl12 swbl wbl12 1k
rwbl13 swbl wbl13 1k
rwbl14 swbl wbl14 1k
rwbl15 swbl wbl15 1k
rwblrep swbl wbl_rep 1k
vpre spre 0 {vsup}
rpre spre pre_b 1k

xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array

.control
set num_threads=1
save vvdd rwl_en wwl_en rwl7 wwl7 rwl6 wwl6
tran 5p 45n 0 20p
let half = v(vvdd)[0] / 2
let lo = v(vvdd)[0] * 0.1
let hi = v(vvdd)[0] * 0.9
let fails = 0
let t_rwl_on = -1
meas tran t_rwl_on trig v(rwl_en) val=$&half rise=1 targ v(rwl7) val=$&half rise=1
let t_rwl_off = -1
meas tran t_rwl_off trig v(rwl_en) val=$&half fall=1 targ v(rwl7) val=$&half fall=1
let tr_rwl = -1
meas tran tr_rwl trig v(rwl7) val=$&lo rise=1 targ v(rwl7) val=$&hi rise=1
let t_wwl_on = -1
meas tran t_wwl_on trig v(wwl_en) val=$&half rise=1 targ v(wwl7) val=$&half rise=1
let t_wwl_off = -1
meas tran t_wwl_off trig v(wwl_en) val=$&half fall=1 targ v(wwl7) val=$&half fall=1
let tr_wwl = -1
meas tran tr_wwl trig v(wwl7) val=$&lo rise=1 targ v(wwl7) val=$&hi rise=1
let tf_wwl = -1
meas tran tf_wwl trig v(wwl7) val=$&hi fall=1 targ v(wwl7) val=$&lo fall=1
let other = -1
meas tran other max v(wwl6) from=0 to=45n
let otherr = -1
meas tran otherr max v(rwl6) from=0 to=45n
if t_rwl_on < 0 or t_rwl_off < 0 or tr_rwl < 0 or t_wwl_on < 0 or t_wwl_off < 0 or tr_wwl < 0 or tf_wwl < 0 or other < 0 or otherr < 0
  echo "FAIL: a measure failed"
  let fails = fails + 1
end
if other > 0.1 or otherr > 0.1
  echo "FAIL: an unselected word line rose"
  let fails = fails + 1
end
if fails > 0
  echo "RESULT wl_driver: FAILED"
else
  let t_rwl_on_ps = t_rwl_on * 1e12
  echo "RESULT t_rwl_on_ps = $&t_rwl_on_ps"
  let t_rwl_off_ps = t_rwl_off * 1e12
  echo "RESULT t_rwl_off_ps = $&t_rwl_off_ps"
  let tr_rwl_ps = tr_rwl * 1e12
  echo "RESULT tr_rwl_ps = $&tr_rwl_ps"
  let t_wwl_on_ps = t_wwl_on * 1e12
  echo "RESULT t_wwl_on_ps = $&t_wwl_on_ps"
  let t_wwl_off_ps = t_wwl_off * 1e12
  echo "RESULT t_wwl_off_ps = $&t_wwl_off_ps"
  let tr_wwl_ps = tr_wwl * 1e12
  echo "RESULT tr_wwl_ps = $&tr_wwl_ps"
  let tf_wwl_ps = tf_wwl * 1e12
  echo "RESULT tf_wwl_ps = $&tf_wwl_ps"
  echo "RESULT unselected_wwl_v = $&other"
  echo "RESULT unselected_rwl_v = $&otherr"
end
.endc
.end
