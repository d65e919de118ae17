# Block interfaces

The macro is built from seven hand-written SPICE blocks under spice/, wired together in spice/tapram.spice as the subcircuit `tapram_core`. The sequencer (rtl/sequencer.sv) sits beside it in the always-on domain and drives it through kit buffers. Node names carry no brackets, so bit 5 of dout is `dout5`.

## Supplies

| Net | Domain |
|---|---|
| vdd | always-on supply, 1.62 to 1.98 V |
| vss | ground, and every NMOS body |
| vvdd | gated periphery rail behind the header. Every PMOS body of the gated blocks goes to vdd, never to vvdd |

No PMOS may join a node that is held at vdd in sleep to vvdd. Signals from vdd logic may drive gates in the gated domain. A gated signal reaches always-on logic only through a kit isolation cell, or through a gate whose other input forces its output in sleep.

## tapram_core

`clk row0..row3 tog act wsel uread din0..din15 hdr_en iso vref dout0..dout15 pgood vdd vss`

| Port | Dir | Meaning |
|---|---|---|
| clk | in | 20 MHz clock. Read phase while high, write phase while low |
| row0..row3 | in | Row of this cycle's access (user or refresh), from sequencer flops |
| tog | in | Sequencer flop that toggles every cycle, the input of the dummy decode row |
| act | in | This cycle is an access: read, then write back or write din |
| wsel | in | Write phase writes din (1) or the sensed data (0) |
| uread | in | User read: the dout latches open after the strobe |
| din0..din15 | in | Registered write data |
| hdr_en | in | Header on |
| iso | in | Isolation and clamps on (sleep) |
| vref | in | Sense reference, vdd - 200 mV through the bench's source resistance |
| dout0..dout15 | out | Read data, held through sleep |
| pgood | out | vvdd is up and the last header segment is on, vdd level |

## Blocks

| Subcircuit | File | Ports |
|---|---|---|
| tapram_array | array.spice | `rwl0..rwl15 wwl0..wwl15 wbl0..wbl15 wbl_rep rbl0..rbl15 rbl_rep pre_b vvdd vdd vss` |
| tapram_column | column.spice | `rbl vref sa_en wphase wsel din x q vvdd vdd vss` |
| tapram_vref_decap | column.spice | `vref vss` |
| tapram_decoder | decoder.spice | `a0 a1 a2 a3 tog dec0..dec15 dtog vvdd vdd vss` |
| tapram_wl_driver | wl_driver.spice | `dec0..dec15 rwl_en wwl_en rwl0..rwl15 wwl0..wwl15 vvdd vdd vss` |
| tapram_timing | timing.spice | `clk act uread tog dtog rbl_rep pre_b rwl_en wwl_en sa_en wphase rep_x ur_en vvdd vdd vss` |
| tapram_header | header.spice | `hdr_en vvdd pgood vdd vss` |
| tapram_aon | aon.spice | `vdd vss iso x0..x15 x_rep wbl0..wbl15 wbl_rep rwl0..rwl15 wwl0..wwl15 q0..q15 ur_en dout0..dout15` |

### Array

A cell is a long-L write device (gate WWL, WBL to SN), a storage device (gate SN, source vss) and a read-select device (gate RWL, drain RBL). A stored 1 pulls its precharged RBL down. Each row also has two replica cells, mirrored about one shared drain on `rbl_rep`, written through `wbl_rep` by the row's own WWL. `pre_b` low precharges every RBL and `rbl_rep` to vvdd. Estimated wire loads sit on every word line and bitline (0.2 fF/um on the planned lengths).

### Column

One slice per bit. The StrongARM latch compares `rbl` against `vref` while `sa_en` is high and resets while it is low. The SR latch holds `q` from one strobe to the next (`q` = 1 when RBL fell below vref, that is a stored 1). The write mux picks `wdata = wsel ? din : q`. The pre-driver gives `x = wphase & !wdata`, which the always-on NAND2 turns into WBL = !x. `tapram_vref_decap` is the shared vref decoupling of about 5 pF.

### Decoder and word-line drivers

`dec_r` is high when `{a3,a2,a1,a0}` = r: two 2-to-4 predecoders and a NAND2-inverter per row. `dtog` is `tog` through a dummy row of the same gates and load as the slowest decode path. The drivers give `rwl_r = dec_r & rwl_en` and `wwl_r = dec_r & wwl_en` through a NAND2 and an inverter chain.

### Timing

| Output | Function |
|---|---|
| pre_b | Precharge gate, low while clk is low |
| rwl_en | clk & act & settled, and falls after the strobe. settled is dtog against its own value latched while clk was low, so RWL never opens before the new address has decoded |
| sa_en | Strobe: clk & (rbl_rep below the detector threshold, about vvdd/2), buffered to 16 columns |
| wwl_en | !clk & act, for a self-timed pulse tw (at most 20 ns at ss_cold, at least 8 ns at ff_hot) |
| wphase | !clk & act. Holds to the next rising edge, so WBL keeps its data while WWL falls |
| rep_x | High during the first part of the write pulse, so every replica 1 is written from a 0 |
| ur_en | uread & the strobe, the dout latch enable |

### Header

Four PMOS segments from vdd to vvdd, a trickle segment first and three more through the header's own delay chain. `pgood` is high when the last segment is on and a detector powered from vdd sees vvdd above about 80 % of vdd. With `hdr_en` low a discharge NMOS holds vvdd at vss.

### Always-on edge

An `iso_b` inverter, 17 NAND2 last stages (WBL = NAND(iso_b, x), parked at vdd in sleep), 32 NMOS clamps holding every RWL and WWL at vss while iso is high, kit isolation cells on `q0..q15` and `ur_en`, kit latches for dout and kit buffers into 20 fF.
