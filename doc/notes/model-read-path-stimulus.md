# Row 15 read wrong with sources for the sequencer

The first read path deck of the model bench drove the core's sequencer pins from PWL sources through kit buf_2 cells, with the flop delay of the whole-macro decks (0.28 ns at tt) and the header on from 2 ns. It wrote row 7 and row 15 and read 7, 15, 7. At tt every read of row 7 was right, and every read of row 15 returned ffff. A longer run of the same deck (7, 15, 7, 15, 7) and one with two refresh cycles of rows 0 and 1 ahead of the writes did the same.

Row 15 was written right: its storage nodes held -0.26 V for a 0 and 1.05 V for a 1. In the read of row 15 the 0 bitlines were still at 1.76 V at the strobe's 50 % point and fell to 1.54 V, below vref, within 0.5 ns after it, while the StrongARM resolved. Their neighbours carried 1s and fell to 0.5 V. In the reads of row 7 the 0 bitlines took the same fall after the strobe and still read 0. The strobe of row 15 came 0.55 ns after its read word line against 0.4 ns for row 7.

## Fix

The deck now runs the access deck's own circuit, with the sequencer in Icarus through d_cosim (bench/include/macro_rtl.spice), cut to three idle cycles after the power-up wake, the two writes and three reads. Every read is right at tt, ss_cold and ff_hot, and the worst read at tt is 1.600 ns against 1.605 ns from the access bench.

## Cause

The deck itself is not in the history (the first committed model bench already runs the sequencer through d_cosim), so it could not be rerun. Two causes were tested with the skew sweep deck (bench/blocks/timing_skew.sp), which drives the same decoder, drivers, timing block, extracted array, columns and always-on edge from PWL sources through kit buf_2 cells, writes rows 7 and 15 with opposite data and reads 7 after 15 and 15 after 7.

- Skew between tog and the row bits opens the old row's RWL once tog leads by 0.5 ns at tt, and reads go wrong from 0.7 ns (design note "Read enable against sequencer skew"). The sourced deck moved tog and row on the same step behind the same flop delay and buffers, so its skew was a few tens of ps at most. Skew does not explain it.
- The whole-macro tolerances do. With bench/include/whole_macro_options.spice in the deck (reltol 3e-3, bypass, vntol 0.1 mV, abstol 0.1 nA, which the read path deck also includes) the tt sweep gave wrong reads at every skew from -1.0 to +1.0 ns except -0.2, 0 and +0.1 ns, and from -0.5 ns up no old row's RWL rose above 12 mV. The waveform is the one described above. A data-0 bitline of row 15 was 1.78 V at the strobe against vref at 1.6 V and fell to 1.54 V while the StrongARM resolved, the latch flipped towards the 1, and the eight 0s of row 15 read as 1 (dout ffff).

At +0.2 ns the deck gave 8 and 7 wrong bits with reltol 3e-3 alone and none with bypass alone or with the node and current tolerances alone. With the default reltol (1e-3) and the same 1 ns step limit those points read right, in the sweep every read from -0.6 to +1.0 ns was right, and the -0.5 ns read was also right at reltol 1e-4 with 20 ps steps. The StrongARM's regeneration is resolved too coarsely at reltol 3e-3, and its decision then follows small changes in the stimulus. That fits a sourced deck that read every row 15 wrong while the d_cosim deck, with the same tolerances and slightly different edge times, read right.

Runs: `python3 -m tapram.skew --sweep tog --corners tt` on the tree of commit 57225dc with the skew deck added (extracted core, other blocks schematic), once with the whole-macro tolerances in the deck and once with the default reltol, and single points of the same deck with one option at a time. The tables are in build/skew/loose_tolerance/ and build/skew/before/.

## Open

The whole-macro decks (access, wake, pattern, active_power, sleep_power) and the model bench's read path deck still run at reltol 3e-3. Their reads are right at every corner they run, but a wrong read there could come from the solver and not the circuit, and the same tolerance left the old row's RWL at 10 mV in the -0.5 ns case where 1e-3 gives 0.75 V.
