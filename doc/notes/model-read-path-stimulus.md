# Row 15 read wrong with sources for the sequencer

The first read path deck of the model bench drove the core's sequencer pins from PWL sources through kit buf_2 cells, with the flop delay of the whole-macro decks (0.28 ns at tt) and the header on from 2 ns. It wrote row 7 and row 15 and read 7, 15, 7. At tt every read of row 7 was right, and every read of row 15 returned ffff. A longer run of the same deck (7, 15, 7, 15, 7) and one with two refresh cycles of rows 0 and 1 ahead of the writes did the same.

Row 15 was written right: its storage nodes held -0.26 V for a 0 and 1.05 V for a 1. In the read of row 15 the 0 bitlines were still at 1.76 V at the strobe's 50 % point and fell to 1.54 V, below vref, within 0.5 ns after it, while the StrongARM resolved. Their neighbours carried 1s and fell to 0.5 V. In the reads of row 7 the 0 bitlines took the same fall after the strobe and still read 0. The strobe of row 15 came 0.55 ns after its read word line against 0.4 ns for row 7.

## Fix

The deck now runs the access deck's own circuit, with the sequencer in Icarus through d_cosim (bench/include/macro_rtl.spice), cut to three idle cycles after the power-up wake, the two writes and three reads. Every read is right at tt, ss_cold and ff_hot, and the worst read at tt is 1.600 ns against 1.605 ns from the access bench.

## Open

What makes the sourced deck read row 15 wrong was not found. Both decks drive the same core through the same kit buffers, so the difference lies in the sequencer outputs (levels, order or timing within a cycle). A 0 that reads as 1 when its bitline falls 60 mV below vref during the latch's regeneration is a margin question for the column, and a run of the margin deck on row 15 would show whether it is the deck or the circuit.
