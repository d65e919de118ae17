# Strobe current of the other columns in the margin deck

The margin deck places column 0 alone. The strobe line carries 48 fF for the clock inputs of the other 15 StrongARM latches and its wire, and wphase 33 fF, so the timing block sees its full fan-out. vref follows vdd while the bitlines precharge to vvdd, so any sag of vvdd at the strobe could come off a 0's margin. The latches of the other columns draw their strobe current from vvdd through the header, and a capacitor on the strobe line does not.

We ran a copy of the deck with the other 15 columns in place to see how far the margin moves.

## Copy of the deck

- The two capacitors are cut to their wire, 9 fF on the strobe line and 3 fF on wphase. The wphase figure is 2 fF below its wire because column 1's pre-driver is now placed twice, in its column and in the neighbour write data.
- Columns 1 to 15 read their own bitlines of the extracted core, with their write outputs left open, so the write bitlines move as before.
- Columns 2 to 15 hold column 0's data in rows 0 and 15, so every SR latch flips at every strobe. Column 1 keeps its neighbour data.
- The columns are placed after every other device, so each sample keeps its mismatch draw. The written 1 and replica levels agree within 0.7 mV in every sample compared, against a spread of 12 to 17 mV at 1 sigma over the samples. The written 0, 0.19 to 0.22 V below ground, differs by 1 to 27 mV between the decks, which we did not trace.

The copy is the run.sp that `signoff sim` wrote for each sample, edited this way and run by ngspice in a folder of its own, with the same start-up file and cell netlists. The default runs are the samples of `signoff sim signoff/tapram.toml margin --corner ss_cold` (30 samples, read_margin 164.3 mV at mean less 3 sigma, the same as the CI run of commit 485235f). Both decks were run on the tree of commit 2c44138 with the margin deck's bracket change (spice/ as at commit 57225dc), ss_cold, extracted core, with the read window still at 57.5 ns. q sat within a tenth of a rail in every read of these runs (design note "Margin deck reading q before a late strobe"). The lowest samples of that run are 7 (157.0 mV) and 9 (165.2 mV), both limited by the 1, and the lowest 0 margin is sample 26 (215 mV).

## Results

At the deck's 10 mV bisection:

| Sample | read_margin_mv, 1 column / 16 columns | 0's flip point above its bitline (mV) | Data 1 below vref at the strobe (mV) | vvdd below vdd at the strobe (mV) | Lowest vvdd in the next 1 ns, below vdd (mV) |
|---|---|---|---|---|---|
| nominal | 235 / 235 | 22.9 / 22.2 | 240.3 / 238.7 | 5.5 / 4.6 | 22.0 / 17.9 |
| 7 | 157.0 / 157.0 | 31.4 / 30.7 | 151.1 / 152.6 | 6.4 / 5.7 | 22.6 / 18.2 |
| 9 | 165.2 / 165.2 | 12.6 / 12.0 | 154.7 / 155.5 | 16.0 / 11.0 | 24.8 / 20.3 |
| 26 | 215 / 215 | 1.9 / 1.1 | 278.3 / 280.0 | 7.6 / 7.0 | 22.8 / 16.9 |

Every flip point falls in the same 10 mV step with either deck. For a finer figure, both decks of samples 7 and 26 were run again with the bisection at 2.5 mV (six steps for the 0, and steps to 2.5 mV for the 1):

| Sample | Margin of the 0, 1 column / 16 columns (mV) | Margin of the 1, 1 column / 16 columns (mV) |
|---|---|---|
| 7 | 246.25 / 246.25 | 158.72 / 160.64 |
| 26 | 218.75 / 218.75 | not bisected, the 1 read right at the test point |

## Conclusion

The margin moves by under 5 mV with the real columns: not at all for the 0 of either sample, and 1.9 mV up for the 1 of sample 7. vvdd sags 4 to 6 mV less in the nanosecond after the strobe with the 15 columns in place than with the capacitor. The likely cause is the columns' own capacitance on vvdd, whose latch nodes sit on vvdd through the reset devices until the strobe, which outweighs their strobe current; we did not split the two. The margin deck therefore keeps one column and the capacitors, which keeps its CPU.

Only ss_cold was run, and only on the timing block before the skew guard of commit 6af7e94. The other corners were not run.
