tapram retention: a stored 1 and a stored 0 held under sleep bias, read every 1 us
.param vdd=1.8 vref_drop=0.2
.include ../spice/array.spice
.include ../spice/column.spice

* SUPPLIES
* the column stays powered, so a read can be taken every 1 us; the cells see the sleep bias
vsup vdd 0 {vdd}
vgnd vss 0 0
vvirt vvdd vdd 0

* ARRAY
* every row is written at once: column 0 with 1, column 1 with 0; row 0 is read
xarray rwl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl0 wbl1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl_rep
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_rep
+ pre_b vvdd vdd vss tapram_array

* COLUMNS
xone rbl0 vref sa_en vss vss vss x0 q0 vvdd vdd vss tapram_column
xzero rbl1 vref sa_en vss vss vss x1 q1 vvdd vdd vss tapram_column
xdecap vref vss tapram_vref_decap

* STIMULUS
* a 10 ns write pulse, then WWL low and every WBL parked at vdd, the sleep bias
* read k opens precharge at k us; word line and strobe edges are set by the control block
vwwl wwl_s 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
vwbl0 wbl0_s 0 {vdd}
vwbl1 wbl1_s 0 pwl(0 {vdd} 0.4n {vdd} 0.5n 0 11.6n 0 11.7n {vdd})
vwblr wbl_rep_s 0 {vdd}
vpre pre_b_s 0 0
vrwl rwl0_s 0 0
vsa sa_en_s 0 0
vref vref_s 0 {vdd-vref_drop}
rwwl wwl_s wwl 1k
rwbl0 wbl0_s wbl0 1k
rwbl1 wbl1_s wbl1 1k
rwblr wbl_rep_s wbl_rep 1k
rpre pre_b_s pre_b 1k
rrwl rwl0_s rwl0 1k
rsa sa_en_s sa_en 1k
rref vref_s vref 1k

* detector threshold of the replica bitline
rh1 vdd half 100k
rh2 half vss 100k

.control
set num_threads=1
let reads = 60
let tdetect = 0.3n
let edge = 0.1n
let vdd_now = @vsup[dc]
set vddv = "$&vdd_now"

* READ WINDOWS
* precharge off at k us, word line up 0.5 ns later for 4 ns, precharge back at 6.5 ns
set pre = ( 0 0 )
set rwl = ( 0 0 )
let k = 1
while k <= reads
  let t0 = k*1u
  let t1 = t0 + edge
  let t2 = t0 + 6.5n
  let t3 = t2 + edge
  set pre = ( $pre $&t0 0 $&t1 $vddv $&t2 $vddv $&t3 0 )
  let t0 = k*1u + 0.5n
  let t1 = t0 + edge
  let t2 = t0 + 4n
  let t3 = t2 + edge
  set rwl = ( $rwl $&t0 0 $&t1 $vddv $&t2 $vddv $&t3 0 )
  let k = k + 1
end
alter @vpre[pwl] = [ $pre ]
alter @vrwl[pwl] = [ $rwl ]

* REPLICA TIMING
* the strobe follows the replica bitline crossing vdd/2 by tdetect, the detector and
* strobe buffer delay budgeted for the timing block; a replica that never crosses fires no strobe
tran 20p 60.01u 0 200n
let k = 1
set sa = ( 0 0 )
set fired = ( )
while k <= reads
  let t0 = k*1u
  let t1 = t0 + 6n
  meas tran lowest min v(rbl_rep) from=$&t0 to=$&t1
  let f = 0
  if lowest < $vddv/2
    meas tran cross when v(rbl_rep)=v(half) fall=1 from=$&t0 to=$&t1
    let ts = cross + tdetect
    let te = ts + edge
    let tf = t0 + 6n
    let tg = tf + edge
    set sa = ( $sa $&ts 0 $&te $vddv $&tf $vddv $&tg 0 )
    let f = 1
  end
  set fired = ( $fired $&f )
  let k = k + 1
end
alter @vsa[pwl] = [ $sa ]

* READS
* q0 must read 1 and q1 must read 0, 2 ns after each strobe
tran 20p 60.01u 0 200n
let good = vector(61)*0
let k = 1
while k <= reads
  let t0 = k*1u + 5n
  meas tran one find v(q0) at=$&t0
  meas tran zero find v(q1) at=$&t0
  set strobed = $fired[$&k]
  if $strobed > 0.5
    if one > $vddv/2
      if zero < $vddv/2
        let good[k] = 1
      end
    end
  end
  let k = k + 1
end

* FIGURES
* retention is the last read before the first wrong one, or a missing strobe
let k = 1
let last = 0
let open = 1
while k <= reads
  if good[k] < 0.5
    let open = 0
  end
  if open > 0.5
    let last = k
  end
  let k = k + 1
end
let t_retention_us = last
print t_retention_us
.endc
.end
