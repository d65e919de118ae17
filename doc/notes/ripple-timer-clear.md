# Ripple timer clear against its own stage clocks

The refresh timer is a ripple counter. Stage 0 sees clk and each later stage is clocked by the stage before it, so that only one flop of the timer is clocked in sleep. In the first cut every stage was cleared asynchronously by `timer_clear`, a flop on gclk, which set at the edge that starts a pass and released at the next rising edge.

OpenSTA on the first cut's synthesized netlist, with clk at 50 ns, one generated clock a stage, propagated clocks and a 5 % derate, gave removal slack on the stages' RESET_B of -1.37 ns at ff_n40C_1v95 and about -4.9 ns at both ss corners, from count[2] or count[3] up to count[8]. The clear released 0.77 ns after the edge at ff, while the clock of stage 8 arrived 1.86 ns after it, having rippled through the stages before it. No clock tree can balance latency that the ripple flops make themselves. The check is false in silicon, since count[0] is still held clear at that edge and no later stage can toggle, but the flow rows judge what STA reports. Without generated clocks, check_setup found eight unclocked pins instead.

## Fix

- `timer_clear` is registered again on the falling edge of gclk (`timer_clear_late`), and that flop alone clears every stage. The clear now releases half a cycle after the rising edge, clear of the stage clocks on both sides.
- Each stage after the first is clocked through a kit `clkinv_1` instantiated in the RTL (`g_ripple[k].stage_inverter`), and the SDC puts the stage's generated clock on that inverter's output. A generated clock on a register's own output stops the tree builder.
- The open clock gate also covers `timer_clear_late` (design note "Sequencer stuck at power-up with ready high").

## Clock tree builder crash

With the generated clocks in the SDC from the start, the stock flow's CTS step died with signal 11 in `TritonCTS::setupCharacterization`. The step clones clock-tree inverters (`repair_clock_inverters`) before it builds the tree, and it was the cloning with the generated clocks in place that crashed: the same tree built without `repair_clock_inverters`, or without the generated clocks, finished. The SDC now creates the generated clocks only once `::clock_tree_built` is set, so the tree is built for clk alone (each stage clock drives one flop) and `flow/post_cts.tcl` sources the SDC again before timing repair. Every later step reads the SDC that CTS writes, with the generated clocks in it.

## Results

`signoff sim signoff/tapram.toml flow` on the working tree over commit fdc5f6f, OpenSTA on the routed sequencer with one Liberty file loaded at a time:

| Check | ss_n40C_1v60 | ss_100C_1v60 | ff_n40C_1v95 | ff_100C_1v95 |
|---|---|---|---|---|
| Worst setup slack (ns) | 22.03 | 22.37 | 24.16 | 24.15 |
| Worst hold slack (ns) | 0.83 | 0.79 | 0.26 | 0.25 |

The stages' removal slack is 22.8 ns at ff_n40C_1v95, and the worst hold paths are now the stages' own toggle paths. The router reports no DRC violation.
