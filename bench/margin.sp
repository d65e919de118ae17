tapram margin: bitline signal against vref at strobe, with the column's own offset
.param vdd=1.8 vref_drop=0.2
.param vref_set={vdd-vref_drop}
.include ../spice/array.spice
.include ../spice/column.spice

* SUPPLIES
vsup vdd 0 {vdd}
vgnd vss 0 0
vvirt vvdd vdd 0

* ARRAY
* rows 0 and 1 of column 0 hold opposite data, the other rows and columns stay idle
xarray vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl0 rwl1
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss wwl0 wwl1
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl0 wbl_rep
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 rbl_rep
+ pre_b vvdd vdd vss tapram_array

* COLUMN UNDER TEST
xcol rbl0 vref sa_en vss vss vss x q vvdd vdd vss tapram_column
xdecap vref vss tapram_vref_decap

* STIMULUS
* 8 ns write pulses, the shortest at ff_hot: row 0 gets 1, row 1 gets 0
* reads at 20, 28 and 36 ns go row 0, row 1, row 0, so each target follows opposite data
vwwl0 wwl0_s 0 pwl(0 0 1n 0 1.1n {vdd} 9n {vdd} 9.1n 0)
vwwl1 wwl1_s 0 pwl(0 0 10n 0 10.1n {vdd} 18n {vdd} 18.1n 0)
vwbl0 wbl0_s 0 pwl(0 {vdd} 9.6n {vdd} 9.7n 0 18.6n 0 18.7n {vdd})
vwblr wbl_rep_s 0 {vdd}
vpre pre_b_s 0 pwl(0 0 20n 0 20.1n {vdd} 26.5n {vdd} 26.6n 0 28n 0 28.1n {vdd} 34.5n {vdd} 34.6n 0
+ 36n 0 36.1n {vdd})
* word line and strobe edges are moved to the replica timing by the control block
vrwl0 rwl0_s 0 pwl(0 0 20.5n 0 20.6n {vdd} 23n {vdd} 23.1n 0 36.5n 0 36.6n {vdd} 39n {vdd} 39.1n 0)
vrwl1 rwl1_s 0 pwl(0 0 28.5n 0 28.6n {vdd} 31n {vdd} 31.1n 0)
vsa sa_en_s 0 pwl(0 0 22n 0 22.1n {vdd} 26n {vdd} 26.1n 0 30n 0 30.1n {vdd} 34n {vdd} 34.1n 0 38n 0 38.1n {vdd})
vref vref_s 0 dc {vref_set}
rwwl0 wwl0_s wwl0 1k
rwwl1 wwl1_s wwl1 1k
rwbl0 wbl0_s wbl0 1k
rwblr wbl_rep_s wbl_rep 1k
rpre pre_b_s pre_b 1k
rrwl0 rwl0_s rwl0 1k
rrwl1 rwl1_s rwl1 1k
rsa sa_en_s sa_en 1k
rref vref_s vref 1k

* detector threshold of the replica bitline
rh1 vdd half 100k
rh2 half vss 100k

.control
set num_threads=1

* REPLICA TIMING
* The strobe follows the replica bitline crossing vdd/2 by tdetect, the detector and
* strobe buffer delay budgeted for the timing block. The word line falls 1 ns after it.
let tdetect = 0.3n
tran 20p 42n 0 500p
meas tran tc1 when v(rbl_rep)=v(half) fall=1 from=20n to=26n
meas tran tc2 when v(rbl_rep)=v(half) fall=1 from=28n to=34n
meas tran tc3 when v(rbl_rep)=v(half) fall=1 from=36n to=42n
let vdd_now = v(vdd)[0]
let half_now = v(half)[0]
let vnom = v(vref)[0]
set vddv = "$&vdd_now"
set half = "$&half_now"
set vnom = "$&vnom"
let edge = 0.1n
let t = tc1 + tdetect
set s1 = "$&t"
let t = t + edge
set s1e = "$&t"
let t = t + 1n
set w1 = "$&t"
let t = t + edge
set w1e = "$&t"
let t = tc2 + tdetect
set s2 = "$&t"
let t = t + edge
set s2e = "$&t"
let t = t + 1n
set w2 = "$&t"
let t = t + edge
set w2e = "$&t"
let t = tc2 + tdetect + 2n
set d2 = "$&t"
let t = tc3 + tdetect
set s3 = "$&t"
let t = t + edge
set s3e = "$&t"
let t = t + 1n
set w3 = "$&t"
let t = t + edge
set w3e = "$&t"
let t = tc3 + tdetect + 2n
set d3 = "$&t"
alter @vsa[pwl] = [ 0 0 $s1 0 $s1e $vddv 26n $vddv 26.1n 0 $s2 0 $s2e $vddv 34n $vddv 34.1n 0 $s3 0 $s3e $vddv ]
alter @vrwl0[pwl] = [ 0 0 20.5n 0 20.6n $vddv $w1 $vddv $w1e 0 36.5n 0 36.6n $vddv $w3 $vddv $w3e 0 ]
alter @vrwl1[pwl] = [ 0 0 28.5n 0 28.6n $vddv $w2 $vddv $w2e 0 ]

* NOMINAL READS
tran 20p 42n 0 500p
meas tran q0 find v(q) at=$d2
meas tran q1 find v(q) at=$d3
meas tran rbl_one find v(rbl0) at=$s3
meas tran rbl_zero find v(rbl0) at=$s2
let good = 1
if q0 > $half
  let good = 0
end
if q1 < $half
  let good = 0
end
let drop = ($vddv - rbl_one)*1000
let lo = rbl_zero - 0.3
let hi = rbl_zero + 0.1
set good = "$&good"
set dropv = "$&drop"
set rzero = "$&rbl_zero"
set rone = "$&rbl_one"
set lo = "$&lo"
set hi = "$&hi"

* ZERO: BISECT VREF
* q reads 1 above the flip point, 0 below it
repeat 8
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alter vref dc = $mid
  tran 20p 34n 0 500p
  meas tran qz find v(q) at=$d2
  if qz > $half
    set hi = "$mid"
  else
    set lo = "$mid"
  end
end
let flip = ($lo + $hi)/2
let margin0 = (flip - $vnom)*1000
let inside = 1
if flip < $rzero - 0.298
  let inside = 0
end
if flip > $rzero + 0.098
  let inside = 0
end
set margin0 = "$&margin0"
set inside = "$&inside"
print flip margin0

* ONE: CHECK AT THE SAME DISTANCE
* the 1 needs its own bisection only when it is the closer of the two
let vcheck = $vnom - $margin0/1000
set vcheck = "$&vcheck"
alter vref dc = $vcheck
tran 20p 42n 0 500p
meas tran qc find v(q) at=$d3
let margin1 = 1000
if qc < $half
  let lo = $rone - 0.1
  let hi = $rone + 0.3
  set lo = "$&lo"
  set hi = "$&hi"
  repeat 8
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter vref dc = $mid
    tran 20p 42n 0 500p
    meas tran qo find v(q) at=$d3
    if qo > $half
      set hi = "$mid"
    else
      set lo = "$mid"
    end
  end
  let flip1 = ($lo + $hi)/2
  let margin1 = ($vnom - flip1)*1000
  if flip1 < $rone - 0.098
    set inside = 0
  end
  if flip1 > $rone + 0.298
    set inside = 0
  end
end
set margin1 = "$&margin1"

* FIGURES
* no figure after a wrong nominal read or a flip point at the edge of its search window
let ok = $good * $inside
if ok > 0.5
  let read_margin_mv = $margin0
  if $margin1 < $margin0
    let read_margin_mv = $margin1
  end
  let rbl_drop_mv = $dropv
  print read_margin_mv rbl_drop_mv
else
  echo "margin: wrong nominal read or flip point outside the search window, no figure"
end
.endc
.end
