# Dummy decode row without margin

The first decoder netlist gave dtog only 0.6 ps behind the slowest dec line at tt (decoder_delay deck, row 15 to row 0, where dec0 rises). The dummy row copied the gates of the slowest path, but tog drove a single inverter while every address line also carries two predecoder inputs, so the dummy started early, and it had no load of its own to make up for mismatch.

We gave tog the same two NAND2 input loads and 2 fF of wire as an address line, and put 10 fF of extra load on the dummy predecode line. The deck now shows dtog 44 ps behind the slowest dec line at tt, 74 ps at ss_cold and 30 ps at ff_hot. The timing block adds its latch, XOR and enable gates (about 0.3 ns at tt) before rwl_en can rise.

## Gates in place of the fixed capacitor

The 10 fF was an ideal capacitor doing a design job, and it kept its value while the gates it stood beside sped up or slowed down. It is now six spare row-gate inputs (NAND2, 0.84/0.84 um) on the dummy predecode line, so the extra delay follows the real fanout over process and temperature. The decoder deck, run by `python3 -m tapram.crossings --locked decoder_delay` on the schematic, gives dtog behind the slowest dec line by:

| Corner | 10 fF (ps) | Six gate inputs (ps) |
|---|---|---|
| tt | 44 | 56 |
| ss_cold | 74 | 86 |
| ff_hot | 30 | 41 |
| sf_cold | not run | 42 |
| fs_hot | not run | 64 |

Four gate inputs gave 38, 60 and 27 ps at the first three corners, less than the capacitor, so we took six.

## Not enough against sequencer skew

The 41 to 86 ps of the dummy row, with about 0.3 ns of latch, XOR and enable gates, covers the decode when tog and the row bits change together. The skew sweep deck showed that a tog leading the row bits by 0.4 ns at ff_hot (0.5 ns at tt) already opens the old row's RWL, and a clk 0.75 ns late at ff_hot loses the read. The dummy row itself is unchanged. dtog now passes a skew guard of long-device stages in the timing block before the latch, which adds 0.76 to 1.62 ns over the sign-off corners (design note "Read enable against sequencer skew"). decoder_delay was not rerun, because the decoder did not change.
