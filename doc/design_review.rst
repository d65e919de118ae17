Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the requirements and the plan. They worked concrete cases through it by hand and reported the faults they could show. A second reading of the plan added two more cases (R2-1 and R2-2). Every fix below is in the design. The last column names the run that covers the finding, or says that the run is still open; open runs are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In sleep a PMOS clamp held WBL at vdd while the gated write driver's output PMOS conducted from WBL into the collapsed vvdd, about 1 mW in all and vvdd never reaching 0.
     - serious
     - The WBL last stage is an always-on NAND2 of iso_b and the gated data (``tapram_aon``). No PMOS joins a node held at vdd in sleep to vvdd, and every PMOS body of the gated blocks is on vdd.
     - wake bench: vvdd below 50 mV and every WBL within 50 mV of vdd before the wake, at every corner. sleep_power at tt.
   * - DR2
     - WBL returned high at the end of the write pulse while the slower WWL was still falling, so a written 0 was lifted at sf_cold.
     - serious
     - ``wphase`` holds WBL data until about 1 ns after the write pulse, inside the precharge phase (a slow-rise stage on the pulse timer's end). Holding it to the next rising clock edge, as first built, let the WBLs rise in the read phase and kick the neighbour RBLs on the extracted core (design note "Write bitline rising in the read phase").
     - pattern bench: the highest WWL at any WBL rise must be below 200 mV (``wwl_at_wbl_rise_mv``), at every corner. timing_pulse block deck: WWL at 0.2 V at least 0.3 ns before wphase closes, at every crossing.
   * - DR3
     - The RWL enable opened before the old row's decode had fallen, so the old row discharged bitlines and fired the replica early.
     - serious
     - A dummy decode row driven by a toggling sequencer flop. The RWL enable opens only when its output differs from its own value latched while clk was low.
     - margin bench reads each value right after a read of the opposite data through the decoder. The functional benches set the sequencer's output delay to the kit flop's clock-to-Q.
   * - DR4
     - Refresh followed user activity, not row age, so rows could reach 50 us with ready high.
     - serious
     - The timer runs in every mode and restarts at each pass. A pass is due at expiry and after every wake, uses idle cycles while awake and runs at sleep entry before gating.
     - Project row ``refresh_row_age``, whose testbench holds one-cycle wakes every 298 cycles and one access every 63 cycles. Row logic_bench, whose seeded host drives the macro model with random sleep lengths, wakes into timed passes, bursts of short wakes and random access mixes, and holds the age of every row to 340 cycles.
   * - DR5
     - An access sampled with sleep_n low met the word-line clamps and was half written.
     - serious
     - The access sampled with sleep_n low completes. iso rises at the edge after its write pulse and the header turns off one cycle later.
     - pattern bench drops sleep_n on the sixteenth swap of each pattern and reads that row after the wake, at every corner. Row logic_bench makes every sleep entry a swap and checks, against the macro model, that dout holds its old word through the sleep and until the next read.
   * - DR6
     - Clocking a 9-bit timer and the FSM in sleep cost about 13 uW against a 15 uW sleep budget.
     - serious
     - A ripple timer whose first stage alone sees clk, the sleep_n sampler, and one kit clock gate in front of every other flop.
     - sleep_power prints the synthesized sequencer's own power over 20 gated cycles (``p_sequencer_gated_uw``) at transistor level.
   * - DR7
     - No run checked data after a refresh write-back, and the first refresh read could precharge from a rail still at 80 % of vdd.
     - serious
     - One precharge cycle after iso falls before the first refresh read. The refresh period is a module parameter, 64 cycles in the pattern bench.
     - pattern bench, with timed passes inside the sleeps (``timed_passes``). sleep_power reads every row back after the wake.
   * - DR8
     - Decks without tmax and a full 15 us sleep at transistor level cost far more CPU than planned.
     - serious
     - Every deck sets tstep and tmax. sleep_power composes one pass and one header turn-on over 15 us with 20 gated cycles.
     - CPU table in the README, and the sign-off CPU total that CI prints.
   * - DR9
     - Two replica columns on one bitline doubled its load, so the strobe came at a data fall of vdd/2.
     - minor
     - The two replica cells of a row are mirrored about one shared drain on a bitline of data length.
     - access bench at every corner. The margin bench prints the fallen level of a data 1 at the strobe.
   * - DR10
     - The wake budget missed the wait for the edge that samples pgood.
     - minor
     - Budget corrected to about 262 ns. The 150 ns stretch stays printed as unmet.
     - wake bench raises sleep_n just after a clock edge and fails on any wrong read at or after ready.
   * - DR11
     - With sleep_n high from power-up, a random ready flop could be 1 while the header is off.
     - minor
     - ready is the AND of its flop and the sampled pgood. The power-up wake clears every state register. Since RV11 and RV12, ready is taken from the sampled pgood, the sampled sleep_n and the state, and the wake loads every register but the refresh row.
     - Row logic_bench, whose reset test starts the RTL and the netlist from named power-up states with sleep_n high from power-up (see RV11).
   * - DR12
     - Bottom-up, active power is about 160 uW and access about 10.8 ns at ss_cold.
     - minor
     - Budgets corrected, no design change.
     - active_power and access rows.
   * - R2-1
     - Replica cells were only ever rewritten with a 1 over a 1, so in weak inversion they outgrew a freshly written 1 (about 160 mV after 1,000 accesses at ss_cold, or at once after a supply fall) and strobed too early.
     - serious
     - ``rep_x`` drives the replica WBL low for the first part of every write pulse, so each replica 1 is written from a 0.
     - Project row ``replica_written_from_zero`` (bench ``replica``, ss_cold): the replica storage node, started at its 1.98 V level, must end within 20 mV above a freshly written 1. The margin bench also starts the replicas at that level.
   * - R2-2
     - Repeated short sleeps restarted the refresh at row 0, so rows 13 to 15 were never refreshed and reached about 25 us with ready high.
     - serious
     - A pass covers 16 rows from the row after the last one refreshed, wrapping round. The wake does not clear that counter. As first built the first wake after power-up cleared it; since RV12 no wake does.
     - Project row ``refresh_row_age`` (bench ``refresh``, the sequencer in Icarus): the oldest row must stay within 340 cycles under repeated short sleeps, one-cycle wakes and sparse accesses.

Review of the first cut
-----------------------

The first cut, with every block at transistor level and the array not yet drawn, was reviewed with numbers worked through it. Each finding is fixed at its cause. The last column names the run or test that covers it. Figures named "schematic" come from the blocks with estimated wire loads, and "extracted" from the drawn core's capacitance extraction.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The StrongARM's 2 um full-drive tail integrated for about 0.1 ns, so a read of a 0 at ss_cold was decided while the tail's kick was pulling both inputs down. The measured offset was six to eight times the input pair's own mismatch.
     - serious
     - A 0.5 um tail, 2 x 0.3 um latch NMOS, and vref sampled onto a 2 x 2 um MIM plate that moves with the bitline's kick (``tapram_column``). The input pair is unchanged.
     - Row read_margin (margin bench, 30 samples at ss_cold). Schematic: 162.5 mV at mean less 3 sigma, lowest sample 158.0 mV (design note "Sense amplifier offset and the read margin"). Extracted core: see K2.
   * - RV2
     - The margin bench started its storage nodes from fixed levels and the replicas at their 1.98 V level, the best case for the read of a 0.
     - serious
     - The bench writes both cells and both replica pairs through the real write path in every run. The 1 is read with the replicas at their 1.98 V written level, and the 0 with fresh replicas less 17 us of droop.
     - Margin bench, which prints the written levels (design note "Margin deck with written levels and a bracketed replica").
   * - RV3
     - The sleep_power program counted a 12-row refresh pass, about 2 uW low.
     - serious
     - The bench measures a whole 16-row pass and fails unless it sees exactly one WWL pulse on every row in its window.
     - Row sleep_power at tt: 11.13 uW (schematic, design note "Sleep power counted a 12-row pass"), and 11.51 uW with 16 pulses counted on the extracted core (CI run of commit aba2573), 11.53 uW in the CI run of commit 9a257b4.
   * - RV4
     - Doubling ``average_power`` or turning the sign of the turn-on term still passed ``make test``.
     - serious
     - Known-answer tests for every power figure: -100 uA at 1.8 V is 180 uW, a known 1 pJ pulse, the sleep sum of one pass and one turn-on a period.
     - ``tests/test_power.py``. Both mutations were applied to a copy of the code, and each made the tests fail.
   * - RV5
     - The README's access figures came from a measure that the tree no longer had.
     - minor
     - Every figure in the README names the run of the tree that made it.
     - README results table.
   * - RV6
     - No bench read all 16 rows back after a wake from a fully gated periphery.
     - minor
     - The pattern bench runs a 64-cycle refresh period, and two of its three sleeps end with the periphery fully gated. Every row is read after each of those wakes.
     - Row pattern at every corner: 0 errors in 768 bits at all five corners (schematic, design note "Pattern bench woke only inside timed passes"), and again on the extracted core with two gated wakes at every corner (CI run of commit aba2573).
   * - RV7
     - An ideal 10 fF capacitor set the dummy decode row's margin.
     - minor
     - Six spare row-gate inputs (NAND2) on the dummy predecode line.
     - decoder_delay block deck: dtog 56, 86, 41, 42 and 64 ps behind the slowest dec line at tt, ss_cold, ff_hot, sf_cold and fs_hot, and at least 42 ps at the crossings (design note "Dummy decode row without margin").
   * - RV8
     - Sleep power away from tt was estimated, not simulated.
     - minor
     - ``make sleep-corners`` runs the sleep_power bench at every corner.
     - 11.13, 8.32, 25.26, 8.34 and 10.26 uW at tt, ss_cold, ff_hot, sf_cold and fs_hot (schematic). The ff_hot figure is listed in ``signoff/pending`` because the row is specified at tt only.
   * - RV9
     - With mismatch the replica strobe had not been checked against the slowest data 1.
     - minor
     - No design change. The margin bench prints how far the data 1 is below vref at the strobe in every sample.
     - Margin bench, schematic: at least 130 mV below vref over 30 samples at ss_cold and at least 1,080 mV over 10 samples at ff_hot. Extracted core with the replica load of K2: at least 151 mV over 30 samples at ss_cold. The access bench was not run with samples. The column's offset is 23.7 mV at 3 sigma against the plan's 30 mV. The detector's trip point (0.30 to 0.52 of vvdd) stays in ``signoff/pending``.
   * - K1
     - Found on the extracted core. A WBL that had carried a 0 rose at the start of the read phase and kicked its neighbour RBL through 3.7 fF. A 1 read beside it failed (-45.9 mV margin at ss_cold).
     - serious
     - wphase closes about 1 ns after the write pulse, inside the precharge phase.
     - Margin bench, which reads its 1 beside a neighbour writing a 0: 198.0 mV at ss_cold, nominal sample (extracted). timing_pulse and timing_read block decks at the crossings (design note "Write bitline rising in the read phase").
   * - K2
     - Found on the extracted core with mismatch. The strobe came when a nominal data 1 had fallen about 360 mV, and the cell's read current spread (sigma 39 mV in that fall) left the weakest 1 at 71.5 mV. read_margin was 40.5 mV at mean less 3 sigma (clean-clone CI run of commit 0754427).
     - serious
     - An 11.4 fF kit MIM capacitor on the replica bitline at the detector, so the strobe comes when a data 1 has fallen about 40 % further.
     - Row read_margin, extracted: 165.8 mV at mean less 3 sigma over 30 samples at ss_cold, lowest sample 160.5 mV (``signoff sim``, design note "Strobe too early for a weak data 1"), and 164.4 mV in the clean-clone CI run of commit aba2573, with the bisection at 10 mV (lowest sample 157.0 mV); 164.3 mV in the CI run of commit 9a257b4 (lowest sample 157.0 mV).
   * - RV10
     - The ripple timer's stages were cleared by ``timer_clear``, a flop on gclk that released right after the rising edge, while each stage's clock came through the stages before it. OpenSTA on the synthesized netlist, with clk at 50 ns, a generated clock a stage, propagated clocks and a 5 % derate, gave removal slack on the stages' RESET_B of -1.37 ns at ff_n40C_1v95 and about -4.9 ns at both ss corners. The check is false in silicon, because count[0] still holds the clear at that edge, but no clock tree can balance latency that the ripple flops make.
     - serious
     - The clear is registered again on the falling edge of gclk (``timer_clear_late``), which alone clears every stage, so it releases half a cycle after the rising edge. Each stage after the first is clocked through a kit clkinv_1 in the RTL, and the flow puts the stage's generated clock on that inverter's output.
     - Rows flow_hold_slow and flow_hold_fast (bench ``flow``, routed sequencer). The stages' removal slack is now 22.8 ns at ff_n40C_1v95, and the worst hold slack is 0.79 ns at slow and 0.25 ns at fast, on the toggle paths of the stages (design note "Ripple timer clear against its own stage clocks").
   * - RV11
     - At power-up with the state in SLEEP, ``timer_clear``, ``pgood_q`` and ``ready_q`` at 1 and ``hdr_q`` at 0, the clock gate never opened and the clear held the timer at 0, so nothing changed. In the RTL, ready stayed 1 with hdr_en and pgood at 0 for as long as sleep_n stayed low, and a host that trusted it would lose its first write.
     - serious
     - ready is the AND of ``pgood_q``, ``sleep_n_q`` (the one flop clocked in sleep) and the state (WAKE or AWAKE), and the ready flop is gone. Either clear flop, while set, opens the clock gate. WAKE and POWERUP hold the header on, so no power-up state waits for pgood with the header off.
     - Row logic_bench, whose reset test runs the documented wake, 1,500 cycles with sleep_n low and 200 cycles with sleep_n high from 14 named power-up states (among them ``stuck_clear``, the state above), on the RTL and the netlist. ready is never high while pgood or hdr_en is low, and the long sleep holds at least two full timed passes. A copy of the first cut, started in the same state with its ready flop set, gave 6,008 ready violations in that sleep on the RTL and on the netlist (design note "Sequencer stuck at power-up with ready high").
   * - RV12
     - Yosys turned ``alive``, a set-only flop with no initial value, into a constant 1 (the synthesis log says so), so RTL and netlist disagreed. The refresh testbench on the synthesized netlist gave 4,798 cycles with row unknown, and the RTL passed only because an unknown ``if`` took its else branch.
     - minor
     - ``alive`` is gone. The refresh row has no reset and is kept through every wake, the first one too, because a pass of 16 rows may start at any row. Every other flop is loaded by the wake or within 1.5 cycles of it. Testbenches start every flop from a named power-up state, the same one in the RTL and in the netlist, instead of X. The whole-macro benches run the sequencer through ``bench/include/sequencer_cosim.sv``, which starts the refresh row at row 0.
     - Row logic_reset: from every named state, after the documented wake, no output is X, and after a second wake every output equals that of the RTL run from the first state (the row on user accesses alone), on the RTL and on the netlist. The refresh testbench on the netlist gives 304 cycles, as on the RTL (design note "Refresh row unknown in the synthesized sequencer").
   * - RV13
     - The count stood at 0 for two edges after a pass started, so with expiry at REFRESH_CYCLES - 1 the timed passes came 301 cycles (15.05 us) apart.
     - minor
     - Expiry at REFRESH_CYCLES - 2, a period of exactly 300 cycles, and 64 in the pattern bench.
     - Row logic_bench: in the reset test's long sleep the timed passes must come exactly one period apart. ``tests/test_sequencer.py`` measures 300 and 64 cycles. A copy of the first cut gave 301.


Review of the drawn core
------------------------

The drawn core, the model and the logic were reviewed with the same method, against the landed design. Each finding is fixed at its cause or shown harmless by a run. "Extracted" means the drawn core from its capacitance extraction with every other block on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD5
     - The read margin had never been run with samples at the crossings, and its bench failed at fs, 0 C, 1.62 V (-87.0 mV at mean less 3 sigma, the 1 read wrong at nominal vref in 4 of 30 samples). The bench reads the 1 against replicas at the level of a write at 1.98 V and the data 1 at the level of a write at 1.62 V, while the detector's trip follows the P/N ratio and the fs corners strobe earliest.
     - serious
     - No circuit change. Every pulse that writes a row's data takes its replica pair through 0 to the same supply's level, and a data 1 written over a higher 1 keeps it, so no access leaves the replicas stronger than the 1 they time (design note "Read margin bracket of the 1", with the access sequences). The row stays on the stricter present bracket at ss_cold. The margin deck takes a switch for the replica of the 1's own write, with the data's droop bound, and reads q at 60 ns with the strobe required by 59 ns (design note "Margin deck reading q before a late strobe").
     - Row read_margin at ss_cold on the present bracket: 169.1 mV at mean less 3 sigma over 30 samples, lowest 163.3 mV (``signoff sim`` on commit 1e1523d). ``make margin-crossings``, own-write bracket, 30 samples each: 219.6 mV at fs_hot, 220.5 mV at fs 0 C 1.62 V, 210.8 mV at sf_cold and 236.8 mV at ff 70 C 1.62 V; nominal runs in both brackets at tt, ss_cold, ff_hot, sf_cold, fs_hot, ff 0 C 1.98 V and sf 70 C give 235 to 275 mV, and the present bracket gives 51.8 mV at fs 0 C 1.62 V, its only margin set by the 1 (design note "Read margin bracket of the 1"). Crossings with R and C against the devices ran with the corner's R and C (``signoff/pending``).
   * - RD8
     - Skew between the sequencer's row and tog outputs opened two rows. Entering row 15 from row 7 the new line rises in 4 stages and the old falls in 5, and the dummy decode row lagged the slowest line by 41 to 86 ps plus about 0.3 ns of gates. No bench varied the skew, because d_cosim gives every sequencer output one delay.
     - serious
     - A skew guard in the timing block: two stages with long NMOS and PMOS (0.42/1.8 and 0.42/0.7 um) and two inverters delay dtog on both edges ahead of the settled latch, 0.78 ns at ff_hot to about 1.6 ns at ss_cold. It moves only the opening of the read word-line enable, not read access. The flow holds every pair of row[3:0] and tog within 0.25 ns by OpenSTA data checks at slow and fast, read by repair after the tree, with plain buf_2 port buffers (design notes "Read enable against sequencer skew" and "Row and tog skew at the sequencer's outputs").
     - Project rows flow_skew_slow and flow_skew_fast (bench flow): skew 0.171 ns slow and 0.056 ns fast at the 0.25 ns budget (``signoff sim`` on the tree of commit 57225dc with the flow change). ``make skew-sweep`` (skew deck, extracted core): before the guard the first wrong read came with tog 0.7, 0.5 and 0.8 ns early at tt, ff_hot and sf_cold; with it every read is right from -1 to +1 ns at all three, and at ff_hot the reads first go wrong at -1.3 ns and the core's clk may lag by 1.25 ns (0.5 ns before). The first cut of the model bench's read path deck, which read row 15 wrong with row and tog on one step, is traced to reltol 3e-3, not to skew (``signoff/pending``, whole_macro_reltol).
   * - RD10
     - The margin bench placed one column and 48 fF for the other 15 strobe loads, so the current of 16 StrongARMs never reached the header, while vref follows vdd and the bitlines precharge to vvdd.
     - moderate
     - No change to the bench. A copy with the 15 other columns in place moves the margin by under 5 mV, and vvdd sags 4 to 6 mV less with the real columns than with the capacitor (design note "Strobe current of the other columns in the margin deck").
     - Copies of the margin deck's samples at ss_cold, extracted core, tree of commit 2c44138 with the bracket switch: the nominal sample and samples 7, 9 and 26 give the same margin with 1 and 16 columns at the 10 mV bisection, and at 2.5 mV sample 7's 1 moves from 158.72 to 160.64 mV and sample 26's 0 stays at 218.75 mV. Not rerun with the skew guard.
   * - netlist
     - The replica write bitline carries both replica columns' lines and 36 write drains (two in each of the 16 rows and the two dummy rows) behind a last stage sized like a data bitline's, and each replica must be written from 0 on that load in the first part of the pulse.
     - minor
     - None needed. The last stage (always-on NAND2, 0.84 um devices) takes the replica storage nodes below 0 V in every pulse on the extracted load.
     - Project row replica_written_from_zero (bench replica, ss_cold, extracted): lowest replica node -8.9, -2.2, -3.8 and -2.2 mV in the four pulses against the deck's 0.1 V bound, the replica write bitline low for 5.09 ns of an 18.4 ns pulse, and the replica 10.7 mV below a fresh 1 (``signoff sim`` on commit 57225dc).
   * - netlist
     - One replica select device is extracted with its source and drain named the other way round from every data cell's, because it is the mirrored one of the pair.
     - minor
     - None needed. The extraction gives the drain and source areas with the names, and the kit's nfet_01v8 sets source junction parameters only (BSIM4 copies them to the drain), with equal nrd and nrs and rdsmod 0, so the device is the same either way round.
     - ``bench/blocks/replica_orientation.sp``: a replica pair discharging 41.3 fF, named as the data cells and as extracted, falls to half the supply in 2157.34 ps both ways at tt, 2788.03 ps at ss and 1700.36 ps at ff (kit model corners, 25 C, 1.8 V).
   * - netlist
     - Each word line carries 20 gates (16 data cells, the replica pair and the two dummy edge columns) and 44 um of line, while the driver comments and the sizing script counted 18 gates on a 3.5 um pitch.
     - minor
     - The sizing script counts 20 gates at the drawn 2.2 um pitch. It keeps the same sizes (1 um NMOS, 145 ps estimated WWL edge at ss_cold), and the driver comments give the extracted figures. The benches always had the 20 gates, because the extracted array holds the dummy columns.
     - wl_driver_edges block deck on the extracted core at the five sign-off corners (``python3 -m tapram.crossings --locked wl_driver_edges``): RWL on 118 to 204 ps and rise 137 to 297 ps, WWL on 114 to 198 ps and rise 138 to 219 ps, worst at ss_cold and sf_cold, every figure within budget.

Review of the plan's second revision
------------------------------------

The second revision of the plan (the wake from the raw sleep_n, the read handshake, the replica detector, the header and the drawn periphery) was reviewed once more before design. AR2, AR4 and AR5 concern the sleep power at ff_hot, runts on sleep_n and the wake's phase, and are entered here with the work that covers them.

.. list-table::
   :header-rows: 1
   :widths: 8 40 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR1
     - Gating every write-back on a strobe in the same cycle would leave a replica pair that powered up near 0 V unwritten for good, because the pair then passes only nA, no strobe fires and no write pulse comes. No access, not even a write, would complete.
     - serious
     - Rejected. Every access pulses its row's write word line whatever the strobe, which writes the replica pair. A row's first access after power-up may not strobe, and data is undefined until written after power-up (datasheet, "Cycle rules").
     - Project row powerup_second_read (bench powerup, the whole macro with the sequencer in Icarus, every replica pair at 0 V): the first access to row 15, a write of a5c3, does not strobe and leaves its replica at 0.841 V (ss_cold) and 0.864 V (fs_hot), 11.1 and 13.5 mV below the fresh data 1 of the same pulse; the second access strobes and reads a5c3 with 0 wrong bits at both corners (``signoff sim`` on commit bed07b2).
   * - AR3
     - At the 2.2 um column pitch a 1.4 um wide MIM plate of the sampled reference breaks the kit's MIM spacing (0.84 um between plates) and its 1.34 um clearance to unrelated metal 3.
     - moderate
     - Plates staggered in two rows at 4.4 um, or at most 1.36 um wide on one shared metal-3 plate with no metal-3 routing near them.
     - Open until the column slice is drawn: Magic DRC of the drawn slice (``signoff/pending``).

Results so far
--------------

Unless named otherwise, from the clean-clone CI run of commit 9a257b4 at all five corners, with the core extracted and every other block on its schematic.

- DR1: the wake bench saw vvdd at 0.82 mV (sf_cold) to 11.3 mV (ff_hot) and every WBL within 0.01 mV of vdd before the wake, at all five corners.
- DR2: the highest write word line at any WBL rise in the pattern bench was 7.2 to 11.6 mV over the five corners.
- DR3: in the margin bench the old row's read word line stayed under 1 mV while the new row decoded, in every sample at ss_cold.
- DR5 and DR7: the pattern bench read all 768 bits back with no error at every corner, with one timed pass and a wake inside it, and two wakes from a fully gated periphery each followed by reads of all 16 rows.
- DR6: the synthesized sequencer draws 2.88 uW over 20 gated cycles at tt (sleep_power bench, CI run of commit 485235f; 2.66 uW in the run of commit 9a257b4, before the timer's repair of RV10 to RV13 added a falling-edge clear flop and eight stage inverters).
- DR9: a data 1 was 151 mV or more below vref at the strobe in every one of the 30 samples at ss_cold (margin bench).
- DR10: wake-up is 151.7 ns at tt and 204.1 ns at ss_cold, the worst of the five corners.
- R2-1: with rep_x the replica storage node ends 10.7 mV below a freshly written 1 after each of four pulses (``bench/replica.sp``, ss_cold). With rep_x held low it ended 288 mV above it, in an earlier run of the same deck on the schematic, and the planted fault replica_one_over_one fails the row in CI.
- R2-2: in ``tests/rtl/refresh_tb.sv`` the oldest row reaches 304 cycles under repeated short sleeps, one-cycle wakes and sparse accesses, from 14 named power-up states (bench ``refresh`` in the CI run of commit 485235f, RTL in Icarus; 305 cycles in the CI run of commit 9a257b4, with the timer's period at 301 cycles). Clearing the refresh row at every wake, as the plan first did, gives 2,801 cycles, and the planted fault refresh_row_cleared_at_wake does the same on the netlist (2,803 cycles) and fails row logic_bench.
- RV10 to RV13, from the benches ``logic`` and ``flow`` in the CI run of commit 485235f (RTL and synthesized netlist in Icarus, the macro model for the scoreboard, and the routed sequencer in OpenSTA).

  .. list-table::
     :header-rows: 1

     * - Figure
       - Value
     * - Scoreboard runs, cycles, wakes, reads checked
       - 14, 380,281, 5,323, 12,804
     * - Read, dout-hold, row-age and ready misses
       - 0, 0, 0, 0
     * - Oldest row, model scoreboard
       - 316 cycles (at most 340)
     * - Reset runs, unknown outputs, outputs that depend on the power-up state
       - 84, 0, 0
     * - Route DRC violations
       - 0
     * - Setup and hold slack, slow (ss_n40C_1v60 and ss_100C_1v60)
       - 22.03 ns, 0.79 ns
     * - Setup and hold slack, fast (ff_n40C_1v95 and ff_100C_1v95)
       - 24.15 ns, 0.25 ns
