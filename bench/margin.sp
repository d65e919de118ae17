tapram margin: column slice written and read through the decoder, word-line drivers and timing block
.param vdd=1.8 vref_drop=0.2
.param own_write_replica=0
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/timing.spice
.include $ROOT/spice/header.spice
.include $ROOT/spice/aon.spice

* The decision near the flip point follows the integration error, and at the default reltol the
* strobe moved by up to 80 ps with the time grid, so the tolerance is tightened. A 0.1 mV node
* tolerance saves 5 % of the iterations and left sample 2 at ss_cold unchanged (241.17 mV).
.options reltol=3e-4 vntol=1e-4

* SUPPLIES
vsup vdd 0 pwl(0 {vdd} 1n {vdd})
vgnd vss 0 0

* LOGIC INPUTS
* These are the sources of the reads. The write transient alters them first.
* Rising clock edges at 2 and 52 ns. The inputs change 0.4 ns after each edge, as from the
* sequencer flops. The row bits all move together, so the rows are 0 and 15 (the slowest decode).
vclk clk_s 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0 52n 0 52.1n {vdd} 77n {vdd} 77.1n 0)
vrow row_s 0 pwl(0 0 2.4n 0 2.5n {vdd} 52.4n {vdd} 52.5n 0)
vtog tog_s 0 pwl(0 0 2.4n 0 2.5n {vdd} 52.4n {vdd} 52.5n 0)
vact act_s 0 {vdd}
vwsel wsel_s 0 pwl(0 0 1n 0)
vuread uread_s 0 {vdd}
vdin din_s 0 pwl(0 0 1n 0)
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

* BRACKET SWITCH
* The control section reads own_write_replica back from this source.
vown own_flag 0 {own_write_replica}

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
* columns (2.6 fF and 2 fF each) and their wire, so the timing block sees its full fan-out;
* column 1's pre-driver gate below takes 2 fF of the wphase load.
xcolumn0 rbl0 vref sa_en wphase wsel din0 x0 q0 vvdd vdd vss tapram_column
csa_load sa_en vss 48f
cwp_load wphase vss 33f
xdecap vref vss tapram_vref_decap

* NEIGHBOUR WRITE DATA
* Column 1's pre-driver output, as the column's own (a NAND2 and an inverter on wphase). With
* agg high the neighbour writes a 0 in every write phase, so WBL1 falls and rises again at the
* end of wphase: on the drawn core WBL1 couples 3.7 fF into RBL0, and a rise while the read
* phase is open lifts a falling 1. The 1 is read with agg high, the 0 with agg low (WBL1
* static). The neighbour cells start at the written levels that are worst for each read: a 0
* beside the 1 in row 0, so RBL1 stays high, and a 1 beside the 0 in row 15, so RBL1 falls.
vagg agg 0 0
xaggn wphase agg x1_b vvdd vdd vss tapram_tim_nand2 wn=0.84 wp=0.84
xaggi x1_b x1 vvdd vdd vss tapram_tim_inv wn=0.84 wp=1.68

* ALWAYS-ON EDGE
xedge vdd vss iso x0 x1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss rep_x wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 q0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss ur_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon

* DROOP PROBE
* A copy of the cell's write device with WBL and WWL at 0 V, the worst bias for a stored 1,
* and its storage side held near a written 1. Its current sets the droop of a replica.
XPW vss vss leak vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vleak leak 0 {vdd/2}

* STORED DATA
* Start levels of the write transient: row 0 holds 1 in column 0 and row 15 holds 1, so the
* writes move both cells. The control section puts the written levels here before the reads.
.param sn_row0=1 sn_row15=1 sn_read_one=1 rep_row0_a=0.5 rep_row0_b=0.5 rep_row15_a=0.5 rep_row15_b=0.5
.ic v(xarray.xc0_0.sn)={sn_read_one} v(xarray.xc15_0.sn)={sn_row15}
.ic v(xarray.xc0_1.sn)={sn_row15} v(xarray.xc15_1.sn)={sn_row0}
.ic v(xarray.xrep0.sna)={rep_row0_a} v(xarray.xrep0.snb)={rep_row0_b}
.ic v(xarray.xrep15.sna)={rep_row15_a} v(xarray.xrep15.snb)={rep_row15_b}

* The SR latch holds either state at the operating point, so q starts low in every transient.
* WBL0 then starts low, as after the write of the 0 in which the levels are taken.
.ic v(q0)=0

.control
set num_threads=1
save clk sa_en rbl0 q0 rwl0 rwl15 wwl0 vdd vvdd vleak#branch
save xarray.xc0_0.sn xarray.xc15_0.sn xarray.xrep0.sna xarray.xrep0.snb xarray.xrep15.sna xarray.xrep15.snb
let vcorner = @vhdr[dc]
set vcorner = "$&vcorner"
let half = vcorner/2
set half = "$&half"
let tenth = vcorner/10
set tenth = "$&tenth"
let settled = vcorner*0.9
set q_high = "$&settled"
let vnom = @vref[dc]
set vnom = "$&vnom"
let own_write = @vown[dc]
set good = 1

* WRITE
* Cycle 1 writes 0 into row 0 at 1.98 V, which leaves the replicas of row 0 at their highest
* level. The supply then falls to the corner's own. Cycle 2 writes 1 into row 0 over that 0,
* which also takes its replicas through 0 to the corner's level, and cycle 3 writes 0 into
* row 15, whose replicas are then fresh at the corner's supply.
* tog stays low, so no read word line opens and the cycles only write.
alter @vsup[pwl] = [ 0 1.98 46.5n 1.98 49.5n $vcorner ]
alter @vclk[pwl] = [ 0 0 2n 0 2.1n $vcorner 27n $vcorner 27.1n 0 52n 0 52.1n $vcorner 77n $vcorner 77.1n 0 102n 0 102.1n $vcorner 127n $vcorner 127.1n 0 ]
alter @vtog[pwl] = [ 0 0 1n 0 ]
alter @vrow[pwl] = [ 0 0 102.4n 0 102.5n $vcorner ]
alter @vwsel[pwl] = [ 0 $vcorner 1n $vcorner ]
alter @vdin[pwl] = [ 0 0 52.4n 0 52.5n $vcorner 102.4n $vcorner 102.5n 0 ]
tran 20p 152n 0 2n
let rep_high_a = -1
let rep_high_b = -1
let wwl_closed = 1
let sn_one = -1
let sn_zero = 9
let rep_fresh_a = -1
let rep_fresh_b = -1
let i_leak = 1
let rep_own_a = -1
let rep_own_b = -1
let wwl_closed_own = 1
meas tran rep_high_a find v(xarray.xrep0.sna) at=46n
meas tran rep_high_b find v(xarray.xrep0.snb) at=46n
meas tran wwl_closed when v(wwl0)=0.05 fall=1
meas tran rep_own_a find v(xarray.xrep0.sna) at=101.5n
meas tran rep_own_b find v(xarray.xrep0.snb) at=101.5n
meas tran wwl_closed_own when v(wwl0)=0.05 fall=2
meas tran sn_one find v(xarray.xc0_0.sn) at=151.5n
meas tran sn_zero find v(xarray.xc15_0.sn) at=151.5n
meas tran rep_fresh_a find v(xarray.xrep15.sna) at=151.5n
meas tran rep_fresh_b find v(xarray.xrep15.snb) at=151.5n
meas tran i_leak find i(vleak) at=151.5n
if wwl_closed > 45.5e-9 or wwl_closed_own > 101e-9 or rep_high_a < 0 or rep_high_b < 0 or rep_own_a < 0 or rep_own_b < 0 or sn_one < 0 or sn_zero > 1 or rep_fresh_a < 0 or rep_fresh_b < 0 or i_leak > 0.5
  echo "margin: a write level could not be measured"
  set good = 0
end

* REPLICA RANGE
* The read of the 0 takes the lowest replica of row 15: fresh, less the droop of 17 us (340
* cycles, the oldest row that the refresh allows) at the probe's leakage into a 3 fF node.
let droop = abs(i_leak)*17e-6/3e-15
let rep_low_a = rep_fresh_a - droop
let rep_low_b = rep_fresh_b - droop
set v_sn_one = "$&sn_one"
set v_sn_zero = "$&sn_zero"
set v_rep_high_a = "$&rep_high_a"
set v_rep_high_b = "$&rep_high_b"
set v_rep_low_a = "$&rep_low_a"
set v_rep_low_b = "$&rep_low_b"
let droop_mv = droop*1000
set v_droop_mv = "$&droop_mv"
echo "written levels: 1 at $v_sn_one V, 0 at $v_sn_zero V"
echo "replicas: row 0 at $v_rep_high_a and $v_rep_high_b V, row 15 at $v_rep_low_a and $v_rep_low_b V after $v_droop_mv mV of droop"

* BRACKET OF THE 1
* The default reads the 1 against replicas at their 1.98 V level, a state that no access
* leaves, because every pulse that writes the data takes its replicas through 0 to the same
* supply's level. own_write_replica=1 reads it against the replicas of its own write, with the
* droop bound taken off the data alone: its WBL sits low through other rows' writes of 0, the
* replica's only in its 0 phase.
if own_write > 0.5
  set v_rep_one_a = "$&rep_own_a"
  set v_rep_one_b = "$&rep_own_b"
  let sn_read = sn_one - droop
  set bracket = "own-write"
else
  set v_rep_one_a = "$v_rep_high_a"
  set v_rep_one_b = "$v_rep_high_b"
  let sn_read = sn_one
  set bracket = "present"
end
set v_sn_read = "$&sn_read"
echo "read of the 1, $bracket bracket: replicas at $v_rep_one_a and $v_rep_one_b V, data 1 at $v_sn_read V"

echo "write transient:"
rusage time traniter tranpoints totiter

* READS FROM THE WRITTEN LEVELS
* q is read 8 ns after the clock edge. The strobe must cross half the supply by 59 ns, which
* leaves the column's 1 ns from strobe to q, and q must sit within a tenth of a rail. A strobe
* too late for the window otherwise reads as a 0, and a weak replica pair strobes that late.
* reset parses the deck again, which restores its own sources and default parameters, so the
* corner's supply is set again with the levels.
alterparam vdd = $vcorner
alterparam sn_row0 = $v_sn_one
alterparam sn_row15 = $v_sn_zero
alterparam sn_read_one = $v_sn_read
alterparam rep_row0_a = $v_rep_one_a
alterparam rep_row0_b = $v_rep_one_b
alterparam rep_row15_a = $v_rep_low_a
alterparam rep_row15_b = $v_rep_low_b
reset

* ZERO: BISECT VREF
* row 0 (1) then row 15 (0). q reads 1 above the flip point and 0 below it. Four steps over
* 160 mV around the corner's supply give 10 mV, fine against the 50 mV limit and a sigma of
* tens of mV (5 mV took two more transients a sample). If every step falls on one side, the
* window moves that way from its last tested step, up to twice, so a flip point far out is
* still found.
alter vagg dc = 0
alter @vrow[pwl] = [ 0 $vcorner 2.4n $vcorner 2.5n 0 52.4n 0 52.5n $vcorner ]
let bound = $vcorner - 0.06
set lo = "$&bound"
let bound = $vcorner + 0.1
set hi = "$&bound"
set lo_tested = 0
set hi_tested = 0
set first = 1
repeat 3
  set ups = 0
  set downs = 0
  repeat 4
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter vref dc = $mid
    tran 20p 60n 0 1n
    let qz = 9
    meas tran qz find v(q0) at=60n
    if $first > 0
      let peak = 0
      let t_zero = -1
      let rbl_zero = -1
      let old_zero = 9
      let supply = 0
      let vvdd_strobe = -1
      let vvdd_low = -1
      let t_strobe = 1
      meas tran peak max v(sa_en) from=52n to=60n
      meas tran t_zero when v(sa_en)=$tenth rise=1 from=52n
      meas tran t_strobe when v(sa_en)=$half rise=1 from=52n
      meas tran rbl_zero find v(rbl0) at=t_zero
      meas tran old_zero max v(rwl0) from=52.5n to=57.5n
      meas tran supply find v(vdd) at=1n
      meas tran vvdd_strobe find v(vvdd) at=t_zero
      let t_settled = t_zero + 1e-9
      meas tran vvdd_low min v(vvdd) from=$&t_zero to=$&t_settled
      if peak < $half or t_strobe > 59e-9 or rbl_zero < 0 or old_zero > 1 or abs(supply - $vcorner) > 0.001 or vvdd_strobe < 0 or vvdd_low < 0
        echo "margin: no strobe, a strobe too late, wrong supply or failed measure in the read of the 0"
        set good = 0
      end
      set v_rbl_zero = "$&rbl_zero"
      let sag = ($vcorner - vvdd_strobe)*1000
      set v_vvdd_strobe = "$&sag"
      let sag = ($vcorner - vvdd_low)*1000
      set v_vvdd_sag = "$&sag"
      let old_mv = old_zero*1000
      set v_old_zero = "$&old_mv"
      set first = 0
    end
    if qz > 5 or (qz > $tenth and qz < $q_high)
      echo "margin: q unresolved in a read of the 0"
      set good = 0
    end
    if qz > $half
      set hi = "$mid"
      let count = $downs + 1
      set downs = "$&count"
    else
      set lo = "$mid"
      let count = $ups + 1
      set ups = "$&count"
    end
  end
  if $ups > 0
    set lo_tested = 1
  end
  if $downs > 0
    set hi_tested = 1
  end
  if $lo_tested > 0 and $hi_tested > 0
    break
  end
  if $lo_tested eq 0
    let bound = $hi - 0.16
    set lo = "$&bound"
  end
  if $hi_tested eq 0
    let bound = $lo + 0.16
    set hi = "$&bound"
  end
end
if $lo_tested eq 0 or $hi_tested eq 0
  echo "margin: the flip point of the 0 is outside three windows"
  set good = 0
end
let flip = ($lo + $hi)/2
set flip0 = "$&flip"

* ONE: TEST, THEN BISECT
* row 15 (0) then row 0 (1). The figure is the smaller margin, so the 1 is first read with vref
* as far below nominal as the 0's flip point is above it. If it still reads 1, its margin is the
* larger and needs no bisection.
alter @vrow[pwl] = [ 0 0 2.4n 0 2.5n $vcorner 52.4n $vcorner 52.5n 0 ]
alter vagg dc = $vcorner
let test = 2*$vnom - $flip0
set test = "$&test"
alter vref dc = $test
tran 20p 60n 0 1n
let qo = 9
let peak = 0
let t_one = -1
let rbl_one = -1
let pre_one = -1
let old_one = 9
meas tran qo find v(q0) at=60n
meas tran peak max v(sa_en) from=52n to=60n
meas tran t_one when v(sa_en)=$half rise=1 from=52n
meas tran rbl_one find v(rbl0) at=t_one
meas tran pre_one find v(rbl0) at=52n
meas tran old_one max v(rwl15) from=52.5n to=57.5n
if peak < $half or t_one > 59e-9 or rbl_one < 0 or pre_one < 0 or old_one > 1 or qo > 5 or (qo > $tenth and qo < $q_high)
  echo "margin: no strobe, a strobe too late, q unresolved or failed measure in the read of the 1"
  set good = 0
end
set v_rbl_one = "$&rbl_one"
let drop = (pre_one - rbl_one)*1000
set v_drop = "$&drop"
let below = ($vnom - rbl_one)*1000
set v_below = "$&below"
let old_mv = old_one*1000
set v_old_one = "$&old_mv"
set resolved1 = 0
set flip1 = "$test"
if qo < $half
  set lo = "$test"
  set hi = "$vnom"
  set lo_tested = 1
  set hi_tested = 0
  let count = 0
  let span = $hi - $lo
  while span > 0.010 and count < 5
    let span = span/2
    let count = count + 1
  end
  set steps = "$&count"
  set pass = 0
  while $pass < 3
    set ups = 0
    set downs = 0
    set step = 0
    while $step < $steps
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      alter vref dc = $mid
      tran 20p 60n 0 1n
      let qo = 9
      meas tran qo find v(q0) at=60n
      if qo > 5 or (qo > $tenth and qo < $q_high)
        echo "margin: q unresolved in a read of the 1"
        set good = 0
      end
      if qo > $half
        set hi = "$mid"
        let count = $downs + 1
        set downs = "$&count"
      else
        set lo = "$mid"
        let count = $ups + 1
        set ups = "$&count"
      end
      let count = $step + 1
      set step = "$&count"
    end
    if $downs > 0
      set hi_tested = 1
      break
    end
    let bound = $lo + 0.16
    set hi = "$&bound"
    set steps = 4
    let count = $pass + 1
    set pass = "$&count"
  end
  if $hi_tested eq 0
    echo "margin: the flip point of the 1 is outside three windows"
    set good = 0
  end
  let flip = ($lo + $hi)/2
  set flip1 = "$&flip"
  set resolved1 = 1
end

* FIGURES
echo "bitline at the strobe: $v_rbl_one V (1, at 50 %), $v_rbl_zero V (0, at 10 %)"
echo "old row word line while the new row decodes: $v_old_one mV (row 15), $v_old_zero mV (row 0)"
echo "flip points: $flip0 V (0), $flip1 V (1, resolved $resolved1), nominal vref $vnom V"
echo "vvdd in the first read of the 0: $v_vvdd_strobe mV below the supply at the strobe, $v_vvdd_sag mV at its lowest in the next 1 ns"
if $good > 0
  let margin0_mv = ($flip0 - $vnom)*1000
  let read_margin_mv = margin0_mv
  if $resolved1 > 0
    let margin1_mv = ($vnom - $flip1)*1000
    if margin1_mv < margin0_mv
      let read_margin_mv = margin1_mv
    end
    print margin1_mv
  end
  let zero_offset_mv = ($flip0 - $v_rbl_zero)*1000
  let rbl_drop_mv = $v_drop
  let one_below_vref_mv = $v_below
  let sn_one_v = $v_sn_one
  let sn_zero_v = $v_sn_zero
  let rep_high_v = ($v_rep_high_a + $v_rep_high_b)/2
  let rep_low_v = ($v_rep_low_a + $v_rep_low_b)/2
  let droop_mv = $v_droop_mv
  let own_write_bracket = own_write
  let rep_one_v = ($v_rep_one_a + $v_rep_one_b)/2
  let sn_read_one_v = $v_sn_read
  let vvdd_strobe_mv = $v_vvdd_strobe
  let vvdd_sag_mv = $v_vvdd_sag
  print margin0_mv zero_offset_mv
  print read_margin_mv rbl_drop_mv one_below_vref_mv
  print sn_one_v sn_zero_v rep_high_v rep_low_v droop_mv
  print own_write_bracket rep_one_v sn_read_one_v vvdd_strobe_mv vvdd_sag_mv
else
  echo "margin: failed write, read, strobe or search, no figure"
end
echo "reads:"
rusage time traniter tranpoints totiter
.endc
.end
