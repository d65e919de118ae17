* tapram write pulse, rep_x and phases of the timing block
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/timing.spice
.include ../../spice/wl_driver.spice
.param vsup=1.8
.temp 25

* SUPPLIES
vdd vdd 0 {vsup}
vvdd vvdd 0 {vsup}
vss vss 0 0

* INPUTS
* no replica discharge here, so the strobe stays off and rbl_rep rests at vvdd
vclk sclk 0 pulse(0 {vsup} 5n 100p 100p 24.9n 50n)
rclk sclk clk 1k
vact sact 0 {vsup}
ract sact act 1k
vone sone 0 {vsup}
rtog sone tog 1k
rdtog sone dtog 1k
ruread sone uread 1k
rrep sone rbl_rep 1k
rdec sone dec7 1k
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

xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing

* LOADS
* word-line drivers as the real next stage with 36 fF on the selected WWL, the
* replica WBL stage, 16 pre-driver inputs on wphase and the precharge row on pre_b
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
cwwl wwl7 vss 36f
xwblrep vdd rep_x vss vss vdd vdd wbl_rep sky130_fd_sc_hd__nand2_2
cwbl wbl_rep vss 60f
cwphase wphase vss 40f
cpre pre_b vss 30f
csa sa_en vss 70f
cur ur_en vss 8f

.control
set num_threads=1
save vvdd clk wwl_en wwl7 rep_x wbl_rep wphase pre_b
tran 10p 110n 0 100p
let half = v(vvdd)[0] / 2
let fails = 0
let tw = -1
meas tran tw trig v(wwl7) val=$&half rise=2 targ v(wwl7) val=$&half fall=2
let t_wwl_en = -1
meas tran t_wwl_en trig v(wwl_en) val=$&half rise=2 targ v(wwl_en) val=$&half fall=2
let t_rep_x = -1
meas tran t_rep_x trig v(rep_x) val=$&half rise=2 targ v(rep_x) val=$&half fall=2
let t_rep_wbl = -1
meas tran t_rep_wbl trig v(wbl_rep) val=$&half fall=2 targ v(wbl_rep) val=$&half rise=2
let t_wphase = -1
meas tran t_wphase trig v(clk) val=$&half fall=2 targ v(wphase) val=$&half rise=2
* wphase must close after the WWL is below 0.2 V (DR2) and before the read phase opens,
* so the write bitlines return to vdd with precharge on
let t_wphase_off = -1
meas tran t_wphase_off trig v(wwl7) val=0.2 fall=1 td=28n targ v(wphase) val=$&half fall=1 td=28n
let t_wphase_early = -1
meas tran t_wphase_early trig v(wphase) val=$&half fall=1 td=28n targ v(clk) val=$&half rise=1 td=28n
let t_pre = -1
meas tran t_pre trig v(clk) val=$&half fall=2 targ v(pre_b) val=$&half fall=2
if tw < 0 or t_wwl_en < 0 or t_rep_x < 0 or t_rep_wbl < 0 or t_wphase < 0 or t_wphase_off < 0 or t_wphase_early < 0 or t_pre < 0
  echo "FAIL: a measure failed"
  let fails = fails + 1
end
* the pulse must close inside the low phase, and rep_x must end well before it
let frac = t_rep_x / t_wwl_en
if t_wwl_en > 24e-9 or frac > 0.5
  echo "FAIL: write pulse $&t_wwl_en s, rep_x fraction $&frac"
  let fails = fails + 1
end
if t_wphase_off < 0.3e-9
  echo "FAIL: wphase closes $&t_wphase_off s after the WWL is at 0.2 V, not 0.3 ns"
  let fails = fails + 1
end
if t_wphase_early < 2e-9
  echo "FAIL: wphase closes $&t_wphase_early s before the read phase, not 2 ns"
  let fails = fails + 1
end
if fails > 0
  echo "RESULT timing_pulse: FAILED"
else
  let tw_ns = tw * 1e9
  echo "RESULT tw_ns = $&tw_ns"
  let t_wwl_en_ns = t_wwl_en * 1e9
  echo "RESULT t_wwl_en_ns = $&t_wwl_en_ns"
  let t_rep_x_ns = t_rep_x * 1e9
  echo "RESULT t_rep_x_ns = $&t_rep_x_ns"
  let t_rep_wbl_ns = t_rep_wbl * 1e9
  echo "RESULT t_rep_wbl_ns = $&t_rep_wbl_ns"
  let t_wphase_ns = t_wphase * 1e9
  echo "RESULT t_wphase_ns = $&t_wphase_ns"
  let t_wphase_off_ns = t_wphase_off * 1e9
  echo "RESULT t_wphase_off_ns = $&t_wphase_off_ns"
  let t_wphase_early_ns = t_wphase_early * 1e9
  echo "RESULT t_wphase_early_ns = $&t_wphase_early_ns"
  let t_pre_ns = t_pre * 1e9
  echo "RESULT t_pre_ns = $&t_pre_ns"
  echo "RESULT rep_x_fraction = $&frac"
end
.endc
.end
