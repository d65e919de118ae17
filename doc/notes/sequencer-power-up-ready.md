# Sequencer stuck at power-up with ready high

The sequencer has no reset. The architecture asks for one wake after power-up, and until then every flop holds whatever it powered up in. One such state stopped the sequencer for good: the state in SLEEP, `timer_clear`, `pgood_q` and `ready_q` at 1, and `hdr_q` at 0. With the state in SLEEP and sleep_n low the clock gate stayed shut, so `timer_clear` was never clocked again, and the stuck clear held the timer at 0, so it never expired to open the gate. In the first cut's RTL, started in that state with sleep_n low, ready stayed 1 with hdr_en and pgood at 0 through all 1,500 cycles of the reset test's long sleep. A host that trusts ready would lose its first write. `pgood_q` is itself a flop behind the shut gate, so the AND with the sampled pgood (finding DR11) did not help.

## Fix

- ready is the AND of `pgood_q`, `sleep_n_q` and the state (WAKE or AWAKE). `sleep_n_q` is the one flop clocked in sleep, so ready is low from the first edge that samples sleep_n low, whatever the other flops hold. The `ready_q` flop is gone. In normal operation ready is the same at every edge.
- The clock gate is open while `timer_clear` or `timer_clear_late` is set. After a normal pass both are 0 before the state returns to SLEEP, so this costs nothing in sleep.
- WAKE and POWERUP hold `hdr_q` at 1, so a power-up state in either cannot wait for pgood with the header off. Both states are entered with the header on in normal operation.

## Test

The reset test (tests/rtl/reset_tb.sv, in `python3 -m tapram.benches.logic`) starts the RTL and the synthesized netlist from 14 named power-up states (tests/cases/power_up_states.txt), among them `stuck_clear`, the state above. From the first rising edge on, ready must never be high while pgood or hdr_en is low. With sleep_n low for 1,500 cycles from power-up, the sleep must hold at least two full timed passes, one period apart. A copy of the first cut started in the same state with `ready_q` set gave 6,008 ready violations in that sleep (four checks a cycle), on the RTL and on the netlist alike, and no timed pass. The repaired sequencer gives none in 84 runs (`signoff sim signoff/tapram.toml logic` on the working tree over commit fdc5f6f).
