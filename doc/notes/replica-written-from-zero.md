# Replica cells written from a 0

The replica strobe only tracks the data if a replica 1 sits at the level of a freshly written data 1. A write device cannot pull a storage node down while it writes a 1, so a replica that is only ever rewritten with a 1 over a 1 keeps any higher level it once had. Two cases lift it: the slow weak-inversion rise of a 1 over a 1 (about kT/q per e-fold of total word-line time, some 160 mV after 1,000 accesses at ss_cold), and a supply fall from 1.98 to 1.62 V after the replicas were written at the high supply. A replica that is too high discharges rbl_rep early, so the strobe fires before a data 1 has pulled its bitline down far enough.

The timing block therefore raises rep_x for the first part of every write pulse (until the third timer stage falls, about 0.27 of the pulse). The always-on last stage drives the replica WBL low while rep_x is high and high for the rest of the pulse, so each replica cell of the accessed row is first written to 0 and then to 1, like a data cell that changes from 0 to 1.

## Deck

bench/replica.sp runs at ss_cold (ss models, 1.62 V, 0 C) with the real tapram_timing, tapram_wl_driver, tapram_array and tapram_aon. dec7 is held high and dtog never toggles, so only the write phase of row 7 runs (no read word line opens). Four write pulses start at 30, 80, 130 and 180 ns. Column 0 writes 1, 0, 1, 0 and column 1 writes 0, 1, 0, 1, so every pulse writes one data cell from 0 to 1. The replica storage nodes of row 7 start at 1.15 V, the fresh 1 that the same deck writes at 1.98 V (ss, 0 C). Levels are sampled 0.5 ns before the next rising edge.

The deck fails unless every pulse takes the replica below 0.1 V, the replica ends within 20 mV of the fresh 1, and the gap grows by less than 2 mV from pulse 2 to pulse 4.

To show the case itself, the same deck was run on a copy whose last stage takes 0 V (the deck's `zero` node) in place of rep_x, which leaves the replica WBL at vdd as before:

```
sed -e 's/^+ rep_x wbl0/+ zero wbl0/' bench/replica.sp
```

## Results

Schematic with estimated wire loads, ss_cold. tw is 18.3 ns and the replica WBL is low for 5.0 ns of it.

| Pulse | rep_x: replica SN (V) | rep_x: fresh 1 (V) | rep_x: gap (mV) | Held low: replica SN (V) | Held low: fresh 1 (V) | Held low: gap (mV) |
|---|---|---|---|---|---|---|
| 1 | 0.8518 | 0.8626 | -10.8 | 1.1500 | 0.8623 | 287.7 |
| 2 | 0.8515 | 0.8621 | -10.6 | 1.1500 | 0.8617 | 288.3 |
| 3 | 0.8516 | 0.8627 | -11.1 | 1.1500 | 0.8623 | 287.7 |
| 4 | 0.8516 | 0.8627 | -11.1 | 1.1500 | 0.8623 | 287.7 |

With rep_x the replica falls to between -3 and -11 mV early in every pulse and ends 11 mV below the fresh data 1 from the first pulse on. The replica level changes by -0.15 mV from pulse 1 to pulse 4, so it does not grow. Because each pulse starts from 0, the level after a pulse does not depend on the cell's history, and the first pulse after a supply fall already removes the offset. The 11 mV deficit is the 5 ns that the replica's 1 loses to the 0 phase (13.3 ns against 18.3 ns of writing, about 0.3 e-folds in weak inversion). A lower replica strobes slightly later, which only deepens a data 1 at the strobe.

With rep_x held low the replica stays 288 mV above the fresh 1 on all four pulses. The copy prints no figure, as it should for this case (the row replica_written_from_zero then fails): the replica is never written to 0, the replica WBL never falls, and the gap is far beyond 20 mV.

## Not run

- Only ss_cold was run. There the replica reached its lowest level 1.2 ns after the clock fell, well inside the 5 ns 0 phase. The other corners were not run.
- The slow rise of a 1 over a 1 over 1,000 accesses was not simulated (about 50 us of transient). The held-low copy shows the supply-fall case only.
- The replica cells of the other 15 rows see their WBL low for 5 ns of every write pulse with their word line off. This is less than a data cell sees when its column writes 0 for a whole low phase, and it was not measured.
