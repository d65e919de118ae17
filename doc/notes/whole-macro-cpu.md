# Whole-macro decks far over their CPU budget

The first access deck (17 cycles, about 2,900 transistors and 15,500 circuit equations) took 9.5 minutes of CPU at tt, where the plan had allowed about 3 minutes for that length. ngspice had chosen the Sparse 1.3 solver, so matrix factor and solve took more time than device evaluation, and each time point needed over four Newton iterations because of the many clock and bridge breakpoints.

We measured the same deck with several settings (tt, 900 ns, one core each):

| Setting | Time points | Iterations | Analysis time | t_access_ns |
|---|---|---|---|---|
| Sparse, reltol 1e-3 | 4309 | not recorded | about 560 s | 1.2722 |
| Sparse, reltol 3e-3 | 3632 | 15414 | 503 s | 1.2868 |
| Sparse, reltol 3e-3, gear | 5251 | 20626 | not recorded | not read |
| KLU, reltol 1e-3 | 5690 | 22622 | 346 s | 1.2722 |
| KLU, reltol 3e-3 | 3632 | 15414 | 222 s | 1.2868 |
| KLU, reltol 3e-3, bypass | 3643 | 15516 | 172 s | 1.2916 |
| KLU, reltol 1e-2 | 2357 | 10477 | 162 s | 1.2567 |

trtol 20 left the time points unchanged, so the steps are set by breakpoints and convergence, not by truncation error. Every deck now runs KLU (the configuration's spice options). The long functional decks (wake, pattern and both power decks) also set reltol 3e-3 and device bypass, which moves read access by about 1 %. The access deck keeps the default tolerances. The pattern deck is still above the plan's 25 minutes of CPU a run (see the CPU table in the README).

## Second cut

The first sign-off run took about 330 CPU-minutes, against 200. We cut simulated time and time points that no figure depends on, and kept every corner, sample, check and step of the specification's pattern.

- pattern: the 64-cycle refresh period leaves one timed pass instead of three, and the two sleeps without one end gated. 5 ns tmax lets the gated cycles go from about 72 time points to about 35. The two idle cycles after the last read are gone.
- retention: reads every 5 us to 55 us instead of every 1 us to 60 us. Each read now also turns the header on and off, so the clock pulses only at the read.
- wake: 5 ns tmax.
- active_power: 2 ns tmax, four idle cycles after the power-up wake instead of six, no idle cycle after the last swap.
- sleep_power: the program is 84 cycles, against 90, but its pass now holds 16 rows instead of 12, and it keeps 1 ns tmax.

In the two power decks the synthesized sequencer runs at transistor level beside the macro, and there a 5 ns tmax raised the Newton iterations a time point from 4.8 to 7.2 (active_power at tt, 70,073 iterations against 46,431 at 1 ns). 2 ns saved 3 % of the iterations with the same figure. The decks with the sequencer in Icarus alone gained from 5 ns (wake at tt: 33,017 iterations against 35,713).

All runs are single-thread at tt unless named, on the shared 8-core machine, with signoff sim. The analysis time is ngspice's own, and it varied by up to 15 % with the load from other runs, so the iterations and time points are the better comparison. The two wake rows are runs made side by side (at the first attempt, apart, the 5 ns deck took 311 s against 292 s). The retention rows are ff_hot at 1.62 V on the nominal sample.

| Bench | Commit | Simulated | Analysis time | Iterations | Time points |
|---|---|---|---|---|---|
| pattern, before | 49951c1 | 10.35 us, 206 cycles | 1,668 s | 186,507 | 43,208 |
| pattern, after | 53c28bd | 10.95 us, 218 cycles | 1,367 s | 152,981 | 34,252 |
| pattern at ss_cold, before | 49951c1 | 10.35 us | 1,553 s | 188,940 | 41,728 |
| pattern at ss_cold, after | 9a7be1c | 10.95 us | 1,282 s | 156,471 | 33,726 |
| pattern at ff_hot, after | bd0ebc7 | 10.95 us | 1,135 s | 146,711 | 33,197 |
| pattern at sf_cold, after | bd0ebc7 | 10.95 us | 1,325 s | 157,248 | 34,118 |
| pattern at fs_hot, after | 40c73f9 | 10.95 us | 1,302 s | 147,265 | 32,827 |
| retention, before | 49951c1 | 60 us, 60 reads | 417 s | 48,154 | 10,495 |
| retention, after | 5b32458 | 55 us, 11 reads | 131 s | 18,212 | 3,712 |
| wake, before | 49951c1 | 2.2 us, 43 cycles | 308 s | 35,713 | 8,250 |
| wake, after | a387f15 | 2.2 us, 43 cycles | 282 s | 33,017 | 7,179 |
| active_power, before | 49951c1 | 2.1 us, 41 cycles | 778 s | 50,628 | 10,437 |
| active_power, after | 40c73f9 | 1.95 us, 38 cycles | 685 s | 44,895 | 9,110 |
| sleep_power, before | 49951c1 | 4.55 us, 90 cycles | 1,268 s | 83,200 | 18,188 |
| sleep_power, after | deb5e5c | 4.25 us, 84 cycles | 1,260 s | 85,968 | 17,933 |

The pattern deck is still the longest run, at 1,135 to 1,367 s a corner here, about 19 CPU-minutes on the machine of the first CI run (which took 1,381 s at tt where this machine took 1,668 s). Its 218 cycles hold 137 with the header on, and an active cycle costs about 186 time points, 108 of them in the 4 ns of the read. Every wake makes a 16-row pass due that user accesses do not count toward, so the two entry passes of about 14 rows each stay even after a full round-robin of swaps. They could only go with a change to the sequencer.

## Third cut

Once the core was extracted, the margin bench became the largest item: each sample runs one write transient of 152 ns and then up to 12 reads of 57.5 ns on the extracted array (five bisection steps for the 0, a test read of the 1, and up to six steps for the 1). 30 samples at ss_cold took 230.5 CPU-minutes (`signoff sim signoff/tapram.toml margin --corner ss_cold --samples 30`, eight runs at once, the tree of commit c9fa0b1 with the replica load of the design note "Strobe too early for a weak data 1").

The bisection now stops at 10 mV instead of 5 mV: four steps over the 0's 160 mV window and at most five for the 1. A quantisation step of 10 mV adds about 3 mV of sigma to a figure whose sigma is 20 mV and whose limit is 50 mV. Two scratch copies of the deck at ss_cold (extracted core) compared both:

| Sample | 5 mV: 1 / 0 margin | Iterations | 10 mV: 1 / 0 margin | Iterations |
|---|---|---|---|---|
| A | 205.6 / 217.5 mV | 25,478 | 204.9 / 215.0 mV | 21,267 |
| B | 218.6 / 227.5 mV | 25,696 | 221.5 / 225.0 mV | 21,700 |

That is 17 % fewer iterations a sample. No corner, sample or check went. The sign-off total after this cut is in the README's CPU table, from the CI run that it names.

## Fourth cut

The CI run of commit 0e2e34d was stopped at the CI run's limit of 120 minutes, before its sign-off had finished. Two costs were missing from the tables above, which give ngspice's analysis time alone.

The first is loading the circuit. The kit's transistors are subcircuits that hold every size bin as its own model card, and ngspice copies them into each instance and then searches them by name, so the load time grows with the square of the transistor count. A plain deck of kit nfets took 2.7, 8.3 and 39.4 s of subcircuit expansion for 400, 800 and 1,600 of them. The whole macro has 3,051 transistors, and its access deck spent 257 s in expansion beside 362 s of analysis (six runs at once). ngspice's HSPICE mode (`set ngbehavior=hs`, the spice init of both configurations) expanded the 800 nfets in 1.4 s and the 1,600 in 3.6 s, and the whole macro in 41 to 45 s. It gave the same operating point in the plain deck, the same iterations and read access (23,757 and 1.5773 ns) in the access deck at tt, and the same mismatch draw (margin sample 1 at ss_cold: flip points 1.645 and 1.195 V, 225.0 mV, as in the CI run of commit aba2573).

The second is the load of the other runs. With eight at once, each run took about twice the CPU that it takes alone, so the CPU figures of one run must be doubled to estimate CI.

We then measured tolerances on the access deck at tt (extracted core, 850 ns):

| Options beside KLU | Iterations | Time points | t_access_ns |
|---|---|---|---|
| defaults | 23,757 | 5,922 | 1.5773 |
| reltol 3e-3, bypass | 16,064 | 3,632 | 1.6155 |
| reltol 3e-3, bypass, vntol 1e-4, abstol 1e-10 | 14,841 | 3,590 | 1.5998 |
| the same with reltol 1e-2 | 9,716 | 2,152 | 1.4178 |
| reltol 3e-3, bypass, vntol 1e-4, abstol 1e-10, chgtol 1e-13 | 8,671 | 1,721 | 1.3788 |

trtol 200, itl4 40, minbreak 20 ps and a tstep of 200 ps left the iterations unchanged (within 0.2 %), so the steps in the read phase are not set by truncation error. A fifth of the time points are rejected. The third row is now the setting of every whole-macro deck (access, wake, pattern and both power decks). The access deck, which had kept the defaults, moves by 1.4 %. The two looser rows move read access by 10 % or more and were not taken.

The retention deck (ff_hot, 1.62 V, sample 1) had spent most of its iterations in the holds, not the reads:

| Retention deck | Iterations | Time points | Stored 1 and 0 at 55 us |
|---|---|---|---|
| 5 reads, tmax 500 ns | 19,101 | 2,032 | 0.95521 and 0.00823 V |
| 5 reads, tmax 100 ns | 11,006 | 2,234 | 0.95521 and 0.00821 V |
| 5 reads, vntol 1e-4 | 9,618 | 1,821 | 0.95527 and 0.00824 V |
| 5 reads, vntol 1e-4, tmax 100 ns | 10,045 | 2,249 | 0.95527 and 0.00822 V |
| 11 reads, vntol 1e-4, tmax 100 ns | 18,362 | 4,077 | 0.95529 and 0.00912 V |
| 5 reads, bypass | 17,713 | 1,950 | 0.96666 and 0.00863 V |

With bypass the stored 1 rose over the holds, so the retention and margin decks keep it off. The deck now sets vntol 1e-4 and reads five times, 11 us apart (22 us covers the 20 us limit and 55 us the 50 us stretch row), where it had read eleven times, 5 us apart. The CI run of commit aba2573 had taken 17,737 iterations a sample with eleven reads. The margin deck also sets vntol 1e-4: sample 2 at ss_cold took 23,378 iterations against 24,522, with the same flip points (1.665 and 1.17883 V) and figure (241.17 mV).

Single runs at tt with these settings (`signoff sim`, up to eight runs at once):

| Bench | Iterations before (CI run of aba2573) | Iterations after | Figure after |
|---|---|---|---|
| wake | 35,031 | 32,855 | t_wake_ns 151.68 |
| active_power | 51,973 | 44,523 | p_active_uw 164.88 |
| sleep_power | 89,795 | 83,332 | p_sleep_uw 11.529 |
| pattern | 167,531 | 159,393 | bit_errors 0, 768 bits |

No corner, sample, row or check went.

The clean-clone CI run of commit 9a257b4 then finished in 52.4 minutes of wall time on 8 cores, with a sign-off CPU of 346.7 minutes (tapram 336.5, tapram_array 10.2), against 835.3 minutes and 124 minutes of wall time for commit aba2573. Its access deck at tt took 14,815 iterations and gave 1.6051 ns, beside the 14,841 and 1.5998 ns of the single run in the table above; the cause of that 0.3 % difference was not looked into. Every row gave the same verdict as in the run of commit aba2573. The total is still over the budget of 200 CPU-minutes: the five pattern runs took 125.4 minutes of analysis and the 30 margin samples 87.6, and at this total a 2-core machine would need about 173 minutes. The README's CPU table gives each bench from that run.
