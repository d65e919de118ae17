# tapram

tapram is a 16 x 16 three-transistor gain-cell eDRAM hard macro on SKY130. It is the tap buffer of a channel-folded FIR filter in an implantable 16-channel EEG/ECoG sensor SoC, one row per channel. Every access writes its row back, so the filter's own round-robin refreshes the array while it runs. Between bursts the periphery is power-gated behind a PMOS header, and a small always-on sequencer refreshes the array every 15 us. The read strobe comes from two replica cells in every row, written by the row's own word line, so it tracks process, supply, temperature and the age of the data.

```
              always-on (vdd)                         |  gated periphery (vvdd)
 clk, sleep_n  +--------------------------+  row, tog, act, wsel, uread  +---------+
 addr, we, re->| sequencer (SystemVerilog)|----------------------------->| decoder |--> wl_driver --> RWL, WWL
 din --------->|  input registers, ripple |  din_q                       +---------+         |
 ready <-------|  timer, refresh row,     |--------------------------+                       v
               |  wake and ready control  |  hdr_en, iso             |   +-------------------------------------+
               +--------------------------+--------+                 +-->| array: 16 x 16 cells, replica pair  |
                        ^ pgood                    v                     | per row, precharge row              |
               +--------------------------+      vvdd                    +-------------------------------------+
               | header: 4 staged PMOS    |-----------> gated blocks        | RBL, replica RBL      ^ WBL
               | segments, pgood, discharge|                                v                       |
               +--------------------------+            +-------------------------------------------------+
 WL clamps, WBL last stages (always-on NAND2) <--------| timing: phases, WWL pulse, dummy decode row,     |
 dout <-- isolation cell, latch, buffer <-- q ---------| replica detector and strobe; 16 columns:        |
                                            vref ----->| StrongARM, SR latch, write mux, pre-driver      |
                                                       +-------------------------------------------------+
```

## Results

Every figure below comes from `signoff run signoff/tapram.toml` in `.ci/run` on a clean clone of commit a0629eb, on the schematic: every block as transistors with junction areas and estimated wire loads, the array not drawn yet. The worst corner is over tt, ss_cold, ff_hot, sf_cold and fs_hot unless the row names fewer.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Read access, 50 % RWL to valid dout | at most 12 ns | 1.27 ns | 2.56 ns at ss_cold | met on the schematic |
| Wake-up from a gated periphery | at most 300 ns | 151.5 ns | 203.1 ns at ss_cold | met on the schematic |
| Pattern bit errors, 768 bits a corner | 0 | 0 | 0 at every corner | met on the schematic |
| Active power, one swap a cycle | at most 200 uW | 158.2 uW | tt only | met on the schematic |
| Sleep power | at most 15 uW | 9.19 uW | tt only | met on the schematic |
| Header start-up | at most 300 ns | 8.9 ns | 12.4 ns at ss_cold | met on the schematic |
| Read margin, 3 sigma over 30 samples | at least 50 mV | 83.2 mV, nominal sample | 45.5 mV at ss_cold | missed, pending |
| Retention, ff_hot at 1.62 V, 10 samples | at least 20 us | 60 us, nominal sample | 60 us in every sample, the end of the bench | met on the schematic |
| Wake-up, stretch | at most 150 ns | 151.5 ns | 203.1 ns at ss_cold | missed (stretch), out of reach with a synchronous sleep_n |
| Retention, stretch | at least 50 us | | 60 us | met (stretch) |
| Model access error, logic bench, flow | see the limits file | | | not built yet, pending |
| Project row: replica node above a fresh 1, from a 1.98 V start | at most 20 mV | | -10.6 mV at ss_cold | met on the schematic (`signoff sim`) |
| Project row: oldest row under short sleeps and sparse accesses | at most 340 cycles | 305 cycles | RTL in Icarus | met (`signoff sim`) |

The tt column of the margin and retention rows comes from `signoff sim ... --corner tt --samples 0`. The sleep figure is one pass (88.3 pJ) and one header turn-on (8.8 pJ) every 15 us, plus 2.72 uW of gated power, of which the sequencer's clocking is 2.61 uW. The sequencer takes 27.5 uW of the active figure.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Icarus Verilog, Yosys and the SKY130 PDK under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make all` | installs the Python packages, compiles the sequencer for the benches, synthesizes it to kit cells and writes the bench stimuli |
| `signoff run signoff/tapram.toml` | runs every bench at its corners and judges every row |
| `make test` | runs the pytest tests of the measurement and table code |

`signoff sim signoff/tapram.toml BENCH --corner tt` runs one bench at one corner while designing. `make tables` sweeps the gm/ID and delay tables, and `make sizing` prints the sizes that the SPICE comments cite.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top netlist tapram.spice |
| rtl/ | sequencer.sv |
| bench/ | ngspice decks, one a bench, with shared parts in bench/include/ and block decks in bench/blocks/ |
| tapram/ | measurement, stimuli, tables and sizing in Python |
| flow/ | the synthesis script of the sequencer |
| signoff/ | tapram.toml, the locked limits and the pending list |
| tests/ | pytest tests, and tests/rtl/ for the sequencer's row-age testbench |
| doc/ | block interfaces, design review, design notes |

## How the benches run

- The whole-macro benches drive the pins from an XSPICE vector source through 1 kohm with 100 ps edges. Host inputs change 2 ns after each rising edge, and dout drives 20 fF.
- In the access, wake and pattern benches the sequencer is its RTL in Icarus through d_cosim. Its outputs change after the kit flop's clock-to-Q from the kit's Liberty and drive kit buffers at transistor level. The corner is told by its supply, so the skewed corners at 1.62 V take the slow clock-to-Q.
- The pattern bench runs the sequencer with a 48-cycle refresh period, so every 2 us sleep holds a timed pass and the wake lands inside it. The other benches run the product's 300 cycles.
- In the two power benches the synthesized sequencer runs at transistor level beside the macro, driven by the same inputs through bridges of its own, and its supply current is added to the macro's. Joined directly to the macro's nodes it needed about 20 Newton iterations a time point (see doc/notes/whole-macro-cpu.md).
- Every deck uses the KLU solver. The wake, pattern and power decks also set reltol 3e-3 and device bypass, which moved read access by about 1 % in a comparison at tt.

## Bench CPU at tt

Single-thread runs at tt on the schematic. CPU is the run's time from its deck to its log, which includes about 35 s of loading the kit's models. The first six come from the clean-clone CI run of commit a0629eb, and margin and retention from `signoff sim --corner tt --samples 0`.

| Bench | Simulated | CPU | Iterations | Time points |
|---|---|---|---|---|
| access | 0.85 us, 16 cycles | 236 s | 21,527 | 5,353 |
| wake | 2.2 us, 43 cycles | 276 s | 35,713 | 8,250 |
| pattern | 10.35 us, 206 cycles | 1,381 s | 186,507 | 43,208 |
| header | 0.3 us | 59 s | 4,956 | 1,529 |
| active_power | 2.1 us, 41 cycles | 668 s | 50,628 | 10,437 |
| sleep_power | 4.55 us, 90 cycles | 1,052 s | 83,200 | 18,188 |
| margin, one sample | two reads and a vref bisection | 172 s | 23,692 | 4,738 |
| retention, one sample | 60 us | 294 s | 48,935 | 10,471 |

The signoff run in CI took 44 minutes on 8 cores, against the 30 minutes the specification aims at.
