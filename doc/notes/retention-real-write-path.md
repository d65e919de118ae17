# Retention on the real write path, with the periphery gated

The retention deck writes row 0 through tapram_decoder, tapram_wl_driver, tapram_timing and the always-on WBL stage of tapram_aon at 1.62 V, with a 1 in column 0 and a 0 in column 1. iso then rises, so the always-on NAND2 parks every WBL at vdd and the clamps hold every word line at vss, and one cycle later the header (tapram_header) turns off and its rail discharge empties vvdd.

The stored values are read every 11 us up to 55 us (every 5 us until the fourth cut of the design note "Whole-macro decks far over their CPU budget"). Each read repeats the sequencer's timed pass around one read cycle, with every output 0.4 ns after its edge:

| Time from the read edge | Event |
|---|---|
| -100 ns | hdr_en rises, the header starts up into the slice |
| -50 ns | the edge that samples pgood: iso falls and the bitlines precharge from the new rail |
| 0 | clk rises for 10 ns with act high for 7.5 ns: RWL opens and both columns are strobed |
| +50 ns | iso rises |
| +100 ns | hdr_en falls, the rail discharges |

act falls before clk does, so the cycle has no write phase and the read is not written back. The clock pulses only at the read, because the edges in between find act low and cost time points. A read counts only if vvdd was below 50 mV just before the header turned on, pgood was high before the edge that samples it, and the strobe fired. If any read misses one of these the deck prints no figure. t_retention_us is the time of the last read before the first wrong one.

Reads every 11 us resolve the figure to 11 us. The read at 22 us judges the 20 us row and the read at 55 us the 50 us stretch row. Each read costs about 265 time points because it turns the header on and off, so reads every 1 us would cost about ten times as many time points in all.

## Results

Schematic with estimated wire loads, ff_hot at vdd 1.62 V, nominal devices (`signoff sim signoff/tapram.toml retention --corner ff_hot --at vdd=1.62 --samples 0`, the deck of commit 5b32458).

| Figure | Value |
|---|---|
| Stored 1 at 0.9 us and 55 us (V) | 0.971, 0.958 |
| Stored 0 at 0.9 us and 55 us (V) | -0.126, 0.016 |
| vvdd before each turn-on (mV) | 7.5 to 7.7 |
| pgood before its sampling edge (V) | 1.605 to 1.631 |
| Reads correct | 11 of 11 |
| t_retention_us | 55 |

The stored 0 rises by about 2.6 mV/us through the write device toward the parked WBL, so it is far from the sense threshold at 55 us.

The row itself, `signoff sim signoff/tapram.toml retention` at commit 40c73f9 (ff_hot, 1.62 V, 10 mismatch samples), gives 55 us in every sample, so both the 20 us row and the 50 us stretch row are met on the schematic.

| Figure, 10 samples | Lowest | Highest |
|---|---|---|
| Stored 1 at 0.9 us (V) | 0.957 | 0.988 |
| Stored 1 at 55 us (V) | 0.945 | 0.975 |
| Stored 0 at 0.9 us (V) | -0.134 | -0.103 |
| Stored 0 at 55 us (V) | 0.009 | 0.037 |
| vvdd before each turn-on (mV) | 2.9 | 8.1 |
| pgood before its sampling edge (V) | 1.604 | 1.647 |
| t_retention_us | 55 | 55 |

A sample took 124 to 150 s of analysis time, 3,548 to 3,675 time points and 17,230 to 18,198 iterations.

## Not run

The cells are still the schematic array with estimated wire loads. The extracted array replaces it once it is drawn, and the storage node names may change with it.
