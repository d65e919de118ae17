# tapram datasheet

tapram is a 256-bit (16 words of 16 bits) three-transistor gain-cell eDRAM hard macro on SKY130 at 1.8 V. It is built as the tap buffer of a channel-folded FIR filter, one word a channel, and is clocked at 20 MHz with one access a cycle. Between bursts its periphery is power-gated, and an always-on sequencer keeps the data refreshed.

Every figure in this datasheet names the run that made it. Unless a line says otherwise, it comes from the clean-clone CI run of commit 485235f, and the tables under "Specification" from that of commit 9a186d5 (`signoff run` on both configurations, both ending in SIGNOFF PASS). In that run every bench of the macro simulates the drawn core from its extraction (capacitance with coupling) and every other block from its schematic, with junction areas and estimated wire loads. signoff's own table calls these figures "schematic" because its configuration of kind models names no layout for the other blocks. This datasheet calls them "extracted core, other blocks schematic".

## Operation

### Cell and array

- The cell holds its bit as charge on the gate of a storage device (nfet_01v8, 0.84 x 0.6 um). A long-L write device (0.42 x 0.5 um) joins the storage node to the write bitline (WBL) while the write word line (WWL) is high. A read-select device joins the storage device to the read bitline (RBL) while the read word line (RWL) is high.
- The RBLs are precharged high. A stored 1 turns the storage device on and discharges its RBL, and a StrongARM latch in each column compares the RBL with vref.
- A written 1 reaches only the word-line level less the write device's threshold, about 0.75 V at ss_cold and 1.0 V at ff_hot, and leaks away afterwards. The data must therefore be refreshed (see "Refresh" below).
- The core is 16 x 16 cells, a replica pair in every row, a dummy ring and a precharge row.

### Cycle

Each 50 ns cycle has a read phase while clk is high and a write phase while clk is low. Every access is a read followed by a write of the same row, so every access refreshes its row:

- a read writes the sensed data back;
- a write or a swap writes din.

A swap returns the old word on dout and stores din in the same cycle, which is the FIR's access.

### Replica strobe

The sense strobe is not a delay. Each row carries two replica cells on one replica bitline, and the row's own WWL writes them with a 1 (written from a 0 each time) on every access to the row. They therefore have the data cells' write level, age, leakage, process, supply and temperature. The strobe fires all 16 latches when the replica bitline crosses the detector's threshold. The read word line opens only after a dummy decode row has shown that the new address has decoded and a skew guard of about 1 ns at tt has passed, so the previous row is never selected even with tog 0.75 ns ahead of the row bits at the sequencer's outputs (design note "Read enable against sequencer skew").

### Power gating

The periphery (decoder, word-line drivers, timing, columns) runs from vvdd, a rail behind a four-segment PMOS header with staged turn-on. The header raises pgood when its last segment is on and vvdd is above about 80 % of vdd. In sleep the header is off, a discharge device holds vvdd at vss, clamps hold every word line at vss, and the always-on last stages hold every WBL at vdd. The sequencer (kit cells, synthesized), the header control, the word-line clamps, the WBL last stages and the dout latches and buffers stay on vdd.

### Refresh

- A 300-cycle (15 us) timer runs in every mode and restarts at the start of each refresh pass. A pass reads and writes back all 16 rows, one a cycle, starting from the row after the last one refreshed.
- A pass is due when the timer expires and after every wake.
- Awake, a due pass uses the cycles without an access. The host's own accesses refresh their rows meanwhile.
- Asleep, the sequencer turns the header on, waits for pgood, runs the 16 rows and gates the periphery again.
- A wake abandons a pass under way, and the awake rule completes the new one.

Under repeated short sleeps, one-cycle wakes and sparse accesses the oldest row stayed within 304 cycles (project row `refresh_row_age`, sequencer RTL in Icarus), against the 20 us retention row.

## Pins

Every pin is in the always-on domain except vref, which feeds the gated columns.

| Pin | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| clk | in | 1 | vdd | 20 MHz, 50 % duty. Inputs are sampled on its rising edge |
| sleep_n | in | 1 | vdd | Synchronous sleep request, active low. Sampled low, the access of that edge completes and the macro sleeps |
| addr | in | 4 | vdd | Word of the access |
| din | in | 16 | vdd | Write data |
| we | in | 1 | vdd | Write din in this cycle's write phase |
| re | in | 1 | vdd | Return the word on dout. re and we together are a swap, neither is an idle cycle |
| dout | out | 16 | vdd | Data of the last read or swap. Held through sleep |
| ready | out | 1 | vdd | High when an access sampled at the next rising edge will be correct |
| vref | in | 1 | analog, to the gated columns | Sense reference, vdd - 200 mV |
| vdd | supply | | | 1.62 to 1.98 V |
| vss | supply | | | Ground, and every NMOS body |

### Supplies and reference

- vdd is one supply for the whole macro, 1.62 to 1.98 V, over 0 to 70 C. vvdd is internal, and no pin reaches it.
- vref must be vdd - 200 mV, and must follow vdd. Every corner of the specification was run at exactly that offset (`vref_drop = 0.2`), through a 1 kohm source resistance. No other offset was run.
- The macro carries its own decoupling on vref, four 25 x 25 um MIM plates (about 5 pF), so 16 strobes move it by under 10 mV. vref draws no DC current.
- vref must stay up in sleep, because the timed refresh passes use it.
- dout drives 20 fF in every bench.

## Timing

### Cycle rules

- addr, din, we, re and sleep_n are sampled at the rising edge of clk. In every bench they change 2 ns after a rising edge and are sampled at the next one. Setup and hold of the sequencer's input flops wait for the flow's timing run (rows `flow_setup_*` and `flow_hold_*`).
- The read word line of the sampled row reaches 50 % about 3.4 ns after the edge at tt (access bench). dout is valid at most 12 ns after it (row `read_access`), within the same cycle. It is safe to take dout at the next rising edge.
- dout changes only on a read or a swap, and holds its value through writes, idle cycles, refresh and sleep.
- The write pulse starts at the falling edge of clk and is self-timed (at most 20 ns at ss_cold, at least 8 ns at ff_hot).
- ready falls at the edge that samples sleep_n low. It rises at the edge that samples pgood high after a wake, and the first access may be sampled at the next edge.
- After power-up the macro needs one wake before its first access: sleep_n low for two cycles, then high. That wake loads every state register but the refresh row, which has no reset because a pass of 16 rows may start at any row, and ready rises after it as after any wake. Until then ready is low from the first edge that samples sleep_n low, whatever the flops held at power-up.
- Data is undefined after power-up until each row has been written. A row's replica pair can power up near 0 V, and then the first access to that row does not strobe: no latch decides, dout keeps its word, and the write phase writes the column latches' old word into the row (din on a write or a swap) while its pulse writes the replica pair. The row's next access strobes and reads normally. Write every row once after the power-up wake before relying on a read. Project row `powerup_second_read` holds this at ss_cold and fs_hot (bench powerup: every replica pair at 0 V, a write of a5c3 to row 15, then its read).
- ready does not fall awake. Refresh uses idle cycles only, so an access is never refused.

### Cycle diagram

Swap, read, write and idle, at tt. The inputs of each access are held across the edge that samples it (E0 to E3), and the benches move them on 2 ns after that edge.

```
edge            E0              E1              E2              E3
clk     ________/~~~~~~~\_______/~~~~~~~\_______/~~~~~~~\_______/~~~~~~~\_______
addr      A0     X A1            X A2            X --            X
re, we    1,1    X 1,0           X 0,1           X 0,0           X
din       D0     X --            X D2            X --            X
RWL     _________/~~\____________/~~\____________/~~\___________________________
WWL     ________________/~~~~\__________/~~~~\__________/~~~~\__________________
dout    ===========X old M[A0]     X M[A1]         (held)          (held)
writes                  A0 <- D0        A1 <- M[A1]     A2 <- D2
access          swap            read            write           idle
```

- RWL rises about 3.4 ns after the edge, dout changes about 5 ns after it, and the write pulse starts at the falling edge (25 ns).
- An idle cycle with a refresh pass due is used for a refresh row, which does not touch dout.

### Sleep entry and wake

```
edge       S     S+1   ...   S+k   S+k+1          W     ...   P     P+1
sleep_n ~~~\______________________________________/~~~~~~~~~~~~~~~~~~~~~~~~
ready   ~~~~\_______________________________________________________/~~~~~~~
access  <last>< entry pass if due, 16 rows >                         <first>
iso     _______________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______
hdr_en  ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________/~~~~~~~~~~~~~~~~~~~~~
vvdd    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______________/~~~~~~~~~~~~~~~~~~~~~
pgood   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____________________/~~~~~~~~~~~~~~~
```

- S samples sleep_n low. ready falls there, and the access sampled at S completes with its write-back.
- If a pass is due it runs next with the header still on. iso then rises after the last write pulse, and one cycle later the header turns off and vvdd is discharged.
- W samples sleep_n high. hdr_en rises from the sampled sleep_n at once, and pgood follows after the header's own staging (row `header_startup` gives vvdd's rise, and pgood comes 31.6 to 65.5 ns after hdr_en over the corners, bench header).
- P is the edge that samples pgood high. iso falls and ready rises there, the clock-low half of that cycle precharges the bitlines, and the first access is sampled at P+1.
- A wake inside a timed pass abandons it at once. The cycle already started finishes its write-back.

From sleep_n rising to the first correct dout (row `wakeup`) took 152.7 ns at tt and 205.7 ns at ss_cold, of which ready rose after 97.9 ns and 147.9 ns (bench wake, CI run of commit 9a186d5). The host should raise sleep_n about 300 ns before the first access it needs, or wait for ready.

## Specification

The tables below are made by the generator from signoff's own values and tables. The Source column says what was simulated. signoff's word for the status is kept, with "pending" added where the row is listed in signoff/pending. The second table of each configuration gives each row's meaning as the limits file words it, and the third every figure that a bench printed at a corner, including figures that no row judges.

<!-- GENERATED: python3 -m tapram.datasheet build/signoff/tapram/spec/values.csv build/signoff/tapram_array/spec/values.csv --figures, from the clean-clone CI run of commit 9a186d5 -->
### tapram

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| `read_access` | at most 12 ns | 1.601 | 3.519 | 1.07 | 2.191 | 2.455 | 3.519 at ss_cold | extracted core, other blocks schematic | met |
| `wakeup` | at most 300 ns | 152.7 | 205.7 | 151.8 | 154 | 204.4 | 205.7 at ss_cold | extracted core, other blocks schematic | met |
| `retention` | at least 20 us |  |  | 55 (vdd=1.62, 10 samples, all 55) |  |  | 55 at ff_hot | extracted core, other blocks schematic | met |
| `read_margin` | at least 50 mV |  | 169.1 (mean less 3 sigma, 30 samples) |  |  |  | 169.1 at ss_cold | extracted core, other blocks schematic | met |
| `pattern_tt` | at most 0 bits | 0 |  |  |  |  | 0 at tt | extracted core, other blocks schematic | met |
| `pattern` | at most 0 bits | 0 | 0 | 0 | 0 | 0 | 0 at tt | extracted core, other blocks schematic | met |
| `pattern_bits` | at least 768 bits | 768 | 768 | 768 | 768 | 768 | 768 at tt | extracted core, other blocks schematic | met |
| `active_power` | at most 200 uW | 166 |  |  |  |  | 166 at tt | extracted core, other blocks schematic | met |
| `sleep_power` | at most 15 uW | 11.86 |  |  |  |  | 11.86 at tt | extracted core, other blocks schematic | met |
| `header_startup` | at most 300 ns | 9.703 | 13.43 | 7.746 | 12.77 | 10.54 | 13.43 at ss_cold | extracted core, other blocks schematic | met |
| `model_access` | at most 15 % | 4.417 | 9.927 | 3.512 | 8.594 | 3.496 | 9.927 at ss_cold | extracted core, other blocks schematic | met |
| `logic_bench` | at most 0 | 0 |  |  |  |  | 0 at tt | sequencer RTL in Icarus | met |
| `logic_reset` | at most 0 | 0 |  |  |  |  | 0 at tt | sequencer RTL in Icarus | met |
| `flow_violations` | at most 0 | 0 |  |  |  |  | 0 at tt | sequencer routed with the stock flow | met |
| `flow_setup_slow` | at least 0 ns | 22.02 |  |  |  |  | 22.02 at tt | sequencer routed with the stock flow | met |
| `flow_hold_slow` | at least 0 ns | 0.834 |  |  |  |  | 0.834 at tt | sequencer routed with the stock flow | met |
| `flow_setup_fast` | at least 0 ns | 24.15 |  |  |  |  | 24.15 at tt | sequencer routed with the stock flow | met |
| `flow_hold_fast` | at least 0 ns | 0.26 |  |  |  |  | 0.26 at tt | sequencer routed with the stock flow | met |
| `retention_stretch` | at least 50 us |  |  | 55 (vdd=1.62, 10 samples, all 55) |  |  | 55 at ff_hot | extracted core, other blocks schematic | met (stretch) |
| `wakeup_stretch` | at most 150 ns | 152.7 | 205.7 | 151.8 | 154 | 204.4 | 205.7 at ss_cold | extracted core, other blocks schematic | missed (stretch) |
| `replica_written_from_zero` | at most 20 mV |  | -10.69 |  |  |  | -10.69 at ss_cold | extracted core, other blocks schematic | met |
| `powerup_second_read` | at most 0 bits |  | 0 |  |  | 0 | 0 at ss_cold | extracted core, other blocks schematic | met |
| `model_retention` | at least 20 us |  |  | 18690 |  |  | 18690 at ff_hot | extracted core, other blocks schematic | met |
| `model_storage` | at least 3 fF |  | 4.664 |  |  |  | 4.664 at ss_cold | extracted core, other blocks schematic | met |
| `refresh_row_age` | at most 340 cycles | 304 |  |  |  |  | 304 at tt | sequencer RTL in Icarus | met |
| `flow_skew_slow` | at least 0 ns | 0.079 |  |  |  |  | 0.079 at tt | sequencer routed with the stock flow | met |
| `flow_skew_fast` | at least 0 ns | 0.194 |  |  |  |  | 0.194 at tt | sequencer routed with the stock flow | met |

| Row | Meaning |
|---|---|
| `read_access` | Read access, 50% read word line to valid dout (array extracted) |
| `wakeup` | Wake-up, sleep_n rising to first correct read, periphery fully gated |
| `retention` | Retention of a stored 1 and a stored 0 written at 1.62 V (extracted cell) |
| `read_margin` | Bitline signal against vref at strobe, less 3-sigma sense offset |
| `pattern_tt` | Pattern test bit errors at typical alone |
| `pattern` | Pattern test bit errors: checkerboard, inverse, walking one, each through a 2 us sleep |
| `pattern_bits` | Bits compared in the pattern test (3 patterns x 16 rows x 16 bits) |
| `active_power` | Active power at 20 MHz, one access a cycle |
| `sleep_power` | Sleep power, one refresh pass per 15 us plus gated leakage |
| `header_startup` | Header start-up, enable to virtual rail within 3% of vdd |
| `model_access` | Model read access time against transistors |
| `logic_bench` | Sequencer self-checking bench failures |
| `logic_reset` | Sequencer outputs unknown after reset, in Icarus |
| `flow_violations` | Sequencer routed with the stock flow, DRC violations |
| `flow_setup_slow` | Sequencer setup slack, slow corner, 5% derate |
| `flow_hold_slow` | Sequencer hold slack, slow corner, 5% derate |
| `flow_setup_fast` | Sequencer setup slack, fast corner, 5% derate |
| `flow_hold_fast` | Sequencer hold slack, fast corner, 5% derate |
| `retention_stretch` | Retention of a stored 1 and a stored 0 written at 1.62 V (extracted cell) (stretch) |
| `wakeup_stretch` | Wake-up, sleep_n rising to first correct read, periphery fully gated (stretch) |
| `replica_written_from_zero` | Replica storage node above a freshly written 1 after each write pulse, from a 1.98 V start |
| `powerup_second_read` | Bits read wrong by a row's second access after power-up, its replica pair started at 0 V |
| `model_retention` | Retention of the fitted core model, a 1 and a 0 written at 1.62 V (extracted cell) |
| `model_storage` | Storage node capacitance of the extracted cell over the droop of a written 1 |
| `refresh_row_age` | Oldest row under repeated short sleeps, one-cycle wakes and sparse accesses (17 us at 20 MHz) |
| `flow_skew_slow` | Sequencer row and tog data check slack at a 0.25 ns skew budget, slow corner, 5% derate |
| `flow_skew_fast` | Sequencer row and tog data check slack at a 0.25 ns skew budget, fast corner, 5% derate |

| Bench | Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| access | `t_access_ns` | 1.601 | 3.519 | 1.07 | 2.191 | 2.455 |
| active_power | `p_sequencer_active_uw` | 27.1 |  |  |  |  |
| active_power | `p_active_uw` | 166 |  |  |  |  |
| header | `t_startup_ns` | 9.703 | 13.43 | 7.746 | 12.77 | 10.54 |
| header | `t_pgood_ns` | 40.66 | 65.54 | 31.56 | 48.27 | 51.8 |
| header | `i_inrush_ma` | 0.5265 | 0.2859 | 0.8402 | 0.2753 | 0.5393 |
| pattern | `wwl_at_wbl_rise_mv` | 9.34 | 7.31 | 11.59 | 7.64 | 7.17 |
| pattern | `timed_passes` | 1 | 1 | 1 | 1 | 1 |
| pattern | `wakes_in_pass` | 1 | 1 | 1 | 1 | 1 |
| pattern | `gated_wakes` | 2 | 2 | 2 | 2 | 2 |
| pattern | `bits_checked` | 768 | 768 | 768 | 768 | 768 |
| pattern | `bit_errors` | 0 | 0 | 0 | 0 | 0 |
| powerup | `replica_start_mv` |  | -48.85 |  |  | -54.79 |
| powerup | `replica_written_v` |  | 0.8403 |  |  | 0.8636 |
| powerup | `replica_below_fresh_one_mv` |  | 10.99 |  |  | 14.12 |
| powerup | `read_errors` |  | 0 |  |  | 0 |
| replica | `replica_gap_mv` |  | -10.69 |  |  |  |
| replica | `replica_growth_mv` |  | -0.4147 |  |  |  |
| sleep_power | `pass_pulses` | 16 |  |  |  |  |
| sleep_power | `e_pass_pj` | 122.2 |  |  |  |  |
| sleep_power | `e_turn_on_pj` | 9.339 |  |  |  |  |
| sleep_power | `p_gated_uw` | 3.093 |  |  |  |  |
| sleep_power | `p_sequencer_gated_uw` | 2.884 |  |  |  |  |
| sleep_power | `p_sleep_uw` | 11.86 |  |  |  |  |
| wake | `vvdd_gated_mv` | 0.88 | 1.05 | 11.18 | 0.78 | 3.31 |
| wake | `wbl_gated_drop_mv` | 0.01 | 0 | 0 | 0 | 0 |
| wake | `t_ready_ns` | 97.92 | 147.9 | 97.93 | 97.92 | 147.9 |
| wake | `t_wake_ns` | 152.7 | 205.7 | 151.8 | 154 | 204.4 |

### tapram_array

| Row | Limit | tt | ss_cold | ff_hot | Worst | Source | Status |
|---|---|---|---|---|---|---|---|
| `read_access` | at most 12 ns | 1.774 | 3.812 | 1.174 | 3.812 at ss_cold | extracted core and kit cells | met |

| Row | Meaning |
|---|---|
| `read_access` | Read access, 50% read word line to valid dout, with the core extracted |

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| access | `t_access_ns` | 1.774 | 3.812 | 1.174 |
<!-- END GENERATED -->

Notes on the rows:

- The tapram_array configuration extracts the kit cells of the dout path (buffer, isolation cell, latch) as well as the core, which adds 0.12 to 0.29 ns to read access against the tapram configuration.
- `read_margin` is the mean less 3 sigma over 30 mismatch samples at ss_cold. The mean plus 3 sigma was 285.0 mV, and the lowest sample 163.3 mV (margin bench logs of the CI run of commit 9a186d5).
- `retention` holds in every sample to 55 us, the end of the bench, so 55 us is a lower bound, not the retention time.
- `wakeup_stretch` (at most 150 ns) is missed at every corner, by 1.8 ns at ff_hot and 55.7 ns at ss_cold (CI run of commit 9a186d5). It is out of reach with a synchronous sleep_n, because the edge that samples sleep_n, the header's start-up, the edge that samples pgood and one precharge cycle come before the first access. It is printed and gates nothing.
- `model_access` compares the real-number model, fitted at the corner, with the model bench's own transistor read (extracted core, other blocks schematic). `model_retention` and `model_storage` are figures of the model and of its fit on the extracted cell. See "Model" below.
- `logic_bench` and `logic_reset` run the sequencer's RTL, and the reset test also its synthesized netlist, in Icarus. The flow rows come from OpenSTA on the sequencer routed by the stock OpenROAD flow. See "Sequencer" below.
- `active_power` and `sleep_power` are specified at tt only, and signoff runs them there alone. The other corners are in "Power" below.

## Model

A real-number SystemVerilog model of the macro is delivered for SoC simulation: rtl/tapram_macro_model.sv has the macro's pins (vref as a `real` input in volts) and runs the sequencer's own RTL around rtl/tapram_core_model.sv, a model of the analog core. It covers read access, the storage-node droop against temperature (and so retention), the write phase and the header's start-up and pgood. A read while the periphery is gated or isolated returns the inverse of the stored word, so a testbench sees it. Its equations and the block run that sets each parameter are in doc/model.md. The default parameters are the tt fit, and `+tapram_model=FILE` loads another corner's.

The model bench fits the parameters at each corner from its own decks on the extracted core and compares the model's read access with its own transistor read (CI run of commit 485235f):

| Corner | Transistors (ns) | Model (ns) | Error (%) | Model retention, 1.62 V writes | Storage capacitance (fF) | Model wake-up (ns) |
|---|---|---|---|---|---|---|
| tt | 1.600 | 1.535 | 4.04 | 1.9 s | 4.93 | 151.9 |
| ss_cold | 3.476 | 3.075 | 11.53 | 45 s | 4.66 | 204.2 |
| ff_hot | 1.065 | 1.024 | 3.84 | 18.8 ms | 5.07 | 151.0 |
| sf_cold | 2.250 | 1.999 | 11.15 | 78 s | 4.83 | 153.0 |
| fs_hot | 2.452 | 2.342 | 4.48 | 12.0 ms | 4.70 | 203.2 |

- The model is short of the transistors at every corner, most at the slow NMOS corners (the specification allows 15 %).
- The model's wake-up is within 0.21 ns of the wake bench on transistors at every corner (row `wakeup` above).
- The model's retention rests on leakage fitted at 0, 25 and 70 C under sleep bias (Arrhenius, about 0.96 eV for the junction outflow of a stored 1). It is far beyond the transistor benches' 55 us, which is where the retention bench ends, not where a cell fails. Retention is lowest at fs_hot. Mismatch, leakage in active cycles and disturbance by neighbouring accesses are not modelled.

Retention against temperature from the model (`make model-records` at commit 9899418, tt parameters, a 1 and a 0 written at 1.62 V):

| Temperature (C) | 0 | 25 | 50 | 60 | 70 |
|---|---|---|---|---|---|
| Retention (ms) | 58,600 | 1,920 | 107 | 38.1 | 14.4 |

The same records hold a 200 us sleep with 13 timed passes, a wake and every row read back, with 0 errors in 256 bits.

## Sequencer

The sequencer is synthesized to sky130_fd_sc_hd (167 cells, 1,759 um² in build/sequencer_gates.stat of the same CI run). Its ripple refresh timer is clocked through kit inverters, on which the flow declares one generated clock a stage, and its clear is released on the falling clock edge.

| Figure | Value | Run |
|---|---|---|
| Routed with the stock OpenROAD flow, DRC violations | 0 | bench flow |
| Setup and hold slack, slow (worse of ss_n40C_1v60 and ss_100C_1v60), 5 % derate | 22.03 ns, 0.794 ns | bench flow |
| Setup and hold slack, fast (worse of ff_n40C_1v95 and ff_100C_1v95), 5 % derate | 24.15 ns, 0.254 ns | bench flow |
| Logic bench: power-up states, model cycles, wakes, reads checked | 14, 380,281, 5,323, 12,804 | bench logic |
| Logic bench misses (reads, dout hold, row age, ready, timer) | 0 | bench logic |
| Oldest row on the model scoreboard (at most 340 cycles) | 316 cycles | bench logic |
| Reset test runs (RTL and netlist), unknown outputs, outputs that depend on the power-up state | 84, 0, 0 | bench logic |

Every figure of this table is from the CI run of commit 485235f.

## Power

Power is the current drawn from vdd. vref draws no DC current, and the charge that it gives the columns' sampling capacitors at each strobe is not counted. Every figure includes the synthesized sequencer at transistor level, driven by the same inputs.

| Mode | tt | ss_cold | ff_hot | sf_cold | fs_hot | Source and run |
|---|---|---|---|---|---|---|
| Active, 20 MHz, one swap a cycle, random data (uW) | 165.1 | | | | | extracted core, other blocks schematic; CI run of commit 485235f |
| of which the sequencer (uW) | 27.1 | | | | | same run |
| Sleep, one pass and one header turn-on each 15 us plus gated power (uW) | 11.78 | | | | | extracted core, other blocks schematic; CI run of commit 485235f |
| Sleep (uW) | 11.13 | 8.32 | 25.26 | 8.34 | 10.26 | schematic with estimated wire loads; `make sleep-corners`, design note "Sleep power at every corner" |
| Pass energy, 16 rows (pJ) | 121.3 | | | | | CI run of commit 485235f |
| Pass energy (pJ) | 115.9 | 89.2 | 164.7 | 88.3 | 96.3 | schematic, `make sleep-corners` |
| Header turn-on energy (pJ) | 9.15 | | | | | CI run of commit 485235f |
| Header turn-on energy (pJ) | 8.8 | 3.9 | 12.6 | 4.6 | 6.8 | schematic, `make sleep-corners` |
| Gated power, periphery off (uW) | 3.08 | | | | | CI run of commit 485235f |
| of which the sequencer's clocking (uW) | 2.88 | | | | | same run |
| Gated power (uW) | 2.81 | 2.12 | 13.44 | 2.15 | 3.39 | schematic, `make sleep-corners` |
| of which the sequencer's clocking (uW) | 2.65 | 2.01 | 3.59 | 2.03 | 2.16 | schematic, `make sleep-corners` |

- The gated leakage of the macro without the sequencer is 0.20 uW at tt (CI run) and 9.9 uW at ff_hot (schematic), most of it through the off header.
- At ff_hot the macro draws 25.3 uW asleep, beyond the 15 uW that the specification gives at tt. The row is a tt row and is met there, and the ff_hot figure stands in signoff/pending.
- Active power was run at tt alone. The corners of the sleep power come from the schematic before the core was drawn, and have not been run on the extracted core.
- The sleep figure is composed, not simulated over 15 us: one 16-row pass and one header turn-on every 15 us, plus the gated power measured over 20 gated cycles. Mismatch was not run on either power figure.

## Area

The drawn core (tapram_array) is 44.0 x 55.34 um, 2,434.96 um² (figure `tapram_array.area_um2` of the lvs check in the CI run of commit 485235f). It holds 256 bits with their replica pairs, dummy ring and precharge row, so 9.51 um² a bit. Its layout is shown in doc/tapram_array_layout.png, drawn from the GDS by `make plot`.

![The drawn core, tapram_array, from the GDS of `make layout` (`make plot`)](tapram_array_layout.png)

The periphery is not drawn, so its area is an estimate, made as follows:

- Each hand-written transistor is counted at its width times its length plus one contacted diffusion (0.29 um) on each side, the schematics' own ad = w x 0.29.
- That footprint is scaled by a layout factor, the ratio of the kit cell area to the same footprint over the synthesized sequencer's cells (kit SPICE netlist and tt Liberty areas), which came to 2.04. The hand-written gates are thus assumed as dense as the kit's cells.
- The kit cells of the always-on edge (isolation cells, latches and buffers) are counted at their Liberty areas, and the sequencer at its cell area in build/sequencer_gates.stat (Yosys).
- Every cell area is divided by a placement utilization of 70 %, an assumption for routing and fill, not a measured figure.
- The MIM plates (mostly the 5 pF vref decoupling) lie in metal 3 and the capacitor layer. They are listed apart, because they can lie above the core (which uses metal 1 and 2 only) or the periphery.

<!-- GENERATED: python3 -m tapram.area --spice spice/*.spice --stat build/sequencer_gates.stat --core-report build/signoff/tapram_array/report.json, from the clean-clone CI run of commit 485235f -->
Layout factor 2.06 (kit cell area over transistor footprint, on the sequencer's cells), placement utilization 70%.

| Block | Instances | Hand-written transistors | Cell area (um²) | Placed (um²) | MIM plates (um²) |
|---|---|---|---|---|---|
| tapram_header | 1 | 47 | 400 | 571 | 108 |
| tapram_decoder | 1 | 222 | 309 | 442 | 0 |
| tapram_wl_driver | 1 | 192 | 317 | 453 | 0 |
| tapram_timing | 1 | 109 | 228 | 326 | 5 |
| tapram_column | 16 | 576 | 793 | 1133 | 64 |
| tapram_vref_decap | 1 | 0 | 0 | 0 | 2500 |
| tapram_aon | 1 | 102 | 558 | 797 | 0 |
| sequencer (synthesized) | 1 |  | 1759 | 2513 | 0 |
| periphery | | | 4365 | 6235 | 2677 |

| Macro | Area (um²) |
|---|---|
| drawn core (lvs figure) | 2434.96 |
| core and placed periphery, MIM plates above them | 8670 |
| core and placed periphery, MIM plates beside them | 11347 |
<!-- END GENERATED -->

The macro is therefore estimated at about 8,700 um² with the MIM plates above the core and periphery, and 11,300 um² with them beside it, or 34 to 44 um² a bit. The periphery is about 2.6 times the core. It is an estimate of cell area, not of a drawn floorplan, and may be off by the routing of the 16 word-line pairs and the bitline ends.

## Plots

![Read access at each corner](access_vs_corner.png)

Read access time at each corner against the 12 ns limit, from the access bench in the CI run of commit 485235f: `read_access` of the tapram configuration (extracted core, other blocks schematic) and of the tapram_array configuration (core and dout kit cells extracted, three corners). Made by `python3 -m tapram.plots access` from that run's two values.csv files, the first step of `make datasheet-plots DATASHEET_RUN=` with the run's build folder.

![Header start-up at tt and ss_cold](header_startup.png)

vvdd and pgood against time after hdr_en rises, at tt and ss_cold, from the header bench: `signoff sim signoff/tapram.toml header --corner tt,ss_cold -j 2 --out build/signoff/datasheet` at commit 2680e4b, whose header deck writes its saved vectors (header.raw), extracted core, other blocks schematic. The gated periphery is held idle, without a clock, as in the row. The run printed the same start-up as the CI run of commit 485235f (9.604 ns at tt, 13.30 ns at ss_cold). `python3 -m tapram.plots header` reads each run folder's header.raw and run.log, and both steps are in `make datasheet-plots`.

![Storage-node droop at 0, 25 and 70 C](droop_vs_time.png)

The storage node of a stored 1 and a stored 0, each written at 1.62 V, against time at 0, 25 and 70 C, from the model with its tt parameters (`make model-records` at commit 9899418, model). The 1 falls almost linearly by its junction's outflow, and the 0 rises logarithmically towards the level where the write device's inflow balances it. Made by `python3 -m tapram.plots droop build/model`, the last step of `make datasheet-plots`.

## Limits of use

- There is no trim. The sense amplifiers' offsets are raw, and vref is not adjusted.
- There is no ECC or parity.
- No pin is 3.3 V tolerant. Every pin is a 1.8 V core pin, and the macro has no I/O cells. A 3.3 V-tolerant variant is later work.
- The depth is 16 words. A 64-tap depth for higher-order filters is later work.
- Wake is synchronous. sleep_n is sampled by clk, so the clock must run to wake the macro, and a wake takes up to 206 ns (CI run of commit 9a186d5). An asynchronous start of the header from sleep_n, which the 150 ns stretch row would need, is not built.
- The clock must also run in sleep, because the refresh timer counts clk. With clk stopped no refresh runs, and the data is held only as long as the cells retain it (row `retention`: at least 20 us at ff_hot, and 55 us in every sample, the end of the bench).
- Only 20 MHz was run. Every bench uses a 50 ns cycle with a 50 % duty, and the write pulse and the refresh period (300 cycles) assume it.
- Only one vref offset (vdd - 200 mV) and one dout load (20 fF) were run.
- There is no Liberty or LEF view of the macro. It is judged by its specification rows alone.
- The periphery is not drawn, so its area is an estimate and no figure includes its wiring beyond the estimated wire loads.
