# Read margin bracket of the 1

The strobe of a read comes from the replica pair of the row being read, so the margin of a data 1 depends on how strong that pair is against the data cell. The margin deck reads the 1 of row 0 against a replica level chosen by the deck parameter `own_write_replica`:

| own_write_replica | Replicas of row 0 in the read of the 1 | Data 1 of row 0 in the read |
|---|---|---|
| 0, the default and the read_margin row | the level that the write at 1.98 V leaves (read at 46 ns, before the supply falls) | written over a 0 at the corner's supply |
| 1 | the level that the write of the 1 leaves (read at 101.5 ns, after that pulse) | the same write, less the droop bound of 17 us |

`signoff sim signoff/tapram.toml margin --at own_write_replica=1` selects the second. Every run prints `own_write_bracket`, `rep_one_v` (the mean of the two replica levels it read with) and `sn_read_one_v`, and echoes the bracket with both replica levels, so each log shows which bracket it took. With the default, the deck gave the same figures as before at ss_cold on the tree of commit 2c44138: 235 mV on the nominal sample with the 1's bitline 240.3 mV below vref at the strobe, and 164.3 mV at mean less 3 sigma over the row's 30 samples (mean 225.2 mV, sigma 20.3 mV, lowest sample 157.0 mV).

## What a write pulse does to the replicas

- The write word-line enable and rep_x share the clock-low and act inputs in tapram_timing, so every pulse that writes a row's data also writes its replica pair, through the same WWL.
- rep_x is high from the start of the pulse until the third timer stage falls. The always-on last stage holds the replica WBL low meanwhile and high for the rest of the pulse, so the replica is taken to 0 first, whatever it held.
- A data 1 written over a 0 starts from its 0 and writes for the whole pulse. A data 1 written over a higher 1 does not fall. Its WBL is at vdd, above the node, so the write device can only charge it, and at that gate voltage it barely conducts. After any pulse the data 1 is therefore at least as high as a fresh 1, and the replica is a fresh 1 that lost its 0 phase.

The replica bench confirms this at the corners where the strobe is earliest or the pulse shortest. Its replica starts at 1.15 V, each pulse writes one data cell from 0 to 1, and the gap is the highest of the four pulses (`signoff sim signoff/tapram.toml replica --corner C`, with `--at` for the crossings, extracted core).

| Corner | Pulse tw (ns) | Replica WBL low (ns) | Lowest replica SN in each pulse (mV) | Replica above the fresh 1 (mV) |
|---|---|---|---|---|
| ss_cold | 18.4 | 5.1 | -8.9 to -2.1 | -10.7 |
| sf_cold | 17.2 | 4.7 | -5.0 to -0.3 | -10.9 |
| fs_hot | 16.2 | 4.2 | -3.3 to -0.6 | -12.1 |
| fs_hot at 0 C | 14.9 | 4.0 | -16.0 to -1.1 | -9.6 |
| ff_hot | 9.8 | 2.8 | 0.1 to 0.3 | -13.8 |
| ff_hot at 0 C | 8.4 | 2.3 | 0.1 to 0.2 | -11.1 |
| ff_hot at 1.62 V | 14.6 | 3.9 | -3.4 to -1.0 | -12.4 |

The replica reaches 0 in every pulse and ends 10 to 14 mV below a fresh data 1 at every corner run.

## Access sequences

We worked through the sequences that could leave a replica stronger than the 1 it times.

- Supply fall after a write. A write at 1.98 V leaves the data 1 and its replicas at the 1.98 V level (1.10 to 1.26 V in the margin runs). Until the row is accessed again both stay there, matched. The next access writes the row at the lower supply and takes the replicas through 0 to that level. The data 1 then either is written over a 0 to the same level or keeps its higher level as a 1 over a 1. No sequence leaves the replicas at the 1.98 V level and the data at the 1.62 V level, because that needs a pulse that writes the data and not its replicas.
- Supply rise between write and read. Data and replicas both sit at the lower supply's level and still match. The read at the higher supply moves the detector's threshold up with vvdd while vref stays 200 mV below vdd, so the 1 gets more time. The 0 gets a later strobe than the deck's own bracket for the 0 (fresh replicas at the read supply), which we ran separately (below).
- Ageing between accesses. The refresh allows 340 cycles (17 us) between writes of a row. In the sleep bias both cells see the same WBL and WWL and age together. Awake they do not: a data cell's WBL is low whenever another row writes a 0 in its column, for the pulse and about 1 ns after it, while the replica WBL is low only in the 0 phase of each pulse, about 0.27 of it. So a data 1 can droop further than its replicas. The own-write bracket takes the deck's droop bound off the data 1 and none off the replicas. The bound is the probe's leakage (the write device with WBL and WWL at 0 V, its storage side at vdd/2) into 3 fF for 17 us, 4.6 to 27.2 mV over the places run (ss_cold 4.6 mV, ff_hot 17.2 mV, sf at 70 C 27.2 mV). At 0 C it is the simulator's gmin, not the device.
- Sleep and wake. In sleep every WWL is clamped to vss and every WBL, the replica's included, is parked at vdd. A timed pass writes each row and its replicas together at the supply of the moment. A wake abandons the pass, and the rows it did not reach keep the pair from their last pulse, which the awake rule then rewrites.
- Power-up. The replicas can start near 0 V. They then strobe late or not at all, which only lengthens a read of a 1. The row's second access is held by the power-up bench.

The present bracket is therefore a state that no access produces. The own-write bracket is the worst state for the 1 that the accesses above can produce.

## Conclusion

- The specification's row keeps the present bracket at ss_cold. It is the stricter test, since its replicas strobe earlier than any real access would, and it passes there.
- The own-write bracket is run at every corner and at the crossings that `signoff sim` reaches, with samples where the strobe comes earliest or the 1 is weakest (`make margin-crossings`). A place where it misses 50 mV at mean less 3 sigma is a failure at an allowed condition and must become a row.
- The strobe is not changed. Its trip still follows the P/N ratio (design note "Blocks at the crossings of the specified ranges").

## Results

Margin bench on the extracted core, other blocks from their schematics, nominal devices: `make margin-crossings-nominal JOBS=3` on the tree of commit 6af7e94 with the margin deck changed (its bracket switch and its read window, design note "Margin deck reading q before a late strobe"). R and C follow the named corner at a crossing, so ss_0c_1v62_rc_low is ss_cold with R and C high, and ff_70c_1v62_rc_high and ff_0c_1v98_rc_high have R and C low. sf_0c_1v62 and fs_70c_1v62 are sf_cold and fs_hot. The margin is the smaller of the two, which is the 0's in every run but one. The data 1 column is how far its bitline is below nominal vref when the strobe crosses half the supply.

| Corner or crossing | Devices, temperature, supply | Present bracket (mV) | Data 1 below vref, present (mV) | Own-write bracket (mV) | Data 1 below vref, own (mV) |
|---|---|---|---|---|---|
| tt | tt, 25 C, 1.8 V | 245 | 753.3 | 245 | 976.6 |
| ss_cold | ss, 0 C, 1.62 V, R/C high | 235 | 239.6 | 235 | 807.4 |
| ff_hot | ff, 70 C, 1.98 V, R/C low | 275 | 1170.5 | 275 | 1135.5 |
| sf_cold | sf, 0 C, 1.62 V | 245 | 658.9 | 245 | 1030.5 |
| fs_hot | fs, 70 C, 1.62 V | 255 | 209.4 | 255 | 558.0 |
| fs_hot at 0 C | fs, 0 C, 1.62 V | 51.8 (the 1) | 70.5 | 255 | 582.3 |
| ff_hot at 1.62 V | ff, 70 C, 1.62 V, R/C low | 275 | 497.4 | 275 | 748.6 |
| ff_hot at 0 C | ff, 0 C, 1.98 V, R/C low | 265 | 1215.8 | 265 | 1200.7 |
| sf_cold at 70 C | sf, 70 C, 1.62 V | 245 | 726.2 | 245 | 924.7 |

At ff_hot and ff_hot at 0 C both brackets read with the same replicas, because both writes are at 1.98 V there. The own-write column then differs only by the data's droop bound. The same target on the tree of commit 2c44138, before the skew guard and with the read window at 57.5 ns, gave the same margins in every run and data 1 distances within 10.6 mV of these.

Samples, 30 each, own-write bracket at the four places that `make margin-crossings-sampled` runs, and the read_margin row's own run at ss_cold in the present bracket for comparison. These are `signoff sim signoff/tapram.toml margin` runs with the same arguments as the target, into build/final_margin/ (the ff 1.62 V one with -j 3), on the tree of commit 1e1523d, summarized by `python3 -m tapram.margin_summary`:

| Corner or crossing | Bracket | Mean (mV) | Sigma (mV) | Mean less 3 sigma (mV) | Lowest sample (mV) | Lowest data 1 below vref (mV) |
|---|---|---|---|---|---|---|
| fs_hot | own write | 256.7 | 12.3 | 219.6 | 235.0 (sample 22) | 429.8 |
| fs_hot at 0 C | own write | 253.7 | 11.1 | 220.5 | 235.0 (sample 22) | 358.7 |
| sf_cold | own write | 247.7 | 12.3 | 210.8 | 225.0 (sample 22) | 871.9 |
| ff_hot at 1.62 V | own write | 277.7 | 13.6 | 236.8 | 255.0 (sample 22) | 604.5 |
| ss_cold (row read_margin) | present | 227.0 | 19.3 | 169.1 | 163.3 (sample 17) | 148.6 |

Every place clears 50 mV at mean less 3 sigma by at least 119 mV, so no case becomes a row. In the own-write bracket the 0 sets the margin in every sample; the 1 is at least 358.7 mV below vref at the strobe.

The present bracket's samples were not run here. At fs, 0 C, 1.62 V its nominal sample already leaves the data 1 only 70.5 mV below vref, against 582.3 mV with the own-write bracket.

### Supply rise between write and read

A copy of the deck writes cycles 2 and 3 at 1.62 V (inputs, act, vref and the header enable at the same level) and reads at the corner's supply, so both the 1 and the 0 are read at the higher supply against replicas written at 1.62 V. It was run through a configuration of its own that includes signoff/tapram.toml, with `--at own_write_replica=1` and nominal devices, on the working tree just ahead of commit 6af7e94 (its timing block already as committed) with the read window at 57.5 ns. Every read had resolved well inside that window.

| Corner | Margin (mV), writes at 1.62 V / at the corner | Strobe of the 0, 10 % point (ns in the bench) | Data 1 below vref (mV), writes at 1.62 V / at the corner |
|---|---|---|---|
| ff_hot, 1.98 V | 275 / 275 | 54.68 / 54.38 | 818.6 / 1135.5 |
| tt, 1.8 V | 245 / 245 | 55.48 / 55.12 | 800.4 / 976.6 |

The strobe comes 0.3 to 0.4 ns later, and neither value loses margin at the bench's 10 mV resolution. Samples of this case were not run.

## Open points

- The crossings whose R and C go against the devices (ss with R and C low, ff with R and C high) are run with the named corner's R and C, because `signoff sim` takes them from the corner. A lower MIM capacitance lightens the replica bitline's 11.4 fF load, so ss with R and C low would strobe earlier than ss_cold. It is listed in signoff/pending.
- The present bracket was sampled at ss_cold alone, as its row asks.
