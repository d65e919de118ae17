# Strobe too early for a weak data 1

The clean-clone CI run of commit 0754427 missed read_margin on the extracted core: 40.5 mV at the mean less 3 sigma of 30 samples at ss_cold, against at least 50 mV. A rerun of the same tree gave the same figure (`signoff sim signoff/tapram.toml margin --corner ss_cold --samples 30`, commit c9fa0b1, extracted core).

## Cause

Every sample's 0 margin was 207.5 to 247.5 mV (sigma 9 mV). The 1 was the weak side. The strobe time barely moved between samples (sigma 21 ps), but the fall of the data 1's bitline at the strobe ran from 281.6 to 431.2 mV (sigma 39.1 mV). So the spread came from the data cell's read current, not from the replica. A written 1 reaches only 0.82 to 0.87 V at ss_cold (sigma 13.6 mV, from the write device's threshold), and the storage device then has about 0.2 V of overdrive, so its current follows both devices' thresholds closely. The 1 margin went as low as 71.5 mV (sample 29), and the figure, taken as the lower of the two margins in each sample, mixed 1 margins near 100 mV with 0 margins near 230 mV, which widened its sigma to 46.2 mV.

The replica pair had been sized to strobe when a nominal data 1 had fallen about 360 mV. With vref 200 mV below the precharge level, that leaves about 160 mV for the 1, and a 10 % current spread in the cell takes about 40 mV of it at 1 sigma.

## Fix

A kit MIM capacitor (`sky130_fd_pr__cap_mim_m3_1`, 2 x 2.5 um, 11.4 fF at tt) now loads the replica bitline at the detector in `tapram_timing`. The replica bitline had 29.9 fF at tt (design note "Drawn core", bitline loads), so it now has 41.3 fF, 38 % more, and the strobe comes when a data 1 has fallen about 40 % further: C_rep / (2 C_data) goes from 0.58 to 0.80 of the replica's fall. This is a stated difference between the replica bitline's load and a data bitline's load (design note "Drawn core"), and it only delays the strobe. The detector, the replica cells and the data cell are unchanged, so the strobe still tracks the cell over process, supply, temperature and the age of the replica data. A data 0 stays near the precharge level, and over 30 samples the 0 margin was 217.5 to 257.5 mV after the change against 207.5 to 247.5 mV before, so the later strobe cost the 0 nothing that these runs can see.

## Runs

Scratch copies of the margin deck of four samples at ss_cold, with the capacitor added to their netlists (extracted core). With a device added the samples need not keep their draw (sample 16 moved further than the load alone explains), so the rows are not compared sample for sample, only as sets.

| Load on the replica bitline | Sample 1 | Sample 16 | Sample 18 | Sample 29 |
|---|---|---|---|---|
| none (30-sample run above), 1 margin / 0 margin in mV | 138.3 / 242.5 | 96.3 / 232.5 | 114.4 / 232.5 | 71.5 / not recorded |
| 7.1 fF (1.5 x 2 um) | above / 232.5 | above / 217.5 | 186.6 / 227.5 | 185.2 / 217.5 |
| 11.4 fF (2 x 2.5 um) | above / 232.5 | above / 212.5 | 218.6 / 227.5 | 205.6 / 217.5 |

"above" means the 1 still read 1 with vref as far below nominal as the 0's flip point was above it, so the 0's margin is the figure.

With 11.4 fF, the 30-sample run at ss_cold gives 165.8 mV at the mean less 3 sigma (mean 225.8 mV, sigma 20.0 mV, lowest sample 160.5 mV), against 40.5 mV before (`signoff sim signoff/tapram.toml margin --corner ss_cold --samples 30`, extracted core, the tree of commit c9fa0b1 with the capacitor added and the bench's bisection still at 5 mV). The 1 was the lower margin in 7 of the 30 samples. The data 1 had fallen 351.1 to 528.5 mV at the strobe (sigma 41.1 mV), and the 0 margin was 217.5 to 257.5 mV. The strobe came 0.1 ns later than before (t_one, the strobe at half supply, 54.70 to 54.78 ns in the bench's time against 54.55 to 54.63 ns).

The access row's figures after the change are in the README, from the CI run that names its commit.

The clean-clone CI run of commit aba2573, which also has the bisection at 10 mV (design note "Whole-macro decks far over their CPU budget"), gives 164.4 mV (mean 225.5 mV, sigma 20.4 mV, lowest sample 157.0 mV), and read access of 1.58 ns at tt and 3.46 ns at ss_cold (extracted core).
