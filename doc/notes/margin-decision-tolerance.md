# Sense decisions at the default tolerance

The margin deck bisects vref until the StrongARM's decision flips. At ngspice's default reltol (1e-3) that decision was not a function of vref. With the written levels at ss_cold and the new column, a sweep of vref in one deck read the stored 0 as 0 at 1.50 to 1.54 V, as 1 at 1.56 V, as 0 at 1.58 to 1.62 V, and changed its answer four more times up to 1.72 V, against a bitline at 1.61 V. A bisection over such a decision returns whichever step it happens to land on.

The cause is truncation error, not the circuit. Each vref value gives the time step control a slightly different waveform, and the steps around the replica discharge and the detector are long enough that the strobe itself moved by 77 ps from one transient to the next (55.31 to 55.39 ns at 50 %). The latch then starts its regeneration from a differential that the integration error swamps.

The same sweep with tighter tolerances (five vref values, one deck each, ss_cold, nominal devices):

| Setting | Decision over 1.60 to 1.70 V | Strobe spread | Time points |
|---|---|---|---|
| reltol 1e-3 | 0 1 0 1 0 | 77 ps | 1,499 |
| reltol 3e-4 | 0 0 0 1 1 | 6 ps | 2,405 |
| reltol 1e-4 | 0 0 0 1 1 | 0 ps | 3,698 |
| trtol 1 | 0 0 0 1 1 | 9 ps | 3,214 |

The margin deck now sets reltol 3e-4. Its flip point agrees with reltol 1e-4 within one 10 mV step of the sweep, at 1.6 times the time points of the default.

The first figures of the margin row were taken at the default tolerance, and most of the 0's lost signal there was this error. The first column (2 um tail, 1 x 0.15 um latch NMOS) on the first margin deck, with its fixed storage levels, gave these flip points at ss_cold:

| Tolerance | Flip point of the 0 (V) | Flip point of the 1 (V) | Margins, 0 and 1 (mV) |
|---|---|---|---|
| reltol 1e-3 | 1.5325 | 1.2375 | 112.5, 182.5 |
| reltol 3e-4 | 1.6425 | 1.2475 | 222.5, 172.5 |

The 0's bitline was at 1.615 V at the strobe's 10 % point in both runs, so the decision sits 28 mV above the bitline and not 83 mV below it. The kick that the strobe gives both inputs is real (the bitline falls about 250 mV and the sampled reference about 330 mV after the strobe), but it comes after the decision.

The wake, pattern and power decks run at reltol 3e-3. Their reads sit far from any flip point, and none has shown a wrong read, but a decision close to its flip point there is not to be trusted.
