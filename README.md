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

RESULTS_TABLE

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
| tests/ | pytest tests |
| doc/ | block interfaces, design review, design notes |

## Bench CPU at tt

CPU_TABLE
