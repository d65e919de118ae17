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
