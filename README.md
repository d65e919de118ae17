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

Every figure below comes from `.ci/run` on a clean clone of commit 9a186d5, unless the row says otherwise. Both configurations ended in SIGNOFF PASS. In signoff/tapram.toml every analog bench simulates the drawn core from its extraction (capacitance, with coupling) and every other block from its schematic, with junction areas and estimated wire loads. signoff's table calls these rows "met on the schematic" because only the core is drawn. The worst corner is over tt, ss_cold, ff_hot, sf_cold and fs_hot unless the row names fewer. The datasheet, doc/datasheet.md, gives every row at every corner, the power in every mode, the model's figures and the area.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| Read access, 50 % RWL to valid dout | at most 12 ns | 1.60 ns | 3.52 ns at ss_cold | met, extracted core |
| Wake-up from a gated periphery | at most 300 ns | 152.7 ns | 205.7 ns at ss_cold | met, extracted core |
| Pattern bit errors, 768 bits a corner | 0 | 0 | 0 at every corner, 768 bits each, two gated wakes | met, extracted core |
| Active power, one swap a cycle | at most 200 uW | 166.0 uW | tt only | met, extracted core |
| Sleep power | at most 15 uW | 11.86 uW | tt only | met, extracted core |
| Header start-up | at most 300 ns | 9.7 ns | 13.4 ns at ss_cold | met, extracted core |
| Read margin, mean less 3 sigma over 30 samples | at least 50 mV | | 169.1 mV at ss_cold (mean 227.0 mV, sigma 19.3 mV, lowest sample 163.3 mV) | met, extracted core |
| Retention, ff_hot at 1.62 V, 10 samples | at least 20 us | | 55 us in every sample, the end of the bench | met, extracted core |
| Wake-up, stretch | at most 150 ns | 152.7 ns | 205.7 ns at ss_cold | missed (stretch), out of reach with a synchronous sleep_n |
| Retention, stretch | at least 50 us | | 55 us in every sample | met (stretch), extracted core |
| Model read access against transistors | at most 15 % | 4.42 % | 9.93 % at ss_cold | met, model against the model bench's own transistor read, extracted core |
| Logic bench failures | 0 | 0 | RTL around the macro model, in Icarus | met |
| Outputs unknown after the power-up wake | 0 | 0 | RTL and synthesized netlist, 14 power-up states, in Icarus | met |
| Sequencer route DRC violations, stock OpenROAD flow | 0 | 0 | routed sequencer | met |
| Sequencer setup and hold slack, slow, 5 % derate | at least 0 ns | 22.02 ns, 0.834 ns | ss_n40C_1v60 and ss_100C_1v60 | met, routed sequencer |
| Sequencer setup and hold slack, fast, 5 % derate | at least 0 ns | 24.15 ns, 0.260 ns | ff_n40C_1v95 and ff_100C_1v95 | met, routed sequencer |
| Project row: model retention at ff_hot, 1.62 V writes | at least 20 us | | 18.7 ms | met, model fitted on the extracted cell |
| Project row: storage node capacitance at ss_cold | at least 3 fF | | 4.66 fF | met, extracted cell |
| Project row: replica node above a fresh 1, from a 1.98 V start | at most 20 mV | | -10.7 mV at ss_cold | met, extracted core |
| Project row: oldest row under short sleeps and sparse accesses | at most 340 cycles | 304 cycles | RTL in Icarus | met |
| Project row: bits wrong at a row's second access after power-up, replica pair from 0 V | 0 | | 0 at ss_cold and fs_hot | met, extracted core |
| Project rows: row and tog data check slack at a 0.25 ns skew budget, slow and fast, 5 % derate | at least 0 ns | | 0.079 ns slow, 0.194 ns fast | met, routed sequencer |

The drawn core, `signoff run signoff/tapram_array.toml` in the same CI run, ends in SIGNOFF PASS: Magic DRC clean, netgen LVS matched, and read access with the core extracted 1.77 ns at tt, 3.81 ns at ss_cold and 1.17 ns at ff_hot (at most 12 ns; that configuration also extracts the kit cells of the dout path). Its planted layout fault, a replica cell that is not mirrored, fails LVS as it should. The macro's three planted faults are caught in the same run: a replica written 1 over 1 fails the replica row, a storage gate drawn at the minimum length leaves 1.82 fF on the storage node and fails row model_storage, and a refresh row cleared at every wake gives 183 failures in the logic bench.

The core is 44.0 x 55.34 um, 2,435 um², or 9.51 um² a bit with its replica pairs and precharge row (tapram_array.area_um2, 2,434.96 um², from the lvs check of the same CI run; 256 bits). doc/tapram_array_layout.png is drawn from the GDS by `make plot`.

The active figure includes 27.1 uW of the synthesized sequencer. The sleep figure is one 16-row pass (122.2 pJ, 16 refresh pulses counted) and one header turn-on (9.3 pJ) every 15 us, plus 3.09 uW of gated power, of which the sequencer's clocking is 2.88 uW. The sleep power at the other corners (`make sleep-corners`, schematic, before the core was extracted) is in the design note "Sleep power at every corner", and the ff_hot figure, 25.3 uW, is in signoff/pending.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. Open items, and the stretch row that is missed, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, and the SKY130 PDK under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make all` | installs the Python packages, compiles the sequencer for the benches, synthesizes it to kit cells, writes the bench stimuli and draws the core into build/layout/tapram_array.gds |
| `signoff run signoff/tapram.toml` | runs every bench of the macro at its corners, on the extracted core, and judges every row |
| `signoff run signoff/tapram_array.toml` | DRC, LVS and extraction of the drawn core, and the read access row with the core extracted |
| `make test` | runs the pytest tests of the measurement, power, table, model, logic, flow and datasheet code |

While designing, `signoff sim signoff/tapram.toml BENCH --corner tt` runs one bench at one corner. Outside CI:

| Command | What it does |
|---|---|
| `make plot` | remakes doc/tapram_array_layout.png from the GDS |
| `make loads` | read bitline and replica bitline loads at the sense inputs, on the extracted core at tt |
| `make crossings` | each block's shortest deck at the crossings of the specification's ranges (design note "Blocks at the crossings of the specified ranges") |
| `make sleep-corners` | the sleep_power bench at every corner |
| `make skew-sweep` | reads of rows 7 and 15 with tog moved against the row bits from -1 to +1 ns at tt, ff_hot and sf_cold, and with the core's clk late at ff_hot, on the extracted core (design note "Read enable against sequencer skew") |
| `make margin-crossings` | the margin bench in both brackets of the 1 at every corner and the crossings that signoff sim reaches, and 30 samples of the own-write bracket at fs_hot, fs 0 C 1.62 V, sf_cold and ff 70 C 1.62 V (design note "Read margin bracket of the 1"); `JOBS=` sets the cores |
| `make tables`, `make sizing` | the gm/ID and delay tables, and the sizes that the SPICE comments cite |
| `make model-records` | the fitted model's records too long for CI: storage-node droop at 0, 25 and 70 C, retention from 0 to 70 C and a long sleep and wake, into build/model/ |
| `make datasheet-plots` | remakes the datasheet's plots from a signoff run (`DATASHEET_RUN=` its build folder), the header bench and the model's records |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, and the top netlist tapram.spice |
| layout/ | tapram_array.py, the gdstk script that draws the core; plot.py; the bitline load deck |
| rtl/ | sequencer.sv, and the real-number model: tapram_core_model.sv (the analog core) and tapram_macro_model.sv (the macro's pins, with the sequencer) |
| bench/ | ngspice decks, one a bench, with shared parts in bench/include/, block decks in bench/blocks/ and the model's Icarus testbenches in bench/model/ |
| tapram/ | measurement, stimuli, crossings, tables, sizing, the model's fit, the command benches, the datasheet's tables, area estimate and plots, in Python |
| flow/ | the synthesis script of the sequencer, and its OpenROAD flow: config.mk, constraint.sdc, skew.sdc (the row and tog data checks), post_cts.tcl, sta.tcl and run.py |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest tests, tests/rtl/ for the sequencer's and the logic bench's testbenches, tests/cases/ for the project's own test inputs, tests/faults/ for the planted faults |
| doc/ | the datasheet, block interfaces, the model, design review, design notes, and the plots |

## How the benches run

- Every bench of signoff/tapram.toml simulates the drawn core from its extraction (capacitance only, with coupling), and every other block from its schematic with junction areas and estimated wire loads.
- The whole-macro benches drive the pins from an XSPICE vector source through 1 kohm with 100 ps edges. Host inputs change 2 ns after each rising edge, and dout drives 20 fF.
- In the access, wake and pattern benches the sequencer is its RTL in Icarus through d_cosim. Its outputs change after the kit flop's clock-to-Q from the kit's Liberty and drive kit buffers at transistor level. The corner is told by its supply, so the skewed corners at 1.62 V take the slow clock-to-Q.
- The pattern bench runs the sequencer with a 64-cycle refresh period. Its first sleep holds a timed pass with the wake inside it, and its second and third sleeps end with the periphery fully gated, after which every row is read back. The other benches run the product's 300 cycles.
- The retention bench writes a 1 and a 0 through the real write path at 1.62 V and gates vvdd through the header between reads, which come every 11 us to 55 us, each with the header turned on for it.
- The margin bench writes both cells and the replica pairs through the real write path, reads the 1 beside a neighbour column writing a 0, and bisects vref to 10 mV for each value. It reads the 1 against replicas at the level of a write at 1.98 V, a state that no access leaves and the stricter one (design note "Read margin bracket of the 1"), and takes each decision 8 ns after the clock edge.
- In the two power benches the synthesized sequencer runs at transistor level beside the macro, driven by the same inputs through bridges of its own, and its supply current is added to the macro's. Joined directly to the macro's nodes it needed about 20 Newton iterations a time point (design note "Whole-macro decks far over their CPU budget").
- The model bench fits the real-number model at each corner from three decks of its own on the extracted array (bitline loads, a read path cut from the access deck's circuit, and one extracted cell for read current, storage capacitance and leakage at 0, 25 and 70 C), runs the model in Icarus, and compares its read access with the read path deck's (doc/model.md).
- The logic bench runs the sequencer's RTL around the macro model with a seeded host and a scoreboard (a plain memory, every row's age, dout through every sleep, ready), and the reset test on the RTL and the synthesized netlist from named power-up states. The whole-macro benches start the sequencer's refresh row at row 0 through bench/include/sequencer_cosim.sv, because that flop has no reset.
- The flow bench runs the stock OpenROAD flow on the sequencer (sky130hd, CORNERS slow and fast, 2 threads) and times the routed result in OpenSTA one Liberty corner at a time, with a 5 % derate. Data checks hold every pair of row[3:0] and tog within 0.25 ns, and repair after the clock tree sees them.
- The powerup bench runs the whole macro from the power-up wake with every replica pair at 0 V, writes row 15 and reads it in the next cycle.
- Every deck uses the KLU solver, and ngspice runs in its HSPICE mode (`set ngbehavior=hs`), which loads the kit's binned transistor models several times faster with the same figures. The access, wake, pattern and power decks also set reltol 3e-3, vntol 0.1 mV, abstol 0.1 nA and device bypass, which moved read access at tt from 1.577 ns (CI run of commit aba2573) to 1.605 ns (CI run of commit 9a257b4). The margin and retention decks set vntol 0.1 mV and keep bypass off (design note "Whole-macro decks far over their CPU budget").

## Bench CPU

Single-thread ngspice analysis time of each bench, from the logs of the CI run of commit 9a257b4 on this 8-core machine. Eight runs were at once for most of that run, which about doubles each run against a run alone (design note "Whole-macro decks far over their CPU budget"). The whole-macro benches are given at tt; margin, retention and replica run only at the corners of their rows, so their lines name the run taken. Every bench simulates the extracted core.

| Bench | Simulated | CPU | Iterations | Time points |
|---|---|---|---|---|
| access, tt | 0.85 us, 16 cycles | 176 s | 14,815 | 3,592 |
| wake, tt | 2.2 us, 43 cycles | 384 s | 32,855 | 7,574 |
| pattern, tt | 10.95 us, 218 cycles | 1,496 s | 159,393 | 36,557 |
| header, tt | 0.3 us | 70 s | 4,671 | 1,528 |
| active_power, tt | 1.95 us, 38 cycles | 678 s | 44,523 | 9,682 |
| sleep_power, tt | 4.25 us, 84 cycles | 1,260 s | 83,332 | 18,883 |
| margin, ss_cold sample 1 | a write, then reads and vref bisections, in two analyses | 142 s (120 to 268 s over the 30 samples) | 12,984 | 2,879 |
| retention, ff_hot at 1.62 V, sample 1 | 55 us, five reads | 100 s (88 to 106 s over the 10 samples) | 8,994 | 1,771 |
| replica, ss_cold | four write pulses | about 50 s of wall time, from the times of the files in its run folder (the deck prints no analysis time) | | |

The sign-off CPU that CI prints, user and system time of each `signoff run` with every ngspice, Magic and netgen process that it waited for: tapram 336.5 CPU-minutes, tapram_array 10.2, total 346.7 CPU-minutes. The whole CI run took 52.4 minutes of wall time on 8 cores (04:20 to 05:12 UTC), of which the spec check of tapram took 47.1. Of the 336.5 minutes, 310.7 are ngspice analysis: the five pattern runs 125.4 and the 30 margin samples 87.6. That is still over the sign-off run's budget of 200 CPU-minutes and the 30 minutes the specification aims at; at this CPU total a 2-core machine would need about 173 minutes, over the 120-minute limit of a CI run. It stands in signoff/pending with its attempts (design note "Whole-macro decks far over their CPU budget"). The CI run of commit 0682999 took the same iterations in every deck listed above and printed 381.4 CPU-minutes (tapram 367.5, tapram_array 13.9) in 58.6 minutes of wall time; the analysis times of the same decks differed by up to 24 %, which is the load of the machine, not the decks.

The CI run of commit 485235f, which adds the model, logic and flow benches and their faults, printed tapram 335.8, tapram_array 8.6, total 344.4 CPU-minutes, in 51 minutes of wall time (09:06 to 09:57 UTC), of which the spec check of tapram took 44.9 minutes. Its new command benches took, by the times of the files in their run folders, about 115 s for the model bench at tt (three ngspice decks and the Icarus runs), 58 s for the logic bench and 82 s for the flow (two threads). The per-deck table above was not remade from this run.

The CI run of commit 9a186d5, which adds the powerup bench, the skew guard and the flow's data checks, printed tapram 388.0, tapram_array 11.5, total 399.5 CPU-minutes, in 62 minutes of wall time (03:16 to 04:18 UTC). The powerup bench took 373 s of analysis at its two corners. The pattern deck at tt took 169,294 iterations, 6 % more than in the table above, while its analysis time rose 22 % to 1,828 s; active_power and sleep_power rose by 21 and 22 % with about as few more iterations, which is the machine's load more than the decks. At this total a 2-core machine would need about 200 minutes.
