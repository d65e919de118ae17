# Read enable against sequencer skew

The read word-line enable opens when `settled` rises. The dummy decode row turns tog into dtog through the slowest decode path, and the timing block compares dtog with its value latched while clk was low. Every core pin is a sequencer flop output, so the host's timing cannot upset this, but the skew between row[3:0], tog and the core's clk can. We found two races.

- tog leading the row bits. The dummy row finishes before the old row's decoded line has fallen, and rwl_en opens two rows. Entering row 15 from row 7 is the move whose new line rises in 4 stages and whose old line falls in 5.
- The core's clk late against tog. The latch is still open when dtog toggles, takes the new value, and `settled` never rises. The read does not strobe and dout keeps the previous word.

The architecture (section "Read handshake") asks for a margin in the enable of three times the skew that the flow guarantees between those outputs. The flow's data-to-data check guarantees 0.25 ns, so tog may lead every row bit by 0.75 ns, and clk may lag tog by 0.75 ns, with every read right.

## Fix

dtog now passes a skew guard in the timing block before it reaches the latch and the XOR: two delay stages with both devices long (NMOS 0.42/1.8 um, PMOS 0.42/0.7 um, cell `tapram_tim_slow`) and two minimum inverters that square the edge. In the pair every edge of dtog passes one long NMOS and one long PMOS, so neither skewed corner gets a short delay. A scratch deck of the guard with its real loads gave 0.78 ns at ff_hot, 1.0 ns at tt, 1.4 to 1.6 ns at ss_cold, 1.2 to 1.5 ns at sf_cold and 1.2 to 1.3 ns at fs_hot (the two edges differ). Lengths of 1.0/0.5 um gave 0.38 ns at ff_hot, 1.5/0.6 um 0.60 ns, and 2.0/0.8 um 0.94 ns.

We put the delay ahead of the latch, not on the rising edge of `settled`. A slow edge on `settled` would widen only the first race. The second is set by the time from clk to the new dtog at the latch, which was under 0.75 ns at ff_hot. Long devices were taken in place of more gates in the dummy row because the same delay at ff_hot would need about fourteen more decoder stages (the five-stage decode takes 0.27 ns there). Only the opening of rwl_en moves. `settled` still falls as the latch opens with clk low, and rwl_en still closes on the strobe and on clk falling.

## Skew sweep

The deck bench/blocks/timing_skew.sp places the decoder, the word-line drivers, the timing block, the extracted array, 16 columns with their strobe ladder and the always-on edge, with vvdd from a source. The sequencer outputs come from PWL sources with 100 ps edges through kit buf_2 cells, at the flop clock-to-Q of the whole-macro benches (0.28 ns at 1.8 V, 0.18 ns at 1.98 V, 0.60 ns at 1.62 V). It writes row 7 and row 15 with opposite data and reads row 7 after row 15 and row 15 after row 7, so a second open row shows as wrong bits in dout. A read that never strobes counts 16 wrong bits. tog and clk keep their timing and the row bits move, so a negative skew (tog leading) is a late row. `make skew-sweep` runs `python3 -m tapram.skew`, which sweeps the skew from -1 to +1 ns in 0.1 ns steps at tt, ff_hot and sf_cold and the core's clk late by 0 to 2 ns in 0.25 ns steps at ff_hot, and writes build/skew/tog.md and build/skew/clk.md.

With tog lagging, every read was right at every corner before and after the fix. With tog leading:

| Corner | Before, old RWL above 0.1 V from | Before, first wrong read | After |
|---|---|---|---|
| tt | -0.5 ns (0.75 V on RWL15, 0.28 V on RWL7) | -0.7 ns, both reads | every read right and every old RWL below 17 mV to -1.0 ns |
| ff_hot | -0.4 ns (1.08 V, 0.80 V) | -0.5 ns, both reads | every read right and every old RWL below 17 mV to -1.0 ns |
| sf_cold | -0.6 ns (7 after 15), -0.7 ns (15 after 7) | -0.8 ns (7 after 15), -0.9 ns (15 after 7) | every read right and every old RWL below 17 mV to -1.0 ns |

A run past the sweep's end at ff_hot (`python3 -m tapram.skew --sweep tog --corners ff_hot --start -1.5 --stop -1.1`) kept every old RWL at 16 mV to -1.1 ns. The old rows open from -1.2 ns (1.46 V on RWL15, 0.85 V on RWL7) and reads go wrong from -1.3 ns, 0.8 ns further out than before the fix, which is the guard's delay at ff_hot. So tog may lead the row bits by 1.1 ns at the fast corner, against the 0.75 ns required.

The core's clk late against tog and the row bits, at ff_hot:

| | Reads right up to | First late clk with no strobe |
|---|---|---|
| Before | 0.50 ns | 0.75 ns |
| After | 1.25 ns | 1.50 ns |

## Cost

The guard delays the read word line by the guard's own delay. The read access row (50 % RWL to valid dout) does not include it, and the read phase keeps more than 19 ns of the 25 ns high phase at every corner. From the timing_read deck (clk at 50 % to RWL7 at 50 %, extracted core):

| Corner | Before (ns) | After (ns) |
|---|---|---|
| tt | 1.27 | 2.31 |
| ss_cold | 1.68 | 3.29 |
| ff_hot | 1.07 | 1.83 |
| sf_cold | 1.44 | 3.03 |
| fs_hot | 1.45 | 2.72 |

The access bench at tt gave t_access_ns 1.6051 before and 1.6014 after. In its four reads clk to RWL at 50 % went from 2.30 to 2.41 ns before to 3.34 to 3.39 ns after, about 1.0 ns more, which each wake and each access now adds before its read.

## Simulator tolerance

The sweep deck keeps ngspice's default reltol. With the whole-macro decks' tolerances (reltol 3e-3) the StrongARM resolved data 0s as 1s at skews where no old row opened, and the same tolerance hid the old row's RWL at -0.5 ns (10 mV against 0.75 V). The case is in the design note "Row 15 read wrong with sources for the sequencer".

## Runs

Tree of commit 57225dc with the skew deck and runner added, before and after the guard in spice/timing.spice. The array is the extraction of `signoff extract signoff/tapram_array.toml`, every other block is its schematic. The sweeps are `python3 -m tapram.skew --sweep tog` and `--sweep clk` (run directly, not through `make skew-sweep`, so the extraction in place was reused), tables in build/skew/before/ and build/skew/. The timing_read figures before the fix come from the same deck with spice/timing.spice of commit 57225dc, those after from `python3 -m tapram.crossings --locked timing_read`. The access figures are from `signoff sim signoff/tapram.toml access --corner tt` into build/signoff/timing_access_before and build/signoff/timing_access, with clk to RWL measured on its tapram.raw. No mismatch run was made on the guard or the dummy row, and the sweep was not run at ss_cold or fs_hot.
