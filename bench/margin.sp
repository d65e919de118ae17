tapram margin: column slice read through the decoder, word-line drivers and timing block
.param vdd=1.8 vref_drop=0.2
.param first=1 wsel_on=0
.param sn_row0=0 sn_row15=0 rep0a=0 rep0b=0 rep15a=0 rep15b=0
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/timing.spice
.include $ROOT/spice/header.spice
.include $ROOT/spice/aon.spice

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* LOGIC INPUTS
* Rising clock edges at 2 and 52 ns, the inputs change 0.4 ns after each edge as from the
* sequencer flops. Cycle 1 reads row 15 when first=1 and row 0 when first=0, cycle 2 the other row.
vclk clk_s 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 52n 0 52.1n {vdd} 77n {vdd} 77.1n 0)
vrow row_s 0 pwl(0 {vdd*(1-first)} 2.4n {vdd*(1-first)} 2.5n {vdd*first} 52.4n {vdd*first} 52.5n {vdd*(1-first)})
vtog tog_s 0 pwl(0 0 2.4n 0 2.5n {vdd} 52.4n {vdd} 52.5n 0)
vact act_s 0 {vdd}
vwsel wsel_s 0 {vdd*wsel_on}
vuread uread_s 0 {vdd}
vdin din_s 0 pwl(0 0 2.4n 0 2.5n {vdd} 52.4n {vdd} 52.5n 0)
viso iso_s 0 0
vhdr hdr_s 0 {vdd}
vref vref_s 0 {vdd-vref_drop}
rclk clk_s clk 1k
rrow0 row_s row0 1k
rrow1 row_s row1 1k
rrow2 row_s row2 1k
rrow3 row_s row3 1k
rtog tog_s tog 1k
ract act_s act 1k
rwsel wsel_s wsel 1k
ruread uread_s uread 1k
riso iso_s iso 1k
rhdr hdr_s hdr_en 1k
rref vref_s vref 1k
rdin0 din_s din0 1k
rdin1 din_s din1 1k
rdin2 din_s din2 1k
rdin3 din_s din3 1k
rdin4 din_s din4 1k
rdin5 din_s din5 1k
rdin6 din_s din6 1k
rdin7 din_s din7 1k
rdin8 din_s din8 1k
rdin9 din_s din9 1k
rdin10 din_s din10 1k
rdin11 din_s din11 1k
rdin12 din_s din12 1k
rdin13 din_s din13 1k
rdin14 din_s din14 1k
rdin15 din_s din15 1k

* POWER
xheader hdr_en vvdd pgood vdd vss tapram_header

* ROW PATH
xdecoder row0 row1 row2 row3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss tapram_decoder
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing

* ARRAY
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array

* COLUMNS
* column 0 is judged, the other 15 run the same cycles as load on the strobe and the shared lines
xcolumn0 rbl0 vref sa_en wphase wsel din0 x0 q0 vvdd vdd vss tapram_column
xcolumn1 rbl1 vref sa_en wphase wsel din1 x1 q1 vvdd vdd vss tapram_column
xcolumn2 rbl2 vref sa_en wphase wsel din2 x2 q2 vvdd vdd vss tapram_column
xcolumn3 rbl3 vref sa_en wphase wsel din3 x3 q3 vvdd vdd vss tapram_column
xcolumn4 rbl4 vref sa_en wphase wsel din4 x4 q4 vvdd vdd vss tapram_column
xcolumn5 rbl5 vref sa_en wphase wsel din5 x5 q5 vvdd vdd vss tapram_column
xcolumn6 rbl6 vref sa_en wphase wsel din6 x6 q6 vvdd vdd vss tapram_column
xcolumn7 rbl7 vref sa_en wphase wsel din7 x7 q7 vvdd vdd vss tapram_column
xcolumn8 rbl8 vref sa_en wphase wsel din8 x8 q8 vvdd vdd vss tapram_column
xcolumn9 rbl9 vref sa_en wphase wsel din9 x9 q9 vvdd vdd vss tapram_column
xcolumn10 rbl10 vref sa_en wphase wsel din10 x10 q10 vvdd vdd vss tapram_column
xcolumn11 rbl11 vref sa_en wphase wsel din11 x11 q11 vvdd vdd vss tapram_column
xcolumn12 rbl12 vref sa_en wphase wsel din12 x12 q12 vvdd vdd vss tapram_column
xcolumn13 rbl13 vref sa_en wphase wsel din13 x13 q13 vvdd vdd vss tapram_column
xcolumn14 rbl14 vref sa_en wphase wsel din14 x14 q14 vvdd vdd vss tapram_column
xcolumn15 rbl15 vref sa_en wphase wsel din15 x15 q15 vvdd vdd vss tapram_column
xdecap vref vss tapram_vref_decap

* ALWAYS-ON EDGE
xedge vdd vss iso x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 rep_x wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ur_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon

* STORED DATA
* Row 0 holds 1 and row 15 holds 0 in column 0. The levels come from writes through the real
* path at the start of each sample: the data cells at the corner's vdd, the replica cells at 1.98 V.
.ic v(xarray.xc0_0.sn)={sn_row0} v(xarray.xc15_0.sn)={sn_row15}
.ic v(xarray.xrep0.sna)={rep0a} v(xarray.xrep0.snb)={rep0b}
.ic v(xarray.xrep15.sna)={rep15a} v(xarray.xrep15.snb)={rep15b}

.control
set num_threads=1
save clk sa_en rbl0 q0 vvdd rwl0 rwl15 v(xarray.xc0_0.sn) v(xarray.xc15_0.sn) v(xarray.xrep0.sna) v(xarray.xrep0.snb) v(xarray.xrep15.sna) v(xarray.xrep15.snb)
let vcorner = @vsup[dc]
set vcorner = "$&vcorner"
let half = vcorner/2
set half = "$&half"
let vnom = vcorner - 0.2
set vnom = "$&vnom"

* REPLICA LEVELS
* cycle 1 writes 1 into row 0 and cycle 2 writes 0 into row 15, here at 1.98 V
alterparam vdd = 1.98
alterparam first = 0
alterparam wsel_on = 1
reset
tran 20p 101.5n 0 0.5n
meas tran rep0a find v(xarray.xrep0.sna) at=51.5n
meas tran rep0b find v(xarray.xrep0.snb) at=51.5n
meas tran rep15a find v(xarray.xrep15.sna) at=101.5n
meas tran rep15b find v(xarray.xrep15.snb) at=101.5n
set v_rep0a = "$&rep0a"
set v_rep0b = "$&rep0b"
set v_rep15a = "$&rep15a"
set v_rep15b = "$&rep15b"

* DATA LEVELS
* the same writes at the corner's vdd
alterparam vdd = $vcorner
reset
tran 20p 101.5n 0 0.5n
meas tran sn_row0 find v(xarray.xc0_0.sn) at=51.5n
meas tran sn_row15 find v(xarray.xc15_0.sn) at=101.5n
set v_row0 = "$&sn_row0"
set v_row15 = "$&sn_row15"
echo "write levels (V): row 0 $v_row0, row 15 $v_row15, replicas of row 0 $v_rep0a $v_rep0b, of row 15 $v_rep15a $v_rep15b"
set good = 1
if $v_row0 < 0.3 or $v_row15 > 0.2 or $v_rep0a < 0.3 or $v_rep0b < 0.3
  echo "margin: a write through the real path failed"
  set good = 0
end
alterparam wsel_on = 0
alterparam sn_row0 = $v_row0
alterparam sn_row15 = $v_row15
alterparam rep0a = $v_rep0a
alterparam rep0b = $v_rep0b
alterparam rep15a = $v_rep15a
alterparam rep15b = $v_rep15b

* NOMINAL READ OF THE 1
* row 15 (0) then row 0 (1)
alterparam first = 1
reset
tran 20p 61n 0 0.5n
meas tran peak_one max v(sa_en) from=52n to=61n
meas tran old_one max v(rwl15) from=52.5n to=61n
meas tran pre_one find v(rbl0) at=52n
meas tran q_one find v(q0) at=61n
set v_old_one = "$&old_one"
set v_rbl_one = 0
set v_drop = 0
if peak_one > $half
  meas tran t_one when v(sa_en)=$half rise=1 from=52n
  meas tran rbl_one find v(rbl0) at=t_one
  let drop = (pre_one - rbl_one)*1000
  set v_rbl_one = "$&rbl_one"
  set v_drop = "$&drop"
else
  echo "margin: no strobe in the read of the 1"
  set good = 0
end
if q_one < $half
  echo "margin: the 1 read wrong at nominal vref"
  set good = 0
end

* NOMINAL READ OF THE 0
* row 0 (1) then row 15 (0)
alterparam first = 0
reset
tran 20p 61n 0 0.5n
meas tran peak_zero max v(sa_en) from=52n to=61n
meas tran old_zero max v(rwl0) from=52.5n to=61n
meas tran q_zero find v(q0) at=61n
set v_old_zero = "$&old_zero"
set v_rbl_zero = 0
if peak_zero > $half
  meas tran t_zero when v(sa_en)=$half rise=1 from=52n
  meas tran rbl_zero find v(rbl0) at=t_zero
  set v_rbl_zero = "$&rbl_zero"
else
  echo "margin: no strobe in the read of the 0"
  set good = 0
end
if q_zero > $half
  echo "margin: the 0 read wrong at nominal vref"
  set good = 0
end
echo "old row word line while the new row decodes: $v_old_one V (row 15), $v_old_zero V (row 0)"
echo "bitline at the strobe: $v_rbl_one V (1), $v_rbl_zero V (0)"

* ZERO: BISECT VREF
* q reads 1 above the flip point, 0 below it
set lo = "$vnom"
let top = $v_rbl_zero + 0.3
set hi = "$&top"
repeat 7
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vref dc = $mid
  tran 20p 61n 0 0.5n
  meas tran qz find v(q0) at=61n
  if qz > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let flip0 = ($lo + $hi)/2
set flip0 = "$&flip0"

* ONE: BISECT VREF
alterparam first = 1
reset
let bottom = $v_rbl_one - 0.3
set lo = "$&bottom"
set hi = "$vnom"
repeat 7
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vref dc = $mid
  tran 20p 61n 0 0.5n
  meas tran qo find v(q0) at=61n
  if qo > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let flip1 = ($lo + $hi)/2
set flip1 = "$&flip1"
echo "flip points: $flip0 V (0), $flip1 V (1), nominal vref $vnom V"

* FIGURES
* no figure after a wrong nominal read, a missing strobe or a flip point at the edge of its window
if $flip0 > $v_rbl_zero + 0.29 or $flip1 < $v_rbl_one - 0.29
  echo "margin: flip point at the edge of its search window"
  set good = 0
end
if $good > 0
  let margin0 = ($flip0 - $vnom)*1000
  let margin1 = ($vnom - $flip1)*1000
  let read_margin_mv = margin0
  if margin1 < margin0
    let read_margin_mv = margin1
  end
  let rbl_drop_mv = $v_drop
  print margin0 margin1
  print read_margin_mv rbl_drop_mv
else
  echo "margin: no figure"
end
.endc
.end
