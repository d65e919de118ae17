tapram retention: a stored 1 and a stored 0 held with the periphery gated, read every 11 us
.param vdd=1.8 vref_drop=0.2
* Each read, with the header turned on for it, costs far more than a hold. Five reads 11 us
* apart cover the 20 us limit (the read at 22 us) and the 50 us stretch row (55 us).
.param spacing=11u reads=5
.csparam spacing={spacing}
.csparam reads={reads}
.include $ROOT/spice/array.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/wl_driver.spice
.include $ROOT/spice/timing.spice
.include $ROOT/spice/aon.spice
.include $ROOT/spice/header.spice

* A 0.1 mV node tolerance halves the iterations of the 11 us holds and moves the stored levels at
* 55 us by under 0.1 mV. Device bypass must stay off: it let the stored 1 rise over the holds.
* The default gmin of 1e-12 S across the storage node's junctions drains about 1 pA from a stored 1,
* far more than the cell's own leakage, so it is set to 1e-18 S.
.options vntol=1e-4 gmin=1e-18

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0

* WRITE
* One write cycle at 2 ns puts 1 in column 0 and 0 in column 1 of row 0. iso rises at 50 ns and
* the header turns off one cycle later, as after the last write of a pass.
vclk_w clk_w 0 pwl(0 0 2n 0 2.1n {vdd} 27n {vdd} 27.1n 0)
vact_w act_w 0 pwl(0 {vdd} 48n {vdd} 48.1n 0)
vtog_w tog_w 0 pwl(0 0 2.4n 0 2.5n {vdd})
viso_w iso_w 0 pwl(0 0 50n 0 50.1n {vdd})
vhdr_w hdr_w 0 pwl(0 {vdd} 100.4n {vdd} 100.5n 0)
vwsel wsel_s 0 pwl(0 {vdd} 48n {vdd} 48.1n 0)

* READS
* Read k at k * spacing follows the sequencer's timed pass, its outputs 0.4 ns after each edge.
* The header turns on one cycle before the edge that samples pgood, iso falls at that edge, the
* read edge comes next, iso rises one cycle later and the header turns off one cycle after that.
* clk pulses at the read alone, since the edges in between find act low and cost time points.
* It is high for 10 ns, which holds the strobe at every corner, and act falls before clk does,
* so the read is never written back.
vclk_r clk_s clk_w pulse(0 {vdd} {spacing} 100p 100p 9.9n {spacing})
vact_r act_s act_w pulse(0 {vdd} {spacing+0.4n} 100p 100p 7.5n {spacing})
vtog_r tog_s tog_w pulse(0 {-vdd} {spacing+0.4n} 100p 100p {spacing-0.2n} {2*spacing})
viso_r iso_s iso_w pulse(0 {-vdd} {spacing-49.6n} 100p 100p 99.9n {spacing})
vhdr_r hdr_s hdr_w pulse(0 {vdd} {spacing-99.6n} 100p 100p 199.9n {spacing})

* INPUTS THROUGH 1 KOHM
vrow row_s 0 0
vuread uread_s 0 0
vone one_s 0 {vdd}
vref vref_s 0 {vdd-vref_drop}
rclk clk_s clk 1k
ract act_s act 1k
rtog tog_s tog 1k
riso iso_s iso 1k
rhdr hdr_s hdr_en 1k
rwsel wsel_s wsel 1k
rrow0 row_s row0 1k
rrow1 row_s row1 1k
rrow2 row_s row2 1k
rrow3 row_s row3 1k
ruread uread_s uread 1k
rdin0 one_s din0 1k
rdin1 row_s din1 1k
rref vref_s vref 1k

* POWER
xheader hdr_en vvdd pgood vdd vss tapram_header
cpgood pgood vss 5f

* ROW PATH
xdecoder row0 row1 row2 row3 tog dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 dtog vvdd vdd vss tapram_decoder
xdrivers dec0 dec1 dec2 dec3 dec4 dec5 dec6 dec7 dec8 dec9 dec10 dec11 dec12 dec13 dec14 dec15 rwl_en wwl_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vvdd vdd vss tapram_wl_driver
xtiming clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss tapram_timing

* ARRAY
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep pre_b vvdd vdd vss tapram_array

* COLUMNS
* Columns 0 and 1 are placed. The strobe and wphase carry the estimated gate load of the other 14
* columns and their wire.
xcolumn0 rbl0 vref sa_en wphase wsel din0 x0 q0 vvdd vdd vss tapram_column
xcolumn1 rbl1 vref sa_en wphase wsel din1 x1 q1 vvdd vdd vss tapram_column
csa_load sa_en vss 55f
cwp_load wphase vss 30f
xdecap vref vss tapram_vref_decap

* ALWAYS-ON EDGE
xedge vdd vss iso x0 x1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss rep_x wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wbl_rep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 q0 q1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss ur_en dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 tapram_aon

.control
set num_threads=1
save clk sa_en iso q0 q1 vvdd pgood hdr_en v(xarray.xc0_0.sn) v(xarray.xc0_1.sn)
let vnow = @vsup[dc]
let half = vnow/2
let stop = reads*spacing + 20n
tran 50p $&stop 0 500n

* WRITE
let last = reads*spacing
meas tran sn_one find v(xarray.xc0_0.sn) at=0.9u
meas tran sn_zero find v(xarray.xc0_1.sn) at=0.9u
meas tran end_one find v(xarray.xc0_0.sn) at=$&last
meas tran end_zero find v(xarray.xc0_1.sn) at=$&last
echo "storage nodes (V): 1 from $&sn_one to $&end_one, 0 from $&sn_zero to $&end_zero over 0.9 to $&last s"

* READS
* Each read needs the rail gated below 50 mV before the header turns on, pgood high before the
* edge that samples it, and a strobe. q0 must then read 1 and q1 read 0, 9 ns after clk rises.
* Every measure is primed with an impossible value, so one that fails can't pass an old result.
let gated = vector(reads)*0
let powered = vector(reads)*0
let strobed = vector(reads)*0
let good = vector(reads)*0
let k = 1
while k <= reads
  let t0 = k*spacing
  let t_off = t0 - 101n
  let t_pgood = t0 - 50.1n
  let t1 = t0 + 9n
  let rail = 99
  let power = -99
  let peak = -99
  let one = -99
  let zero = 99
  meas tran rail find v(vvdd) at=$&t_off
  meas tran power find v(pgood) at=$&t_pgood
  meas tran peak max v(sa_en) from=$&t0 to=$&t1
  meas tran one find v(q0) at=$&t1
  meas tran zero find v(q1) at=$&t1
  if rail < 0.05
    let gated[k-1] = 1
  end
  if power > half
    let powered[k-1] = 1
  end
  if peak > half
    let strobed[k-1] = 1
    if one > half and zero < half
      let good[k-1] = 1
    end
  end
  let k = k + 1
end

* FIGURES
* the time of the last read before the first wrong one; no figure if any read was not a proper one
let k = 0
let last_good = 0
let open = 1
while k < reads
  if good[k] < 0.5
    let open = 0
  end
  if open > 0.5
    let last_good = (k + 1)*spacing
  end
  let k = k + 1
end
let ungated = reads - mean(gated)*reads
let unpowered = reads - mean(powered)*reads
let missing = reads - mean(strobed)*reads
if ungated > 0.5
  echo "retention: the rail was above 50 mV before $&ungated of the reads, so the periphery was not gated: no figure"
else
  if unpowered > 0.5
    echo "retention: pgood was low at the sampling edge of $&unpowered reads: no figure"
  else
    if missing > 0.5
      echo "retention: $&missing reads without a strobe: no figure"
    else
      let t_retention_us = last_good*1e6
      print t_retention_us
    end
  end
end
rusage elapsed time traniter tranpoints totiter
.endc
.end
