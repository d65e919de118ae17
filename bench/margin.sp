tapram margin: column slice read through the decoder, word-line drivers and timing block
.param vdd=1.8 vref_drop=0.2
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
* Rising clock edges at 2 and 52 ns. The inputs change 0.4 ns after each edge, as from the
* sequencer flops. The row bits all move together, so the rows are 0 and 15 (the slowest decode).
vclk clk_s 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 52n 0 52.1n {vdd} 77n {vdd} 77.1n 0)
vrow row_s 0 pwl(0 0 2.4n 0 2.5n {vdd} 52.4n {vdd} 52.5n 0)
vtog tog_s 0 pwl(0 0 2.4n 0 2.5n {vdd} 52.4n {vdd} 52.5n 0)
vact act_s 0 {vdd}
vwsel wsel_s 0 0
vuread uread_s 0 {vdd}
vdin din_s 0 0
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
rdin din_s din0 1k
riso iso_s iso 1k
rhdr hdr_s hdr_en 1k
rref vref_s vref 1k

* POWER
xheader hdr_en vvdd pgood vdd vss tapram_header

* ROW PATH
xdecoder row0 row1 row2 row3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss tapram_decoder
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing

* ARRAY
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array

* COLUMN
* Only column 0 is placed. The strobe and wphase carry the estimated gate load of the other 15
* columns (3.4 fF and 2 fF each) and their wire, so the timing block sees its full fan-out.
xcolumn0 rbl0 vref sa_en wphase wsel din0 x0 q0 vvdd vdd vss tapram_column
csa_load sa_en vss 60f
cwp_load wphase vss 35f
xdecap vref vss tapram_vref_decap

* ALWAYS-ON EDGE
xedge vdd vss iso x0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rep_x wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 q0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss ur_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon

* STORED DATA
* Row 0 holds 1 and row 15 holds 0 in column 0, at the levels that a write through this row path
* leaves at ss_cold and 1.62 V. The replica cells of both rows start where a 1.98 V write leaves
* them at ss_cold, since a replica written at the highest supply strobes earliest.
.ic v(xarray.xc0_0.sn)=0.862 v(xarray.xc15_0.sn)=-0.214
.ic v(xarray.xrep0.sna)=1.154 v(xarray.xrep0.snb)=1.154
.ic v(xarray.xrep15.sna)=1.158 v(xarray.xrep15.snb)=1.158

.control
set num_threads=1
save clk sa_en rbl0 q0 rwl0 rwl15
let vcorner = @vsup[dc]
set vcorner = "$&vcorner"
let half = vcorner/2
set half = "$&half"
let vnom = @vref[dc]
set vnom = "$&vnom"
set good = 1

* NOMINAL READ OF THE 1
* row 15 (0) then row 0 (1)
tran 20p 57.5n 0 0.5n
meas tran peak_one max v(sa_en) from=52n to=57.5n
meas tran old_one max v(rwl15) from=52.5n to=57.5n
meas tran pre_one find v(rbl0) at=52n
meas tran q_one find v(q0) at=57.5n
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
alter @vrow[pwl] = [ 0 $vcorner 2.4n $vcorner 2.5n 0 52.4n 0 52.5n $vcorner ]
tran 20p 57.5n 0 0.5n
meas tran peak_zero max v(sa_en) from=52n to=57.5n
meas tran old_zero max v(rwl0) from=52.5n to=57.5n
meas tran q_zero find v(q0) at=57.5n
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
* q reads 1 above the flip point and 0 below it. The window sits around the bitline at the
* strobe and never below nominal vref, where the 0 has already read right. Seven steps of a
* window up to 0.45 V wide leave 3.5 mV.
let bound = $v_rbl_zero - 0.2
if bound < $vnom
  let bound = $vnom
end
set lo0 = "$&bound"
let bound = $v_rbl_zero + 0.25
set hi0 = "$&bound"
set lo = "$lo0"
set hi = "$hi0"
repeat 7
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vref dc = $mid
  tran 20p 57.5n 0 0.5n
  meas tran qz find v(q0) at=57.5n
  if qz > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let flip = ($lo + $hi)/2
set flip0 = "$&flip"
set outer0 = 0
if $flip0 > $hi0 - 0.004
  set outer0 = 1
end
if $lo0 > $vnom and $flip0 < $lo0 + 0.004
  set good = 0
end

* ONE: BISECT VREF
alter @vrow[pwl] = [ 0 0 2.4n 0 2.5n $vcorner 52.4n $vcorner 52.5n 0 ]
let bound = $v_rbl_one - 0.25
set lo1 = "$&bound"
let bound = $v_rbl_one + 0.2
if bound > $vnom
  let bound = $vnom
end
set hi1 = "$&bound"
set lo = "$lo1"
set hi = "$hi1"
repeat 7
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vref dc = $mid
  tran 20p 57.5n 0 0.5n
  meas tran qo find v(q0) at=57.5n
  if qo > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let flip = ($lo + $hi)/2
set flip1 = "$&flip"
set outer1 = 0
if $flip1 < $lo1 + 0.004
  set outer1 = 1
end
if $hi1 < $vnom and $flip1 > $hi1 - 0.004
  set good = 0
end
echo "flip points: $flip0 V (0), $flip1 V (1), nominal vref $vnom V"

* FIGURES
* A flip point at the outer edge of its window only bounds that margin from below, which is
* enough when the other margin is smaller. A flip point at the inner edge gives no figure.
let margin0 = ($flip0 - $vnom)*1000
let margin1 = ($vnom - $flip1)*1000
if $outer0 > 0 and margin0 < margin1
  set good = 0
end
if $outer1 > 0 and margin1 < margin0
  set good = 0
end
if $good > 0
  let read_margin_mv = margin0
  if margin1 < margin0
    let read_margin_mv = margin1
  end
  let rbl_drop_mv = $v_drop
  print margin0 margin1
  print read_margin_mv rbl_drop_mv
else
  echo "margin: wrong nominal read, missing strobe or undetermined flip point, no figure"
end
rusage elapsed time traniter tranpoints totiter
.endc
.end
