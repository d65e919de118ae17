# Blocks at the crossings of the specified ranges

The sign-off corners pair slow devices with cold and fast devices with hot. The specification's ranges allow other pairings, so every block deck in bench/blocks was run at seven crossings with `make crossings` (which calls `python3 -m tapram.crossings`). Resistors and capacitors go against the devices: low with slow transistors and high with fast ones. Each deck is judged against the budget that its block was designed to (`BUDGETS` in tapram/crossings.py), and any FAIL line of a deck counts as a miss. Decks that place the array (timing_read among them) use its extraction from `signoff extract signoff/tapram_array.toml`.

| Crossing | Devices | Temperature | Supply | R and C |
|---|---|---|---|---|
| ss_0c_1v62_rc_low | ss | 0 C | 1.62 V | low |
| ff_70c_1v62_rc_high | ff | 70 C | 1.62 V | high |
| ff_0c_1v98_rc_high | ff | 0 C | 1.98 V | high |
| sf_0c_1v62, sf_70c_1v62 | sf | 0 and 70 C | 1.62 V | typical |
| fs_0c_1v62, fs_70c_1v62 | fs | 0 and 70 C | 1.62 V | typical |

## Results

All 56 deck runs are within budget. The table gives the worst figure of each deck over the seven crossings. Most decks were run on the tree of commit 9c68d49, column_logic on d306622, and timing_pulse on 94be16f, after the write phase was moved inside the precharge phase. timing_read was rerun on the tree of commit 57225dc with the skew guard in the timing block (design note "Read enable against sequencer skew"), and its rows are from that run.

| Deck | Figure | Worst over the crossings | Budget |
|---|---|---|---|
| aon_tt | WBL fall and rise | 0.23 and 0.41 ns (ss_0c_1v62_rc_low) | at most 2 ns |
| aon_tt | RWL in sleep, WBL drop in sleep | 0.33 mV, 0.03 mV | at most 50 mV |
| array_cell | written 1 at the storage node | 0.821 V (fs_0c_1v62) | at least 0.5 V |
| array_cell | cell read | 0.83 ns (fs_0c_1v62) | at most 4 ns |
| column_logic | strobe to q | 577 ps (ss_0c_1v62_rc_low) | at most 1,000 ps |
| decoder_delay | decode | 0.51 ns (ss_0c_1v62_rc_low) | at most 2 ns |
| decoder_delay | dtog behind the slowest dec line | 42 ps (sf_0c_1v62) | above 0 |
| wl_driver_edges | WWL on, WWL fall | 198 ps, 154 ps | at most 2,000 ps |
| wl_driver_edges | unselected WWL and RWL bump | 39 mV (fs_70c_1v62), 1.8 mV | at most 100 mV |
| timing_pulse | write pulse | 8.43 ns (ff_0c_1v98_rc_high) to 18.36 ns (ss_0c_1v62_rc_low) | 8 to 20 ns |
| timing_pulse | WWL at 0.2 V to wphase closing | 0.56 ns (ff_0c_1v98_rc_high) | at least 0.3 ns |
| timing_pulse | wphase closing to the read phase | 4.17 ns (ss_0c_1v62_rc_low) | at least 2 ns |
| timing_read | strobe skew across the columns | 2.9 ps (ff_0c_1v98_rc_high) | at most 200 ps |
| timing_read | data-1 bitline at the strobe | 0.798 V at 1.62 V (fs_70c_1v62) | at most vdd - 0.25 V |
| timing_read | data-0 bitline at the strobe | 6 mV (sf_70c_1v62) to 40 mV (fs_70c_1v62) above the supply | vdd - 0.15 V to vdd + 0.05 V |
| timing_read | old row's RWL while the new row decodes | 1.3 mV | at most 50 mV |
| timing_read | replica detector trip, as a fraction of vvdd | 0.33 (sf_0c_1v62) to 0.54 (fs_70c_1v62) | recorded, no bound |
| timing_read | clk to RWL at 50 % | 1.80 ns (ff_0c_1v98_rc_high) to 3.29 ns (ss_0c_1v62_rc_low) | not budgeted |
| header | start-up, pgood | 12.7 ns, 55.2 ns | at most 100 ns each |
| header | inrush | 0.69 mA (ff_0c_1v98_rc_high) | at most 5 mA |

The replica detector fires at 0.33 (sf_0c_1v62) to 0.54 (fs_70c_1v62) of vvdd, not at the half that the plan assumed. The deck prints the trip and the replica bitline at the strobe as fractions of vvdd, and the table of every crossing is in the design note "Replica detector firing late". This is listed in signoff/pending with the margin that the strobe keeps.

## What the crossings found

The first timing_read runs on the extracted core put a data-0 bitline 247 mV above a 1.62 V supply at the strobe (ss_0c_1v62_rc_low). The write bitlines rose in the read phase and kicked their neighbour read bitlines. The cause and the fix are in the design note "Write bitline rising in the read phase". The case is kept in two places: the margin bench, which is the read_margin row, now reads its 1 beside a neighbour that writes a 0, and the timing_read budget fails a data-0 bitline more than 50 mV above the supply.

Every other block met its budget at every crossing as first drawn, so nothing else was mended.

The 11.4 fF load on the replica bitline (design note "Strobe too early for a weak data 1") came after these runs. Of the block decks only timing_read has been rerun at the crossings with it, in the run with the skew guard, and it was within budget at all seven crossings and all five sign-off corners. The sign-off corners were run with it in CI (README).

## timing_read with the skew guard

| Crossing or corner | clk to RWL at 50 % (ns) | clk to strobe at column 0 (ns) | Data-1 bitline at the strobe (V) | Data-0 bitline at the strobe (V) |
|---|---|---|---|---|
| tt | 2.31 | 3.09 | 0.544 | 1.811 |
| ss_cold | 3.29 | 5.49 | 0.542 | 1.655 |
| ff_hot | 1.83 | 2.29 | 0.569 | 1.987 |
| sf_cold, sf_0c_1v62 | 3.03 | 4.04 | 0.338 | 1.644 |
| fs_hot, fs_70c_1v62 | 2.72 | 4.13 | 0.798 | 1.660 |
| ss_0c_1v62_rc_low | 3.29 | 5.31 | 0.623 | 1.654 |
| ff_70c_1v62_rc_high | 2.43 | 3.26 | 0.527 | 1.647 |
| ff_0c_1v98_rc_high | 1.80 | 2.29 | 0.425 | 1.990 |
| sf_70c_1v62 | 2.93 | 3.82 | 0.362 | 1.626 |
| fs_0c_1v62 | 2.70 | 4.95 | 0.779 | 1.649 |

At the sign-off corners the guard adds 0.76 ns (ff_hot) to 1.62 ns (ss_cold) before the word line rises. Every read returned the written data and no old row's RWL rose above 1.5 mV. Runs: `python3 -m tapram.crossings --locked timing_read` and `python3 -m tapram.crossings timing_read`, extracted core, other blocks from their schematics. The deck now uses KLU, which took a run at tt from 11.7 minutes to about 2.
