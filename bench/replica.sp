tapram replica cells of one row rewritten from a 0 on every write pulse
.include $ROOT/spice/timing.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/array.spice
.include $ROOT/spice/aon.spice
.param vdd=1.62

* SUPPLIES
vdd vdd 0 {vdd}
vvdd vvdd 0 {vdd}
vss vss 0 0

* CLOCK AND STATIC INPUTS
* Write pulses start at 30, 80, 130 and 180 ns. dtog never toggles, so no read
* word line opens and only the write phase of row 7 runs.
vclk sclk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
rclk sclk clk 1k
vone sone 0 {vdd}
ract sone act 1k
rtog sone tog 1k
rdtog sone dtog 1k
rdec7 sone dec7 1k
vzero szero 0 0
ruread szero uread 1k
riso szero iso 1k
rzero szero zero 1k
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

* WRITE DATA
* x is the column pre-driver output (wphase & !wdata). Column 0 writes 1, 0, 1, 0
* and column 1 writes 0, 1, 0, 1, so every pulse writes one fresh 1 over a 0.
* Columns 2 to 15 write 1.
vx0 sx0 0 pwl(0 0 80.4n 0 80.5n {vdd} 105.4n {vdd} 105.5n 0 180.4n 0 180.5n {vdd} 205.4n {vdd} 205.5n 0)
rx0 sx0 x0 1k
vx1 sx1 0 pwl(0 0 30.4n 0 30.5n {vdd} 55.4n {vdd} 55.5n 0 130.4n 0 130.5n {vdd} 155.4n {vdd} 155.5n 0)
rx1 sx1 x1 1k

* BLOCKS
xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array
xaon vdd vss iso x0 x1 zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ rep_x wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon

* LOADS
cwphase wphase vss 40f
csa sa_en vss 70f

* STARTING LEVELS
* Replicas of row 7 start at 1.15 V, the fresh 1 that this deck writes at 1.98 V with
* the ss models at 0 C, so after a supply fall to 1.62 V. Both data cells start at 0.
.ic v(xarray.xrep7.sna)=1.15 v(xarray.xrep7.snb)=1.15 v(xarray.xc7_0.sn)=0 v(xarray.xc7_1.sn)=0

.control
set num_threads=1
save vvdd clk wwl7 rep_x wbl_rep wbl0 wbl1 xarray.xrep7.sna xarray.xrep7.snb xarray.xc7_0.sn xarray.xc7_1.sn
tran 10p 205n 0 200p
let half = v(vvdd)[0] / 2
let fails = 0

* LEVELS AFTER EACH PULSE
* sampled 0.5 ns before the next rising edge, long after WWL has closed
let rep1 = -1
meas tran rep1 find v(xarray.xrep7.sna) at=54.5n
let rep2 = -1
meas tran rep2 find v(xarray.xrep7.sna) at=104.5n
let rep3 = -1
meas tran rep3 find v(xarray.xrep7.sna) at=154.5n
let rep4 = -1
meas tran rep4 find v(xarray.xrep7.sna) at=204.5n
let repb4 = -1
meas tran repb4 find v(xarray.xrep7.snb) at=204.5n
let fresh1 = -1
meas tran fresh1 find v(xarray.xc7_0.sn) at=54.5n
let fresh2 = -1
meas tran fresh2 find v(xarray.xc7_1.sn) at=104.5n
let fresh3 = -1
meas tran fresh3 find v(xarray.xc7_0.sn) at=154.5n
let fresh4 = -1
meas tran fresh4 find v(xarray.xc7_1.sn) at=204.5n

* REPLICA 0 PHASE
* lowest replica SN in the first 10 ns of each pulse, below 0 V when written to 0
let low1 = 9
meas tran low1 min v(xarray.xrep7.sna) from=30n to=40n
let low2 = 9
meas tran low2 min v(xarray.xrep7.sna) from=80n to=90n
let low3 = 9
meas tran low3 min v(xarray.xrep7.sna) from=130n to=140n
let low4 = 9
meas tran low4 min v(xarray.xrep7.sna) from=180n to=190n
let tw = -1
meas tran tw trig v(wwl7) val=$&half rise=4 targ v(wwl7) val=$&half fall=4
let t_rep_wbl = -1
meas tran t_rep_wbl trig v(wbl_rep) val=$&half fall=4 targ v(wbl_rep) val=$&half rise=4

if rep1 < 0 or rep2 < 0 or rep3 < 0 or rep4 < 0 or repb4 < 0 or fresh1 < 0 or fresh2 < 0 or fresh3 < 0 or fresh4 < 0
  echo "FAIL: a level measure failed"
  let fails = fails + 1
end
if low1 > 5 or low2 > 5 or low3 > 5 or low4 > 5 or tw < 0 or t_rep_wbl < 0
  echo "FAIL: a pulse measure failed"
  let fails = fails + 1
end

let gap1 = (rep1 - fresh1) * 1e3
let gap2 = (rep2 - fresh2) * 1e3
let gap3 = (rep3 - fresh3) * 1e3
let gap4 = (rep4 - fresh4) * 1e3
let pair = (repb4 - rep4) * 1e3
let growth = gap4 - gap2
let creep = (rep4 - rep1) * 1e3
echo "pulse  replica_sn_v  fresh_1_v  gap_mv  replica_low_v"
echo "1      $&rep1  $&fresh1  $&gap1  $&low1"
echo "2      $&rep2  $&fresh2  $&gap2  $&low2"
echo "3      $&rep3  $&fresh3  $&gap3  $&low3"
echo "4      $&rep4  $&fresh4  $&gap4  $&low4"

* CHECKS
* Each pulse must take the replica below 0.1 V before writing its 1, and the
* replica must end within 20 mV of the fresh 1 without creeping up.
if low1 > 0.1 or low2 > 0.1 or low3 > 0.1 or low4 > 0.1
  echo "FAIL: replica SN not written to 0, lowest $&low1 $&low2 $&low3 $&low4 V"
  let fails = fails + 1
end
if abs(gap4) > 20 or growth > 2
  echo "FAIL: replica $&gap4 mV from the fresh 1, $&growth mV growth from pulse 2 to 4"
  let fails = fails + 1
end

if fails > 0
  echo "replica write: failed, no figure"
else
  let gap = gap1
  if gap2 > gap
    let gap = gap2
  end
  if gap3 > gap
    let gap = gap3
  end
  if gap4 > gap
    let gap = gap4
  end
  echo "replica_gap_mv = $&gap"
  echo "replica_growth_mv = $&growth"
end
.endc
.end
