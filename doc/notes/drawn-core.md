# Drawn core

The core (`tapram_array`) is drawn by layout/tapram_array.py, a gdstk script that `make layout` runs into build/layout/tapram_array.gds. One cell, `tapram_cell`, is drawn once and placed 360 times, mirrored where needed. The top cell adds the n implant, the dummy ties, the precharge row, the bitline ends, the pins and the storage node labels. The GDS is never committed. doc/tapram_array_layout.png is drawn from it by layout/plot.py (`make plot`).

## Cell

The column pitch is 2.2 um and the row pitch 2.88 um, so a cell takes 6.34 um². The schematic's estimated wire loads had assumed 3.5 um in both directions.

- The read stack runs along the row in one diffusion: a substrate tap butted to the storage device's source, the storage gate (l 0.6), the mid node, the read-select gate (l 0.15) and the read drain. The drain contact is centred on the cell's right edge.
- mid is one poly space (0.21 um) long and has no contact, so it is as small as the rules allow (0.176 um²), because its charge sets the droop of a read 0.
- The write device sits above the stack, with its storage-node contact tied in li1 to a poly contact on the storage gate.
- Metal 1 runs along the row: rwl, a 0.54 um vss line over the storage node, and wwl. Metal 2 runs along the column: wbl, a vss line and rbl, each 0.58 um from the next.
- Every cell has its own butted tap, so no diffusion is more than a few microns from a tap.

The read word-line contact is also centred on the cell's right edge. A mirrored neighbour then lands its contact and poly pad on the same spot. Two separate contacts there would be 0.14 um apart, under the 0.17 um contact spacing, and the two pads 0.04 um apart.

## Floorplan

| Columns | Contents |
|---|---|
| -1 | dummy, bitlines tied to vss in every row, on the word lines |
| 0 to 15 | data |
| 16 | replica cell A |
| 17 | replica cell B, mirrored onto A's drain |
| 18 | dummy, mirrored, bitlines tied to vss |

Rows -1 and 16 are dummy rows on the bitlines, with their word lines tied to vss. The precharge row (17 pfets, w 0.84, l 0.15) lies above row 16 in its own n-well, with an n tap strip to vdd. The bitlines and the vss lines leave at the bottom edge, where their pins are, and the word lines, pre_b, vvdd and vdd have their pins at the left edge. The two replica write bitlines are joined in metal 1 under the array.

The dummies are in spice/array.spice with the same ties, so LVS matches device for device (1097 devices, 70 ports). Each bitline carries two dummy drains, and the replica bitline two shared ones.

## Replica matching

- Cell B is cell A mirrored about A's right edge, so both read drains, their contact and their via land on one spot. Each replica select device has half the drain of a data cell (0.118 against 0.239 um²), and the 18 shared drains equal a data bitline's 18 drains.
- rbl_rep has a data bitline's length and one via a row. It has a vss line 0.58 um away on each side, where a data rbl has its own vss line on one side and the next column's wbl on the other, also 0.58 um away.
- The dummy column outside B is mirrored too, so B sees the same drain-side neighbour that every data cell sees.

## Extracted figures

From `signoff run signoff/tapram_array.toml -j 2` on commit 0026004 (Magic, capacitance only).

| Figure | Value |
|---|---|
| Core area (lvs figure tapram_array.area_um2) | 2435 um² (44.0 x 55.34 um) |
| Area a bit | 9.51 um² |
| Wiring capacitance | 815 fF |
| rbl0, rbl5, rbl15 wiring | 12.91, 12.90, 12.91 fF |
| rbl_rep wiring | 12.88 fF |
| wbl wiring | 11.6 fF |
| rwl, wwl wiring | 12.9, 14.0 fF |
| pre_b wiring | 9.9 fF |
| Storage node wiring (xc0_0) | 0.45 fF, 0.29 fF of it to vss |
| Storage node to own rbl, to the left column's rbl | 9.7 aF, 2.6 aF |
| Storage node to own wbl, to the right column's wbl | 24.8 aF, 10.1 aF |
| Replica storage node to rbl_rep, to wbl_rep | 9.7 aF, 25.7 aF |

At about 8 mV a strobe for 0.1 fF of coupling, the rbl coupling is worth about 1 mV and the wbl coupling about 3 mV. Note that 3.9 fF of each wwl couples to the next row's rwl, because the two lines run side by side across the row.

## Bitline loads

layout/bitline_load.sp (`make loads`) ramps rbl0 and rbl_rep down together on the extracted core at tt, 25 C, 1.8 V, with the word lines low, the write bitlines high and precharge off. Column 0 hangs on rbl0 before its strobe, and the timing block on rbl_rep with clk low, so that its detector stays armed. The input pair is 3 x 0.3 um, from spice/column.spice as of commit 6287fd0 (unchanged on main at ec03ffa). The charge each source delivers gives the load.

| Load, 1.8 to 1.35 V | Data rbl0 | rbl_rep |
|---|---|---|
| Array (extracted) | 23.24 fF | 27.97 fF |
| Sense input | 2.66 fF (StrongARM) | 1.89 fF (detector) |
| Total | 25.90 fF | 29.87 fF |

From 1.8 to 0.9 V the totals are 26.23 and 30.68 fF. The same deck on the schematic, which has no wiring, gives 10.34 fF for the data array and 15.10 fF for the replica array. The 4.7 fF that the replica carries over a data bitline is therefore in the devices, not the wiring, which matches within 0.03 fF. The replica has two select devices in each of its 18 rows, and the gate overlap of the second one (about 0.26 fF each, with its gate held low) is the difference. The detector's input is 0.77 fF lighter than the StrongARM's, which takes back a little of it.

With two cells pulling rbl_rep, a data 1 of the same age has fallen by C_rep / (2 C_data) of the replica's fall when the detector trips. Equal loads would give one half. At 29.87 against 25.90 fF the strobe comes about 15 % later in bitline time, and a data 1 has fallen by 0.58 of the replica's fall instead of 0.5. A stored 0 droops for 15 % longer before the strobe as well.

The timing block now adds a 11.4 fF kit MIM capacitor on rbl_rep at the detector, which makes the replica's load 41.3 fF against 25.90 fF, so a data 1 has fallen by 0.80 of the replica's fall at the trip, and a stored 0 droops for 60 % longer than with equal loads. The reason and the runs are in the design note "Strobe too early for a weak data 1".

## Benches on the extracted core

The read access row of `signoff run signoff/tapram_array.toml -j 2` (commit 0026004, the other blocks as of 49951c1), with the core extracted and every other block on its schematic:

| Corner | t_access_ns | ngspice analysis time | Iterations |
|---|---|---|---|
| tt | 1.51 ns | 338 s | 21,465 |
| ss_cold | 3.16 ns | 351 s | 23,144 |
| ff_hot | 1.04 ns | 313 s | 20,908 |

In a configuration of kind analog, signoff also extracts the kit cells of the dout path (buffer, isolation cell, latch). Two more runs of the access deck at tt separate that from the core:

| Run | Core | Kit cells | t_access_ns | Analysis time |
|---|---|---|---|---|
| `signoff run signoff/tapram_array.toml` | extracted | extracted | 1.51 ns | 338 s |
| `signoff sim signoff/tapram.toml access --corner tt` | extracted | schematic | 1.33 ns | 274 s |
| `signoff sim signoff/tapram_array.toml access --corner tt --schematic` | schematic, with dummies and no wire loads | schematic | 1.16 ns | 216 s |

The schematic with estimated wire loads had given 1.27 ns in 236 s. The extraction's 6,000 coupling capacitors make a whole-macro run about 27 % slower at the same iteration count, so every macro bench of signoff/tapram.toml should be expected to take about a quarter more CPU than on the schematic.

Inner nets keep their schematic names in the extracted netlist (x1/n becomes x1_n), and signoff turns a deck's `xarray.xc0_0.sn` into `xarray.xc0_0_sn` on its own. The two storage nodes of a replica pair are symmetric, so LVS cannot name them. Every storage node is therefore labelled in li1 in the top cell (`xc<row>_<column>_sn`, `xrep<row>_sna` on cell A, `xrep<row>_snb` on cell B), which also keeps them probeable under a layout fault. The replica deck at ss_cold (replica_gap_mv = -10.7 mV) and two margin samples at ss_cold (read_margin_mv = 153.8 and 165.9 mV, too few samples for a 3-sigma figure) ran on the extracted core with their `.ic` and probes on these nets (`signoff sim signoff/tapram.toml`). The retention deck needs a change of its own, described in the note "Retention bench stops on the extracted core".

## Sign-off CPU

The whole of `signoff run signoff/tapram_array.toml -j 2` on commit 9f93bf2 ends in SIGNOFF PASS and took 1,074 s of CPU (11 min 40 s on 2 cores). The first three checks were timed again alone (`--only`, user and system time of the whole command).

| Check | CPU |
|---|---|
| drc (Magic full rules and the kit's KLayout deck) | 8.2 s |
| lvs (Magic extraction, netgen) | 3.1 s |
| pex | 3.6 s |
| spec: access at tt, ss_cold, ff_hot | 339, 340 and 290 s of ngspice analysis, about 1,040 s with model loading and the post script |
| faults (LVS on the patched copy) | 2 s |
