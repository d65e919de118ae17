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
     - In part by the project row ``refresh_row_age``, whose testbench holds one-cycle wakes every 298 cycles and one access every 63 cycles. The cases with a wake in each row of a pass and random gaps wait for the logic bench (pending).
   * - DR5
     - An access sampled with sleep_n low met the word-line clamps and was half written.
     - serious
     - The access sampled with sleep_n low completes. iso rises at the edge after its write pulse and the header turns off one cycle later.
     - pattern bench drops sleep_n on the sixteenth swap of each pattern and reads that row after the wake, at every corner.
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
     - CPU table in the README.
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
     - ready is the AND of its flop and the sampled pgood. The power-up wake clears every state register.
     - In the RTL. The seeded power-up cases of the logic bench are not built yet (pending).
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
     - A pass covers 16 rows from the row after the last one refreshed, wrapping round. The wake does not clear that counter, except the first wake after power-up.
     - Project row ``refresh_row_age`` (bench ``refresh``, the sequencer in Icarus): the oldest row must stay within 340 cycles under repeated short sleeps, one-cycle wakes and sparse accesses.

Results so far
--------------

All from the schematic. The pattern, wake and access figures come from the signoff run of the clean-clone CI of commit a0629eb at all five corners, the others from ``signoff sim`` one bench at one corner.

- DR1: the wake bench saw vvdd at 0.9 mV (tt) to 11.3 mV (ff_hot) and every WBL within 0.01 mV of vdd before the wake, at all five corners.
- DR2: the highest write word line at any WBL rise in the pattern bench was 4.3 to 7.6 mV over the five corners (``signoff sim``, one corner a run).
- DR3: in the margin bench the old row's read word line stayed under 1 mV while the new row decoded, in every sample at ss_cold.
- DR5 and DR7: the pattern bench read all 768 bits back with no error at every corner, with three or four timed passes and a wake inside three of them.
- DR6: the synthesized sequencer draws 2.61 uW over 20 gated cycles at tt (sleep_power bench).
- DR9: a data 1 has fallen 431 mV at the strobe at ss_cold (margin bench, nominal sample).
- DR10: wake-up is 151.5 ns at tt and 203.1 ns at ss_cold, the worst of the five corners.
- R2-1: with rep_x the replica storage node ends 11 mV below a freshly written 1 after each of four pulses, and 288 mV above it with rep_x held low (``bench/replica.sp``, ss_cold).
- R2-2: in ``tests/rtl/refresh_tb.sv`` the oldest row reaches 305 cycles under repeated short sleeps, one-cycle wakes and sparse accesses. Clearing the refresh row at every wake, as the plan first did, gives 2,801 cycles.
