# Sleep power counted a 12-row pass

The sleep figure is one refresh pass and one header turn-on every 15 us, plus the gated power. The bench takes the pass from the entry pass that runs when sleep_n falls with the last write, from the edge after that write to the header turning off.

In the first program the power-up wake was followed by six idle cycles. A wake makes a pass due, and an awake macro refreshes one row in every cycle without an access, so the sequencer refreshed rows 0 to 3 before the first write. Only rows 4 to 15 were left for the entry pass. Replayed in Icarus, the window held 12 write word-line pulses, and the bench reported 88.3 pJ for what it called a pass. Scaled to 16 rows the figure was about 2 uW low.

## Fix

- The program writes row 0 in every cycle from the power-up wake on, then swaps rows 1 to 15 with sleep_n falling on the last swap. No cycle after the wake is idle, so the whole pass is left to the entry. The writes issued before ready rises are dropped by the sequencer, and the later ones write the same word.
- The bench counts the rising write word-line pulses of every row between the edge after the last write and the header turning off (`pass_pulses`). It prints no sleep figure unless each of the 16 rows has exactly one pulse there.
- tests/test_programs.py replays the program through the sequencer RTL with pgood 10 ns and 70 ns behind hdr_en and requires the 16 rows in the window. tests/test_benches.py feeds the pulse count a pass cut to 12 rows and a row written twice, and both must fail.

## Results

Schematic with estimated wire loads, `signoff sim signoff/tapram.toml sleep_power --corner tt`. The first program is the run of commit 49951c1, the whole pass that of commit 9a7be1c.

| Term | First program (12 rows) | Whole pass |
|---|---|---|
| Write word-line pulses in the pass window | not counted (12 in Icarus) | 16 |
| Pass energy (pJ) | 88.3 | 115.9 |
| Header turn-on energy (pJ) | 8.8 | 8.8 |
| Gated power (uW) | 2.72 | 2.81 |
| Sequencer share of the gated power (uW) | 2.61 | 2.65 |
| Sleep power (uW) | 9.19 | 11.13 |

The pass energy grows by 27.6 pJ for four more rows, about 6.9 pJ a row. The row (at most 15 uW at tt) is still met, with 3.9 uW to spare.
