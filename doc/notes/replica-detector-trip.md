# Replica detector firing late

With a 0.84 um detector PMOS, the replica bitline had fallen to 0.63 V at tt (0.35 of vvdd) and 0.55 V at ss_cold when the detector output crossed vvdd/2 (timing_read deck). Its DC trip point is near vvdd/2, but the replica bitline falls at about 2.6 V/ns, and the weak PMOS took over 100 ps to lift the detector output, so the bitline ran on well below the intended threshold.

We doubled the PMOS to 1.68 um, which puts the DC trip at 0.53 of vvdd at tt and moves the firing point on a 2.6 V/ns ramp from 0.64 V to 0.73 V (detector scratch deck at tt; 0.83 V on a 0.9 V/ns ramp). A larger PMOS gains little more (0.77 V at 2.52 um) and loads the replica bitline. The strobe itself still lands about 0.2 ns after the detector, so rbl_rep is lower again at the strobe. That only deepens a data 1, because a data 0 stays near vvdd.

## Trip over the corners and crossings

The timing_read deck prints the trip as a fraction of vvdd: the replica bitline where the detector output crosses vvdd/2 (vdet_frac), and the replica bitline at the strobe's 50 % point at column 0 (vrep_frac). With the 11.4 fF replica load and the skew guard in place (design note "Read enable against sequencer skew"), on the extracted core:

| Corner or crossing | Supply (V) | Trip (V) | Trip / vvdd | At the strobe (V) | At the strobe / vvdd |
|---|---|---|---|---|---|
| tt | 1.80 | 0.760 | 0.42 | 0.370 | 0.21 |
| ss_cold | 1.62 | 0.644 | 0.40 | 0.456 | 0.28 |
| ff_hot | 1.98 | 0.935 | 0.47 | 0.355 | 0.18 |
| sf_cold, sf_0c_1v62 | 1.62 | 0.527 | 0.33 | 0.204 | 0.13 |
| fs_hot, fs_70c_1v62 | 1.62 | 0.871 | 0.54 | 0.664 | 0.41 |
| ss_0c_1v62_rc_low | 1.62 | 0.637 | 0.39 | 0.446 | 0.28 |
| ff_70c_1v62_rc_high | 1.62 | 0.767 | 0.47 | 0.427 | 0.26 |
| ff_0c_1v98_rc_high | 1.98 | 0.861 | 0.43 | 0.309 | 0.16 |
| sf_70c_1v62 | 1.62 | 0.614 | 0.38 | 0.236 | 0.15 |
| fs_0c_1v62 | 1.62 | 0.818 | 0.50 | 0.674 | 0.42 |

The trip runs from 0.33 of vvdd (sf, 0 C) to 0.54 (fs, 70 C) and follows the P/N strength ratio, as the DC trip does. The guard moved it by less than 0.02 of vvdd (tt 0.430 before against 0.422 after, ff_hot 0.460 against 0.472, the other corners unchanged to 0.001). The figures carry no bound in the deck's budget, because the strobe's margin for a weak 1 is held by the margin bench, and a missing figure still fails the run.

Runs: `python3 -m tapram.crossings --locked timing_read` and `python3 -m tapram.crossings timing_read` on the tree of commit 57225dc with the skew guard, the extraction of `signoff extract signoff/tapram_array.toml` and the other blocks' schematics. The figures before the guard come from the same deck with spice/timing.spice of commit 57225dc.
