# Margin deck with written levels and a bracketed replica

The margin deck reads column 0 through tapram_decoder, tapram_wl_driver and tapram_timing, with vvdd from tapram_header, the array and the always-on edge. Each run is one sample. A write transient first stores the data and replica levels through the real write path, then `reset` loads those levels as `.ic` parameters for the reads, with the same mismatch draw.

## Write transient

The write transient runs three write cycles. tog does not toggle, so no read word line opens and each cycle only writes.

| Cycle | Supply | Row and data | What it leaves |
|---|---|---|---|
| 1 | 1.98 V | row 0, data 0 | replicas of row 0 at their 1.98 V level, read 0.5 ns before the supply falls |
| 2 | corner | row 0, data 1 | a 1 written over a 0, the lowest 1 the write path gives |
| 3 | corner | row 15, data 0 | a 0 written over a 1, and the replicas of row 15 fresh at the corner's supply |

The supply falls from 1.98 V to the corner's own between 46.5 and 49.5 ns, after the first write pulse. The deck fails if the word line of row 0 has not fallen below 50 mV by 45.5 ns, half a nanosecond before the replica level is read.

The levels are read 0.5 ns before the next rising edge, while WBL0 still holds the 0 of cycle 3. Every read transient starts with q low, so WBL0 also starts low and rises at the first clock edge, as it does after that write. Without this `.ic`, the SR latch came out of the operating point at 0.72 V in some transients and at a full level in others.

## Replica range

A replica strobes earliest when its level is highest and latest when it is lowest. We read each value with the replica at the end of its range that is worst for it:

- For the 1, the replicas of row 0 are at the level that a write at 1.98 V leaves, the highest supply. A supply fall after that write is the case of the replica written from zero, and the next write of the row removes it. Until then the replica strobes early, which shortens the 1's discharge. No access leaves the replicas at that level with the data at the corner's, so `own_write_replica=1` reads the 1 against the replicas of its own write instead (design note "Read margin bracket of the 1").
- For the 0, the replicas of row 15 are a fresh write at the corner's supply, less the droop of 17 us. The refresh row allows 340 cycles (17 us) between writes of a row. The droop comes from a copy of the write device in the deck with WBL and WWL at 0 V, the worst bias, and its storage side held at vdd/2, near a written 1. Its current over 17 us into 3 fF, the smallest storage capacitance the plan allows, gives the droop. A lower replica strobes later, which gives the 0's bitline more time to leak.

The probe current at ss_cold is 0.82 pA, which is the simulator's gmin on the storage junction rather than channel leakage, so the 4.6 mV of droop there is an upper bound. The real droop in 17 us at 0 C is well under 1 mV.

The data cells are written at the corner's supply in every run, so the write devices' mismatch now moves the stored levels. The 1 of row 0 and the 0 of row 15 are not aged. The rise of a stored 0 with age is covered by the retention deck.

## Search

Each read follows a read of the opposite data through the decoder, as before.

- The 0 (row 0, then row 15) is bisected in five steps over 160 mV around the corner's supply, which gives 5 mV. If every step falls on one side, the window moves that way from its last tested step, up to twice.
- The 1 (row 15, then row 0) is then read once with vref as far below nominal as the 0's flip point is above it. If it still reads 1, its margin is the larger and the figure is the 0's. Otherwise the 1 is bisected between that point and nominal vref to 5 mV, and its window moves up past nominal vref if it must.

The first read of the 0 also gives the 0's bitline at the strobe's 10 % point and the old row's word line, and the read of the 1 gives the data 1's bitline at the strobe.

## Figures

| Figure | Meaning |
|---|---|
| read_margin_mv | the smaller of the two distances of the flip points from nominal vref |
| margin0_mv, margin1_mv | each distance; margin1_mv only when the 1 was bisected |
| zero_offset_mv | the 0's flip point above its bitline at the strobe's 10 % point. Its spread over the samples is the column's own offset |
| one_below_vref_mv | how far the data 1's bitline is below nominal vref when the strobe crosses 50 % |
| rbl_drop_mv | the fall of the data 1's bitline at that point |
| sn_one_v, sn_zero_v, rep_high_v, rep_low_v, droop_mv | the written levels and the replica range |

The deck prints no figure when a level or measure fails, when a read has no strobe, when the supply after `reset` is not the corner's, or when a flip point is outside three windows.
