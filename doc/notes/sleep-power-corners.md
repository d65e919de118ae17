# Sleep power at every corner

The sleep power row is judged at tt, 25 C, as the specification gives it. The datasheet gives sleep power at every corner, so `make sleep-corners` runs the sleep_power bench at tt, ss_cold, ff_hot, sf_cold and fs_hot outside CI. Before this run the header's off leakage away from typical was only an estimate from the sizing script (9.3 uW at ff_hot, 3.4 uW at fs_hot).

Each figure is the bench's own composition: one 16-row pass and one header turn-on every 15 us, plus the gated power over 20 cycles, with the synthesized sequencer at transistor level. Every run counted 16 write word-line pulses in its pass window and read all 16 rows back after the wake.

## Results

Schematic with estimated wire loads. The sleep_power deck of commit deb5e5c and its script of commit 9a7be1c, unchanged up to commit 34600c2. tt is the run of `signoff sim signoff/tapram.toml sleep_power --corner tt`, and the other corners are the same command with `--corner ss_cold,ff_hot`, `--corner sf_cold` and `--corner fs_hot`, which together make up the make target.

| Corner | Pass energy (pJ) | Turn-on energy (pJ) | Gated power (uW) | Sequencer share (uW) | Sleep power (uW) |
|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | 115.9 | 8.8 | 2.81 | 2.65 | 11.13 |
| ss_cold (1.62 V, 0 C) | 89.2 | 3.9 | 2.12 | 2.01 | 8.32 |
| ff_hot (1.98 V, 70 C) | 164.7 | 12.6 | 13.44 | 3.59 | 25.26 |
| sf_cold (1.62 V, 0 C) | 88.3 | 4.6 | 2.15 | 2.03 | 8.34 |
| fs_hot (1.62 V, 70 C) | 96.3 | 6.8 | 3.39 | 2.16 | 10.26 |

- At every corner but ff_hot the sequencer's clocking is most of the gated power, and sleep power stays under 15 uW.
- At ff_hot the gated power is 13.4 uW, of which 9.9 uW is not the sequencer's. That is the size the sizing script estimated for the header's off leakage at ff_hot, so the estimate stands. Sleep power there is 25.3 uW, beyond the 15 uW that the specification gives for typical.
- The pass energy follows the supply and temperature. At ff_hot it is 1.42 times the tt figure, against 1.21 for the square of the supply alone.

The ff_hot figure gates nothing, since the row is a typical one, but the datasheet must state it.

## Not run

Mismatch was not run on the sleep power. The figures use the estimated wire loads of the schematic, not an extraction.
