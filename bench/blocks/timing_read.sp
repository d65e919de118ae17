* tapram timing, decoder and word-line drivers on the real array and columns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/decoder.spice
.include ../../spice/wl_driver.spice
.include ../../spice/timing.spice
.include ../../spice/array.spice
.include ../../spice/column.spice
.param vsup=1.8
.temp 25
.options klu

* SUPPLIES
* vvdd comes from a source here, standing in for the header
vdd vdd 0 {vsup}
vvdd vvdd 0 {vsup}
vss vss 0 0

* CLOCK AND SEQUENCER OUTPUTS
* Rising edges at 5, 55, 105 and 155 ns. The sequencer outputs change 0.4 ns after
* each edge. Cycles: write row 7, write row 15, read row 7, read row 15.
vclk sclk 0 pulse(0 {vsup} 5n 100p 100p 24.9n 50n)
rclk sclk clk 1k
vrow0 srow0 0 pwl(0 {vsup} 5.4n {vsup} 5.5n {vsup} 55.4n {vsup} 55.5n {vsup} 105.4n {vsup} 105.5n {vsup} 155.4n {vsup} 155.5n {vsup})
rrow0 srow0 row0 1k
vrow1 srow1 0 pwl(0 {vsup} 5.4n {vsup} 5.5n {vsup} 55.4n {vsup} 55.5n {vsup} 105.4n {vsup} 105.5n {vsup} 155.4n {vsup} 155.5n {vsup})
rrow1 srow1 row1 1k
vrow2 srow2 0 pwl(0 {vsup} 5.4n {vsup} 5.5n {vsup} 55.4n {vsup} 55.5n {vsup} 105.4n {vsup} 105.5n {vsup} 155.4n {vsup} 155.5n {vsup})
rrow2 srow2 row2 1k
vrow3 srow3 0 pwl(0 {vsup} 5.4n {vsup} 5.5n 0 55.4n 0 55.5n {vsup} 105.4n {vsup} 105.5n 0 155.4n 0 155.5n {vsup})
rrow3 srow3 row3 1k
vtog stog 0 pwl(0 0 5.4n 0 5.5n {vsup} 55.4n {vsup} 55.5n 0 105.4n 0 105.5n {vsup} 155.4n {vsup} 155.5n 0)
rtog stog tog 1k
vact sact 0 {vsup}
ract sact act 1k
vwsel swsel 0 pwl(0 {vsup} 5.4n {vsup} 5.5n {vsup} 55.4n {vsup} 55.5n {vsup} 105.4n {vsup} 105.5n 0 155.4n 0 155.5n 0)
rwsel swsel wsel 1k
vuread suread 0 pwl(0 0 5.4n 0 5.5n 0 55.4n 0 55.5n 0 105.4n 0 105.5n {vsup} 155.4n {vsup} 155.5n {vsup})
ruread suread uread 1k
vdina sdina 0 pwl(0 0 5.4n 0 5.5n {vsup} 55.4n {vsup} 55.5n 0 105.4n 0 105.5n 0 155.4n 0 155.5n 0)
vdinb sdinb 0 pwl(0 0 5.4n 0 5.5n 0 55.4n 0 55.5n {vsup} 105.4n {vsup} 105.5n {vsup} 155.4n {vsup} 155.5n {vsup})
rdin0 sdinb din0 1k
rdin1 sdina din1 1k
rdin2 sdinb din2 1k
rdin3 sdina din3 1k
rdin4 sdinb din4 1k
rdin5 sdina din5 1k
rdin6 sdinb din6 1k
rdin7 sdina din7 1k
rdin8 sdinb din8 1k
rdin9 sdina din9 1k
rdin10 sdinb din10 1k
rdin11 sdina din11 1k
rdin12 sdinb din12 1k
rdin13 sdina din13 1k
rdin14 sdinb din14 1k
rdin15 sdina din15 1k
vvref svref 0 {vsup-0.2}
rvref svref vref 1k
xdecap vref vss tapram_vref_decap

* BLOCKS UNDER TEST
xdecoder row0 row1 row2 row3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss tapram_decoder
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing

* LOADS
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array
* The strobe runs along the 16 columns on metal 1 (3.2 ohm and 0.7 fF a 3.5 um pitch),
* from 20 um away, so the skew across the columns shows here.
rsa sa_en sae_in 18
csa sa_en vss 4f
rsa0 sae_in sae0 3.2
csa0 sae0 vss 0.7f
xcolumn0 rbl0 vref sae0 wphase wsel din0 x0 q0 vvdd vdd vss tapram_column
rsa1 sae0 sae1 3.2
csa1 sae1 vss 0.7f
xcolumn1 rbl1 vref sae1 wphase wsel din1 x1 q1 vvdd vdd vss tapram_column
rsa2 sae1 sae2 3.2
csa2 sae2 vss 0.7f
xcolumn2 rbl2 vref sae2 wphase wsel din2 x2 q2 vvdd vdd vss tapram_column
rsa3 sae2 sae3 3.2
csa3 sae3 vss 0.7f
xcolumn3 rbl3 vref sae3 wphase wsel din3 x3 q3 vvdd vdd vss tapram_column
rsa4 sae3 sae4 3.2
csa4 sae4 vss 0.7f
xcolumn4 rbl4 vref sae4 wphase wsel din4 x4 q4 vvdd vdd vss tapram_column
rsa5 sae4 sae5 3.2
csa5 sae5 vss 0.7f
xcolumn5 rbl5 vref sae5 wphase wsel din5 x5 q5 vvdd vdd vss tapram_column
rsa6 sae5 sae6 3.2
csa6 sae6 vss 0.7f
xcolumn6 rbl6 vref sae6 wphase wsel din6 x6 q6 vvdd vdd vss tapram_column
rsa7 sae6 sae7 3.2
csa7 sae7 vss 0.7f
xcolumn7 rbl7 vref sae7 wphase wsel din7 x7 q7 vvdd vdd vss tapram_column
rsa8 sae7 sae8 3.2
csa8 sae8 vss 0.7f
xcolumn8 rbl8 vref sae8 wphase wsel din8 x8 q8 vvdd vdd vss tapram_column
rsa9 sae8 sae9 3.2
csa9 sae9 vss 0.7f
xcolumn9 rbl9 vref sae9 wphase wsel din9 x9 q9 vvdd vdd vss tapram_column
rsa10 sae9 sae10 3.2
csa10 sae10 vss 0.7f
xcolumn10 rbl10 vref sae10 wphase wsel din10 x10 q10 vvdd vdd vss tapram_column
rsa11 sae10 sae11 3.2
csa11 sae11 vss 0.7f
xcolumn11 rbl11 vref sae11 wphase wsel din11 x11 q11 vvdd vdd vss tapram_column
rsa12 sae11 sae12 3.2
csa12 sae12 vss 0.7f
xcolumn12 rbl12 vref sae12 wphase wsel din12 x12 q12 vvdd vdd vss tapram_column
rsa13 sae12 sae13 3.2
csa13 sae13 vss 0.7f
xcolumn13 rbl13 vref sae13 wphase wsel din13 x13 q13 vvdd vdd vss tapram_column
rsa14 sae13 sae14 3.2
csa14 sae14 vss 0.7f
xcolumn14 rbl14 vref sae14 wphase wsel din14 x14 q14 vvdd vdd vss tapram_column
rsa15 sae14 sae15 3.2
csa15 sae15 vss 0.7f
xcolumn15 rbl15 vref sae15 wphase wsel din15 x15 q15 vvdd vdd vss tapram_column
* always-on NAND2 last stages, iso_b high
xwbl0 vdd x0 vss vss vdd vdd wbl0 sky130_fd_sc_hd__nand2_2
xwbl1 vdd x1 vss vss vdd vdd wbl1 sky130_fd_sc_hd__nand2_2
xwbl2 vdd x2 vss vss vdd vdd wbl2 sky130_fd_sc_hd__nand2_2
xwbl3 vdd x3 vss vss vdd vdd wbl3 sky130_fd_sc_hd__nand2_2
xwbl4 vdd x4 vss vss vdd vdd wbl4 sky130_fd_sc_hd__nand2_2
xwbl5 vdd x5 vss vss vdd vdd wbl5 sky130_fd_sc_hd__nand2_2
xwbl6 vdd x6 vss vss vdd vdd wbl6 sky130_fd_sc_hd__nand2_2
xwbl7 vdd x7 vss vss vdd vdd wbl7 sky130_fd_sc_hd__nand2_2
xwbl8 vdd x8 vss vss vdd vdd wbl8 sky130_fd_sc_hd__nand2_2
xwbl9 vdd x9 vss vss vdd vdd wbl9 sky130_fd_sc_hd__nand2_2
xwbl10 vdd x10 vss vss vdd vdd wbl10 sky130_fd_sc_hd__nand2_2
xwbl11 vdd x11 vss vss vdd vdd wbl11 sky130_fd_sc_hd__nand2_2
xwbl12 vdd x12 vss vss vdd vdd wbl12 sky130_fd_sc_hd__nand2_2
xwbl13 vdd x13 vss vss vdd vdd wbl13 sky130_fd_sc_hd__nand2_2
xwbl14 vdd x14 vss vss vdd vdd wbl14 sky130_fd_sc_hd__nand2_2
xwbl15 vdd x15 vss vss vdd vdd wbl15 sky130_fd_sc_hd__nand2_2
xwblrep vdd rep_x vss vss vdd vdd wbl_rep sky130_fd_sc_hd__nand2_2
* isolation cell input on ur_en
xuriso ur_en vss vss vdd vdd ur_iso sky130_fd_sc_hd__inv_1
cur ur_en vss 5f

.control
set num_threads=1
save vvdd clk tog dtog rbl_rep xtiming.det pre_b rwl_en wwl_en sa_en sae0 sae15 wphase rep_x ur_en rwl7 rwl15 wwl7 wwl15 wbl_rep rbl0 rbl1 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 10p 200n 0 100p
let half = v(vvdd)[0] / 2
let low = 0.2
let fails = 0

let high = v(vvdd)[0] * 0.9
let t_dtog = -1
meas tran t_dtog trig v(clk) val=$&half rise=3 targ v(dtog) val=$&half cross=1 td=105n
let t_rwl_en = -1
meas tran t_rwl_en trig v(clk) val=$&half rise=3 targ v(rwl_en) val=$&half rise=1 td=105n
let t_rwl = -1
meas tran t_rwl trig v(clk) val=$&half rise=3 targ v(rwl7) val=$&half rise=1 td=105n
let t_rwl_b = -1
meas tran t_rwl_b trig v(clk) val=$&half rise=4 targ v(rwl15) val=$&half rise=1 td=155n
let t_sa = -1
meas tran t_sa trig v(clk) val=$&half rise=3 targ v(sae0) val=$&half rise=1 td=105n
let t_sa_b = -1
meas tran t_sa_b trig v(clk) val=$&half rise=4 targ v(sae0) val=$&half rise=1 td=155n
let skew_sa = -1
meas tran skew_sa trig v(sae0) val=$&half rise=1 td=105n targ v(sae15) val=$&half rise=1 td=105n
let t_rwl_off = -1
meas tran t_rwl_off trig v(sae0) val=$&half rise=1 td=105n targ v(rwl7) val=$&half fall=1 td=105n
let t_wwl = -1
meas tran t_wwl trig v(clk) val=$&half fall=3 targ v(wwl7) val=$&half rise=1 td=130n
let tr_wwl = -1
meas tran tr_wwl trig v(wwl7) val=$&low rise=1 td=130n targ v(wwl7) val=$&high rise=1 td=130n
let tw = -1
meas tran tw trig v(wwl7) val=$&half rise=1 td=130n targ v(wwl7) val=$&half fall=1 td=130n
let tw_b = -1
meas tran tw_b trig v(wwl15) val=$&half rise=1 td=180n targ v(wwl15) val=$&half fall=1 td=180n
let t_rep_x = -1
meas tran t_rep_x trig v(rep_x) val=$&half rise=1 td=130n targ v(rep_x) val=$&half fall=1 td=130n
let t_wwl_low = -1
meas tran t_wwl_low trig v(wwl7) val=$&half fall=1 td=130n targ v(wwl7) val=$&low fall=1 td=130n
let t_wphase_fall = -1
meas tran t_wphase_fall trig v(wwl7) val=$&half fall=1 td=130n targ v(wphase) val=$&half fall=1 td=130n
let vrep = -1
meas tran vrep find v(rbl_rep) when v(sae0)=$&half rise=1 td=105n
let vdet = -1
meas tran vdet find v(rbl_rep) when v(xtiming.det)=$&half rise=1 td=105n
let vbl1 = -1
meas tran vbl1 find v(rbl1) when v(sae0)=$&half rise=1 td=105n
let vbl0 = -1
meas tran vbl0 find v(rbl0) when v(sae0)=$&half rise=1 td=105n
let old15 = -1
meas tran old15 max v(rwl15) from=105n to=130n
let old7 = -1
meas tran old7 max v(rwl7) from=155n to=180n
if t_dtog < 0 or t_rwl_en < 0 or t_rwl < 0 or t_rwl_b < 0 or t_sa < 0 or t_sa_b < 0 or skew_sa < 0 or t_rwl_off < 0 or t_wwl < 0 or tr_wwl < 0 or tw < 0 or tw_b < 0 or t_rep_x < 0 or t_wwl_low < 0 or t_wphase_fall < 0 or vrep < 0 or vdet < 0 or vbl1 < 0 or vbl0 < 0 or old15 < 0 or old7 < 0
  echo "FAIL: a measure failed"
  let fails = fails + 1
end

* READ DATA
* row 7 holds din = 1 on odd bits and row 15 the inverse, sampled late in each read phase
let errors = 0
let ia = 0
let ib = 0
let n = length(time)
let k = 0
while k < n
  if time[k] < 125e-9
    let ia = k
  end
  if time[k] < 175e-9
    let ib = k
  end
  let k = k + 1
end
if v(q0)[ia] > half or v(q0)[ib] < half
  let errors = errors + 1
end
if v(q1)[ia] < half or v(q1)[ib] > half
  let errors = errors + 1
end
if v(q2)[ia] > half or v(q2)[ib] < half
  let errors = errors + 1
end
if v(q3)[ia] < half or v(q3)[ib] > half
  let errors = errors + 1
end
if v(q4)[ia] > half or v(q4)[ib] < half
  let errors = errors + 1
end
if v(q5)[ia] < half or v(q5)[ib] > half
  let errors = errors + 1
end
if v(q6)[ia] > half or v(q6)[ib] < half
  let errors = errors + 1
end
if v(q7)[ia] < half or v(q7)[ib] > half
  let errors = errors + 1
end
if v(q8)[ia] > half or v(q8)[ib] < half
  let errors = errors + 1
end
if v(q9)[ia] < half or v(q9)[ib] > half
  let errors = errors + 1
end
if v(q10)[ia] > half or v(q10)[ib] < half
  let errors = errors + 1
end
if v(q11)[ia] < half or v(q11)[ib] > half
  let errors = errors + 1
end
if v(q12)[ia] > half or v(q12)[ib] < half
  let errors = errors + 1
end
if v(q13)[ia] < half or v(q13)[ib] > half
  let errors = errors + 1
end
if v(q14)[ia] > half or v(q14)[ib] < half
  let errors = errors + 1
end
if v(q15)[ia] < half or v(q15)[ib] > half
  let errors = errors + 1
end
if errors > 0
  echo "FAIL: $&errors wrong read bits"
  let fails = fails + 1
end

* OLD ROW AND WORD-LINE ORDER
if old15 > 0.1 or old7 > 0.1
  echo "FAIL: old row selected, rwl up to $&old15 and $&old7 V"
  let fails = fails + 1
end

if fails > 0
  echo "RESULT timing_read: FAILED"
else
  let t_dtog_ns = t_dtog * 1e9
  echo "RESULT t_dtog_ns = $&t_dtog_ns"
  let t_rwl_en_ns = t_rwl_en * 1e9
  echo "RESULT t_rwl_en_ns = $&t_rwl_en_ns"
  let t_rwl_ns = t_rwl * 1e9
  echo "RESULT t_rwl_ns = $&t_rwl_ns"
  let t_rwl_b_ns = t_rwl_b * 1e9
  echo "RESULT t_rwl_b_ns = $&t_rwl_b_ns"
  let t_sa_ns = t_sa * 1e9
  echo "RESULT t_sa_ns = $&t_sa_ns"
  let t_sa_b_ns = t_sa_b * 1e9
  echo "RESULT t_sa_b_ns = $&t_sa_b_ns"
  let t_rwl_off_ns = t_rwl_off * 1e9
  echo "RESULT t_rwl_off_ns = $&t_rwl_off_ns"
  let t_wwl_ns = t_wwl * 1e9
  echo "RESULT t_wwl_ns = $&t_wwl_ns"
  let tr_wwl_ns = tr_wwl * 1e9
  echo "RESULT tr_wwl_ns = $&tr_wwl_ns"
  let tw_ns = tw * 1e9
  echo "RESULT tw_ns = $&tw_ns"
  let tw_b_ns = tw_b * 1e9
  echo "RESULT tw_b_ns = $&tw_b_ns"
  let t_rep_x_ns = t_rep_x * 1e9
  echo "RESULT t_rep_x_ns = $&t_rep_x_ns"
  let t_wwl_low_ns = t_wwl_low * 1e9
  echo "RESULT t_wwl_low_ns = $&t_wwl_low_ns"
  let t_wphase_fall_ns = t_wphase_fall * 1e9
  echo "RESULT t_wphase_fall_ns = $&t_wphase_fall_ns"
  let skew_sa_ps = skew_sa * 1e12
  echo "RESULT skew_sa_ps = $&skew_sa_ps"
  echo "RESULT vdet_v = $&vdet"
  echo "RESULT vrep_v = $&vrep"
  * replica detector trip as a fraction of vvdd
  let vdet_frac = vdet / v(vvdd)[0]
  echo "RESULT vdet_frac = $&vdet_frac"
  let vrep_frac = vrep / v(vvdd)[0]
  echo "RESULT vrep_frac = $&vrep_frac"
  echo "RESULT vbl1_v = $&vbl1"
  echo "RESULT vbl0_v = $&vbl0"
  echo "RESULT old15_v = $&old15"
  echo "RESULT old7_v = $&old7"
end
.endc
.end
