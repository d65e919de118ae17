# Row path and timing

The row path is a static decoder, a word-line driver per row and the timing block that opens and closes the word lines. Every gate sits on vvdd with its PMOS bodies on vdd. The sizes come from tapram/sizing/decoder.py, wl_driver.py and timing.py, which read the swept tables.

## Decoder

Two 2-to-4 predecoders (NAND2 and inverter) drive 56 um predecode lines, and a NAND2 and inverter per row give dec0..dec15. The dummy decode row takes tog through the same five stages as the slowest address path (inverter, predecoder, row gate), with tog always on the slower bottom input of each NAND2 and each stage loaded like its real counterpart. Six spare row-gate inputs on its predecode line keep dtog behind the slowest dec line. dtog is the complement of tog.

## Word-line drivers

Each row has a NAND2 of dec and the enable, then an inverter. The enables sit on the top input of the NAND2 because they always arrive last. The WWL inverter (1 um NMOS, 2.5 um PMOS) and the RWL inverter (1 um and 2 um) drive the 18 cells of a row and 63 um of line.

## Timing block

- pre_b is clk through two inverters, so the bitlines precharge while clk is low.
- dtog is held in a static latch that is transparent while clk is low. settled is the XOR of dtog and the latched value, so after a rising edge it rises only once the dummy row has toggled. rwl_en is clk & act & settled & !strobe.
- The replica detector is an inverter on rbl_rep whose pull-down is switched off by the strobe itself, so it draws no current while rbl_rep rests near its threshold. The strobe is clk & det through a NAND2 and three inverters (0.84, 2.5 and 8 um NMOS). rwl_en falls from the strobe, so RWL falls about 0.2 ns after it.
- ur_en is uread & strobe.
- wphase is !clk & act, so it falls only at the next rising edge, long after WWL.
- The write pulse comes from ten inverters whose slow edge is set by a long device (NMOS l=3.2, PMOS l=1.6) and whose other edge is fast, so the timer resets within 1.6 ns of the rising edge. wwl_en is !clk & act & !d10, and rep_x is !clk & act & d3, about 0.27 of the pulse.

## Results

Schematic runs with estimated wire loads. The decks are in bench/blocks. timing_read drives the decoder, the drivers and the timing block with the array and 16 columns as load, and the always-on NAND2 stages as kit cells. The sequencer outputs change 0.4 ns after each rising edge. Times are from clk (50 %).

| Figure | tt | ss_cold | ff_hot | sf_cold | Deck |
|---|---|---|---|---|---|
| Decode, slowest dec line from the address (ns) | 0.35 | 0.51 | 0.27 | 0.46 | decoder_delay |
| dtog behind the slowest dec line (ps) | 44 | 74 | 30 | 34 | decoder_delay |
| RWL of the new row at 50 % (ns) | 1.25 | 1.62 | 1.05 | 1.44 | timing_read |
| Old row RWL peak while the new row decodes (mV) | 0.8 | 0.6 | 1.0 | 0.6 | timing_read |
| Strobe at column 0 (ns) | 1.84 | 3.13 | 1.44 | 2.21 | timing_read |
| rbl_rep when the detector switches (V) | 0.74 | 0.60 | 0.94 | 0.48 | timing_read |
| rbl_rep at the strobe (V) | 0.24 | 0.33 | 0.19 | 0.11 | timing_read |
| Strobe skew, column 0 to 15 (ps) | 2.6 | 3.0 | 3.2 | 2.1 | timing_read |
| RWL fall after the strobe (ns) | 0.22 | 0.32 | 0.19 | 0.25 | timing_read |
| WWL 50 % after clk falls (ns) | 0.40 | 0.59 | 0.32 | 0.52 | timing_read |
| WWL 10 to 90 % into the array row (ps) | 140 | 191 | 121 | not run | wl_driver_edges |
| WWL pulse tw at 50 % (ns) | 12.3 | 18.2 | 9.8 | 17.0 | timing_pulse |
| rep_x high (ns) | 3.3 | 4.8 | 2.6 | 4.4 | timing_pulse |
| wphase fall after WWL falls through 50 % (ns) | 12.4 | 6.4 | 15.0 | 7.6 | timing_read |

At fs_hot, timing_pulse gives tw = 16.0 ns, decoder_delay 0.41 ns with 51 ps of dummy margin, and timing_read RWL at 1.44 ns, the strobe at 2.47 ns with the detector switching at 0.84 V. Every read in timing_read returned the written data at all five corners.

The strobe skew is an estimate. The bench puts the strobe on a metal-1 ladder (3.2 ohm and 0.7 fF per 3.5 um pitch, 18 ohm of feed) in front of the StrongARM clock inputs, which are a 2 um tail NMOS and five 0.42 um PMOS each (four reset devices and the vref sample switch), about 3.9 fF a column from the tables. The skew runs were made with four of them, 3.4 fF a column.

## Open points

- No mismatch run has been made on the dummy row margin. Beyond the 30 to 74 ps of the dummy row itself, the latch, XOR and enable gates add about 0.3 ns before rwl_en rises.
- The detector switches at 0.41 of vvdd at tt but only 0.30 at sf_cold, where the replica bitline outruns it. Reads are still correct there, but the trip point is not yet the vvdd/2 that the replica scheme assumes.
- tog is not used inside tapram_timing.
- The array and column netlists changed while these runs were made, so the bitline figures of different corners come from slightly different versions of those blocks.

## Since the skew guard

The figures above are from the first cut, before the timing block delayed dtog ahead of its latch. The guard adds about 1.0 ns at tt to the time from clk to the new row's RWL (2.31 ns at tt, 3.29 ns at ss_cold, 1.83 ns at ff_hot in timing_read on the extracted core), and moves the strobe by the same amount. The design note "Read enable against sequencer skew" gives the guard and its runs.
