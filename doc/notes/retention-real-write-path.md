# Retention on the real write path

The retention deck writes row 0 through tapram_decoder, tapram_wl_driver, tapram_timing and the always-on WBL stage of tapram_aon at 1.62 V, with a 1 in column 0 and a 0 in column 1. iso then rises, so the always-on NAND2 parks every WBL at vdd and the clamps hold every word line at vss. Each microsecond iso falls for one short cycle, in which the real timing block opens RWL and strobes both columns. act falls before clk does, so the cycle has no write phase and the read is not written back. The header is not in the slice and vvdd is tied to vdd, so the periphery stays powered between reads. Only the cells' bias matters for retention, and that is the sleep bias.

## Results

Schematic with estimated wire loads, ff_hot at vdd 1.62 V, nominal devices (`--samples 0`).

| Figure | Value |
|---|---|
| Stored 1 at 0.9 us and 60 us (V) | 0.972, 0.959 |
| Stored 0 at 0.9 us and 60 us (V) | -0.124, 0.023 |
| Reads with a strobe | 60 of 60 |
| t_retention_us | 60 |

Both values read right at all 60 reads. The 0 rises by about 2.5 mV/us through the write device toward the parked WBL, so it is far from the sense threshold at 60 us.

The run takes about 5 minutes of CPU, one of them the parse. The 60 short read cycles set the time steps (about 175 a cycle), and a coarser tmax for the holds changed nothing.
