* tapram decoder: decode time and dummy-row margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/decoder.spice
.include ../../spice/wl_driver.spice
.param vsup=1.8
.temp 25

* SUPPLIES
vdd vdd 0 {vsup}
vvdd vvdd 0 {vsup}
vss vss 0 0

* INPUTS
* rows 0, 15, 0, 5, 10, 5 with tog toggling at every change
va0 sa0 0 pwl(0 0 12.0n 0 12.1n {vsup} 22.0n {vsup} 22.1n 0 32.0n 0 32.1n {vsup} 42.0n {vsup} 42.1n 0 52.0n 0 52.1n {vsup})
ra0 sa0 a0 1k
va1 sa1 0 pwl(0 0 12.0n 0 12.1n {vsup} 22.0n {vsup} 22.1n 0 32.0n 0 32.1n 0 42.0n 0 42.1n {vsup} 52.0n {vsup} 52.1n 0)
ra1 sa1 a1 1k
va2 sa2 0 pwl(0 0 12.0n 0 12.1n {vsup} 22.0n {vsup} 22.1n 0 32.0n 0 32.1n {vsup} 42.0n {vsup} 42.1n 0 52.0n 0 52.1n {vsup})
ra2 sa2 a2 1k
va3 sa3 0 pwl(0 0 12.0n 0 12.1n {vsup} 22.0n {vsup} 22.1n 0 32.0n 0 32.1n 0 42.0n 0 42.1n {vsup} 52.0n {vsup} 52.1n 0)
ra3 sa3 a3 1k
vtog stog 0 pwl(0 0 12.0n 0 12.1n {vsup} 22.0n {vsup} 22.1n 0 32.0n 0 32.1n {vsup} 42.0n {vsup} 42.1n 0 52.0n 0 52.1n {vsup})
rtog stog tog 1k
ven sen 0 0
ren sen en 1k

* LOADS
* word-line drivers as the real next stage, and the timing block's dtog latch and XOR
xdec a0 a1 a2 a3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss tapram_decoder
xwl dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 en en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
cdtog dtog vss 4f

.control
set num_threads=1
save vvdd sa0 stog dec0 dec5 dec10 dec15 dtog
tran 5p 62n 0 20p
let half = v(vvdd)[0] / 2
let fails = 0

* DECODE TIMES
let worst = 0
let margin = 1
* transition 1: row 0 to row 15
let tr = -1
let tf = -1
let td = -1
meas tran tr trig v(sa0) val=$&half cross=1 targ v(dec15) val=$&half rise=1
meas tran tf trig v(sa0) val=$&half cross=1 targ v(dec0) val=$&half fall=1
meas tran td trig v(stog) val=$&half cross=1 targ v(dtog) val=$&half cross=1
if tr < 0 or tf < 0 or td < 0
  echo "FAIL: a measure of transition 1 failed"
  let fails = fails + 1
end
let slow = max(tr, tf)
let worst = max(worst, slow)
let margin = min(margin, td - slow)

* transition 2: row 15 to row 0
let tr = -1
let tf = -1
let td = -1
meas tran tr trig v(sa0) val=$&half cross=2 targ v(dec0) val=$&half rise=1
meas tran tf trig v(sa0) val=$&half cross=2 targ v(dec15) val=$&half fall=1
meas tran td trig v(stog) val=$&half cross=2 targ v(dtog) val=$&half cross=2
if tr < 0 or tf < 0 or td < 0
  echo "FAIL: a measure of transition 2 failed"
  let fails = fails + 1
end
let slow = max(tr, tf)
let worst = max(worst, slow)
let margin = min(margin, td - slow)

* transition 3: row 0 to row 5
let tr = -1
let tf = -1
let td = -1
meas tran tr trig v(sa0) val=$&half cross=3 targ v(dec5) val=$&half rise=1
meas tran tf trig v(sa0) val=$&half cross=3 targ v(dec0) val=$&half fall=2
meas tran td trig v(stog) val=$&half cross=3 targ v(dtog) val=$&half cross=3
if tr < 0 or tf < 0 or td < 0
  echo "FAIL: a measure of transition 3 failed"
  let fails = fails + 1
end
let slow = max(tr, tf)
let worst = max(worst, slow)
let margin = min(margin, td - slow)

* transition 4: row 5 to row 10
let tr = -1
let tf = -1
let td = -1
meas tran tr trig v(sa0) val=$&half cross=4 targ v(dec10) val=$&half rise=1
meas tran tf trig v(sa0) val=$&half cross=4 targ v(dec5) val=$&half fall=1
meas tran td trig v(stog) val=$&half cross=4 targ v(dtog) val=$&half cross=4
if tr < 0 or tf < 0 or td < 0
  echo "FAIL: a measure of transition 4 failed"
  let fails = fails + 1
end
let slow = max(tr, tf)
let worst = max(worst, slow)
let margin = min(margin, td - slow)

* transition 5: row 10 to row 5
let tr = -1
let tf = -1
let td = -1
meas tran tr trig v(sa0) val=$&half cross=5 targ v(dec5) val=$&half rise=2
meas tran tf trig v(sa0) val=$&half cross=5 targ v(dec10) val=$&half fall=1
meas tran td trig v(stog) val=$&half cross=5 targ v(dtog) val=$&half cross=5
if tr < 0 or tf < 0 or td < 0
  echo "FAIL: a measure of transition 5 failed"
  let fails = fails + 1
end
let slow = max(tr, tf)
let worst = max(worst, slow)
let margin = min(margin, td - slow)

if fails > 0
  echo "RESULT decoder: FAILED"
else
  let worst_ns = worst * 1e9
  let margin_ns = margin * 1e9
  echo "RESULT t_decode_ns = $&worst_ns"
  echo "RESULT dtog_margin_ns = $&margin_ns"
end
.endc
.end
