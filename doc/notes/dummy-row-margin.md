# Dummy decode row without margin

The first decoder netlist gave dtog only 0.6 ps behind the slowest dec line at tt (decoder_delay deck, row 15 to row 0, where dec0 rises). The dummy row copied the gates of the slowest path, but tog drove a single inverter while every address line also carries two predecoder inputs, so the dummy started early, and it had no load of its own to make up for mismatch.

We gave tog the same two NAND2 input loads and 2 fF of wire as an address line, and put 10 fF of extra load on the dummy predecode line. The deck now shows dtog 44 ps behind the slowest dec line at tt, 74 ps at ss_cold and 30 ps at ff_hot. The timing block adds its latch, XOR and enable gates (about 0.3 ns at tt) before rwl_en can rise.
