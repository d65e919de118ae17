* tapram read enable against sequencer skew: rows 7 and 15 through the kit's flop buffers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/decoder.spice
.include ../../spice/wl_driver.spice
.include ../../spice/timing.spice
.include ../../spice/array.spice
.include ../../spice/column.spice
.include ../../spice/aon.spice
.param vsup=1.8
* skew is tog less the row bits and clk_delay the core's clk against both, in ns
.param skew=0 clk_delay=0
.temp 25

* The default reltol is kept. At 3e-3, as in the whole-macro decks, the StrongARM resolved data 0s
* 240 mV above vref as 1s at skews that read right at 1e-3 and at 1e-4.
.options klu

* SUPPLIES
* vvdd comes from a source here, standing in for the header
vdd vdd 0 {vsup}
vvdd vvdd 0 {vsup}
vss vss 0 0

* SEQUENCER TIMING
* Flop clock-to-Q of sky130_fd_sc_hd__dfxtp_1 by supply, as in the whole-macro benches. tog
* keeps it and the row bits move, so a negative skew (tog leading) is a late row.
.param tcq={(vsup < 1.7 ? 0.60 : vsup < 1.9 ? 0.28 : 0.18)*1n}
.param tq1={5n+tcq} tr1={5n+tcq-skew*1n}
.param tq2={55n+tcq} tr2={55n+tcq-skew*1n}
.param tq3={105n+tcq} tr3={105n+tcq-skew*1n}
.param tq4={155n+tcq} tr4={155n+tcq-skew*1n}

* CLOCK
* Rising edges at 5, 55, 105 and 155 ns, late by clk_delay at the core
vclk sclk 0 pulse(0 {vsup} {5n-50p+clk_delay*1n} 100p 100p 24.9n 50n)
rclk sclk clk 1k

* SEQUENCER OUTPUTS
* Cycles: write row 7, write row 15, read row 7, read row 15. Row 7 gets din = 1 on odd bits
* and row 15 the inverse, so a second open row shows as wrong bits. Only row3 moves.
vrow3 brow3 0 pwl(0 {vsup} {tr1-50p} {vsup} {tr1+50p} 0 {tr2-50p} 0 {tr2+50p} {vsup} {tr3-50p} {vsup} {tr3+50p} 0 {tr4-50p} 0 {tr4+50p} {vsup})
vtog btog 0 pwl(0 0 {tq1-50p} 0 {tq1+50p} {vsup} {tq2-50p} {vsup} {tq2+50p} 0 {tq3-50p} 0 {tq3+50p} {vsup} {tq4-50p} {vsup} {tq4+50p} 0)
vwsel bwsel 0 pwl(0 {vsup} {tq3-50p} {vsup} {tq3+50p} 0)
vuread buread 0 pwl(0 0 {tq3-50p} 0 {tq3+50p} {vsup})
vdina bdina 0 pwl(0 0 {tq1-50p} 0 {tq1+50p} {vsup} {tq2-50p} {vsup} {tq2+50p} 0)
vdinb bdinb 0 pwl(0 0 {tq1-50p} 0 {tq1+50p} 0 {tq2-50p} 0 {tq2+50p} {vsup})
vhigh bhigh 0 {vsup}
vlow blow 0 0
xbuf_row0 bhigh vss vss vdd vdd row0 sky130_fd_sc_hd__buf_2
xbuf_row1 bhigh vss vss vdd vdd row1 sky130_fd_sc_hd__buf_2
xbuf_row2 bhigh vss vss vdd vdd row2 sky130_fd_sc_hd__buf_2
xbuf_row3 brow3 vss vss vdd vdd row3 sky130_fd_sc_hd__buf_2
xbuf_tog btog vss vss vdd vdd tog sky130_fd_sc_hd__buf_2
xbuf_act bhigh vss vss vdd vdd act sky130_fd_sc_hd__buf_2
xbuf_wsel bwsel vss vss vdd vdd wsel sky130_fd_sc_hd__buf_2
xbuf_uread buread vss vss vdd vdd uread sky130_fd_sc_hd__buf_2
xbuf_iso blow vss vss vdd vdd iso sky130_fd_sc_hd__buf_2
xbuf_din0 bdinb vss vss vdd vdd din0 sky130_fd_sc_hd__buf_2
xbuf_din1 bdina vss vss vdd vdd din1 sky130_fd_sc_hd__buf_2
xbuf_din2 bdinb vss vss vdd vdd din2 sky130_fd_sc_hd__buf_2
xbuf_din3 bdina vss vss vdd vdd din3 sky130_fd_sc_hd__buf_2
xbuf_din4 bdinb vss vss vdd vdd din4 sky130_fd_sc_hd__buf_2
xbuf_din5 bdina vss vss vdd vdd din5 sky130_fd_sc_hd__buf_2
xbuf_din6 bdinb vss vss vdd vdd din6 sky130_fd_sc_hd__buf_2
xbuf_din7 bdina vss vss vdd vdd din7 sky130_fd_sc_hd__buf_2
xbuf_din8 bdinb vss vss vdd vdd din8 sky130_fd_sc_hd__buf_2
xbuf_din9 bdina vss vss vdd vdd din9 sky130_fd_sc_hd__buf_2
xbuf_din10 bdinb vss vss vdd vdd din10 sky130_fd_sc_hd__buf_2
xbuf_din11 bdina vss vss vdd vdd din11 sky130_fd_sc_hd__buf_2
xbuf_din12 bdinb vss vss vdd vdd din12 sky130_fd_sc_hd__buf_2
xbuf_din13 bdina vss vss vdd vdd din13 sky130_fd_sc_hd__buf_2
xbuf_din14 bdinb vss vss vdd vdd din14 sky130_fd_sc_hd__buf_2
xbuf_din15 bdina vss vss vdd vdd din15 sky130_fd_sc_hd__buf_2
vvref svref 0 {vsup-0.2}
rvref svref vref 1k
xdecap vref vss tapram_vref_decap

* ROW PATH
xdecoder row0 row1 row2 row3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss tapram_decoder
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing

* ARRAY
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array

* COLUMNS
* strobe ladder on metal 1 as in the timing_read deck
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

* ALWAYS-ON EDGE
xedge vdd vss iso x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rep_x wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ur_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon
cdout0 dout0 vss 20f
cdout1 dout1 vss 20f
cdout2 dout2 vss 20f
cdout3 dout3 vss 20f
cdout4 dout4 vss 20f
cdout5 dout5 vss 20f
cdout6 dout6 vss 20f
cdout7 dout7 vss 20f
cdout8 dout8 vss 20f
cdout9 dout9 vss 20f
cdout10 dout10 vss 20f
cdout11 dout11 vss 20f
cdout12 dout12 vss 20f
cdout13 dout13 vss 20f
cdout14 dout14 vss 20f
cdout15 dout15 vss 20f

.control
set num_threads=1
save vvdd sa_en rwl7 rwl15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
tran 10p 200n 0 100p
let half = v(vvdd)[0] / 2
let fails = 0

* STROBES AND OLD ROWS
let strobe_a = -100
meas tran strobe_a max v(sa_en) from=105n to=150n
let strobe_b = -100
meas tran strobe_b max v(sa_en) from=155n to=199n
let old15 = -100
meas tran old15 max v(rwl15) from=105n to=150n
let old7 = -100
meas tran old7 max v(rwl7) from=155n to=199n
if strobe_a < -1 or strobe_b < -1 or old15 < -1 or old7 < -1
  echo "FAIL: a measure failed"
  let fails = fails + 1
end

* READ DATA
* dout after each read: row 7 (after row 15) holds 1 on odd bits, row 15 (after row 7) on even bits
let wrong_a = 0
let wrong_b = 0
foreach bit 1 3 5 7 9 11 13 15
  let level_a = -100
  meas tran level_a find v(dout$bit) at=150n
  let level_b = -100
  meas tran level_b find v(dout$bit) at=199n
  if level_a < -1 or level_b < -1
    echo "FAIL: dout$bit not measured"
    let fails = fails + 1
  end
  if level_a < half
    let wrong_a = wrong_a + 1
  end
  if level_b > half
    let wrong_b = wrong_b + 1
  end
end
foreach bit 0 2 4 6 8 10 12 14
  let level_a = -100
  meas tran level_a find v(dout$bit) at=150n
  let level_b = -100
  meas tran level_b find v(dout$bit) at=199n
  if level_a < -1 or level_b < -1
    echo "FAIL: dout$bit not measured"
    let fails = fails + 1
  end
  if level_a > half
    let wrong_a = wrong_a + 1
  end
  if level_b < half
    let wrong_b = wrong_b + 1
  end
end

* A read that never strobed left dout as it was, so none of its bits was read
if strobe_a < half
  let wrong_a = 16
end
if strobe_b < half
  let wrong_b = 16
end

if fails > 0
  echo "RESULT timing_skew: FAILED"
else
  echo "RESULT wrong_15_to_7 = $&wrong_a"
  echo "RESULT wrong_7_to_15 = $&wrong_b"
  echo "RESULT old_rwl15_v = $&old15"
  echo "RESULT old_rwl7_v = $&old7"
  echo "RESULT strobe_15_to_7_v = $&strobe_a"
  echo "RESULT strobe_7_to_15_v = $&strobe_b"
end
.endc
.end
