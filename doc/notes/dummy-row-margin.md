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

