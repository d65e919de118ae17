# Refresh row unknown in the synthesized sequencer

A pass covers 16 rows from the row after the last one refreshed, and a wake keeps that row (finding R2-2). The first cut cleared it at the first wake alone, through `alive`, a flop that the wake set and nothing cleared. Yosys turned `alive` into a constant 1, as the synthesis log says (`Adding EN signal on $driver$alive ... D = 1'1`), and `keep` does not stop it. The refresh row of the netlist therefore had no clear at all. The refresh testbench on the first cut's netlist, started at X as Icarus starts every flop, gave 4,798 cycles with row unknown. The RTL passed only because `if (alive)` with `alive` unknown takes its else branch.

No logic can give a flop that must survive every wake a known value at the first wake: the wake after power-up looks like any other, and clearing the row at every wake brings back the starvation of R2-2 (2,801 cycles). In silicon the question does not arise, because a flop powers up at 0 or 1 and a pass may start at any row.

## Fix

- `alive` is gone, and the refresh row has no reset. It is kept through every wake, the first one too. Every other flop is loaded by the wake or, for the timer, by the clear that follows within 1.5 cycles.
- Testbenches start from a power-up state instead of X. tapram/power_up.py writes a loader module that sets every register of the RTL, or clocks the same bits into the netlist's flops through their own pins at time 0, from one word a register (a seed, or values by name, in tests/cases/power_up_states.txt). The RTL and the netlist of a state start alike.
- Known outputs mean 0 or 1 at every edge from the documented wake on, and, after a second wake, the same outputs whatever the power-up state. The row is compared on user accesses alone, since a refresh pass starts at the powered-up row and the row output keeps the last row refreshed between accesses.
- The whole-macro benches run the sequencer through bench/include/sequencer_cosim.sv, which has the product's ports and starts the refresh row at row 0. The product RTL has no switch for it.

## Icarus joins a forced cell pin with its port net

The first netlist loader forced each flop's D and CLK pins. Icarus treats a cell's input pin and the net of the port it is wired to as one net, so forcing the pins of `sleep_n_q` also forced the testbench's clk and sleep_n, and the testbench saw a rising clk edge at 1 ps. From the state `awake_header_off` the netlist then showed ready high with pgood low in the first cycle, and the RTL did not. The netlist testbenches now drive the netlist's inputs through copies (`wire clk_in = clk` and so on), so the forces stay on the netlist's side.

## Results

`signoff sim signoff/tapram.toml logic` on the working tree over commit fdc5f6f: 84 reset runs (three power-up cases, 14 states, RTL and netlist), no unknown output and no output that depends on the power-up state. The refresh testbench gives 304 cycles on the netlist, as on the RTL.
