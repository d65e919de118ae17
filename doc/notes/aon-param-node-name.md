# Supply node renamed on the always-on edge's instance line

The block deck of the always-on edge (bench/blocks/aon_tt.sp, tt) first showed every NAND2 output, isolation cell and latch stuck at 0. ngspice had replaced the node `vdd` on the `tapram_aon` instance line with a new node `{vdd}`, because the deck also defines `.param vdd`. This happens only near the end of an instance line of more than about 100 nodes, and `tapram_aon` has 102. A short test deck reproduced it with a plain subcircuit of 100 ports, while 98 ports worked. The same happens when the instance sits inside another subcircuit.

The fix moves `vdd vss` to the front of the `tapram_aon` port list, so the supply is never among the last nodes of a long line. The top netlist and the block deck follow that order.
