# Sense amplifier offset and the read margin

The column senses the read bitline with a StrongARM latch against a copy of vref sampled on a local node (see the note on kickback). The read margin row takes, for each mismatch sample at ss_cold, the smaller distance of the two flip points (stored 0 and stored 1) from nominal vref, and asks for at least 50 mV at mean less 3 sigma over 30 samples. The first column missed it: 45.5 mV, with a sigma of 32 to 38 mV.

## Causes

Three things set that figure. The first was in the deck and is described in the note on sense decisions at the default tolerance. With the tolerance fixed and the levels written in every run, the first column gave the figures in the first row of the table below. The other two are in the column:

- The 1 x 0.15 um NMOS of the cross-coupled pair. A 30 mV threshold shift on one of them moved the 0's flip point by 25 mV, against 30 mV for one device of the input pair. Its sigma from the kit's mismatch model is 20 mV a device (29 mV for the pair), so it alone gave about 24 mV of offset at the input, against 7 mV for the 3 x 0.3 um input pair.
- The 2 um tail. The latch decided within about 0.3 ns of the strobe, so a data 1 had no time to pull its bitline further down. The 1's margin was the smaller one at the nominal sample (179.5 mV against 227.5 mV for the 0).

The cells add a spread of their own that the column cannot remove. With the write devices' mismatch in the written levels, the data 1's bitline at the strobe ranged from 144 to 294 mV below nominal vref over 10 samples (sigma 45 mV), so the 1's margin varies far more than the 0's.

## Fix

- Tail 0.5 um. The pair now integrates for about 0.6 ns at ss_cold, and the data 1 keeps discharging its bitline meanwhile, which adds about 90 mV to the 1's margin at the nominal sample. Strobe to q grows from 0.31 to about 0.6 ns, well inside the read access budget.
- Cross-coupled NMOS 2 x 0.3 um. Its sigma falls to 6.2 mV a device, and its share of the offset from 24 to 7 mV. The PMOS pair moved the decision by less than one 5 mV step for a 30 mV shift, so it stays at 1 um.
- Sampled reference on a 2 x 2 um MIM capacitor, the kit's capacitor, in place of an NMOS gate. It is sized so that the decision sits about 15 mV above a 0's bitline, which leaves more room to the 1 and its wider spread.

`python3 -m tapram.sizing.column` gives the mismatch figures from the kit's model parameters and the sensitivities measured here: 9.2 mV of offset sigma at the input, 27 mV at 3 sigma.

## Runs

Margin deck at ss_cold with written levels and reltol 3e-4, schematic with estimated wire loads. In the scratch runs both flip points were bisected every time (a copy of the deck forced the search of the 1), and a 1 flip point beyond 347 mV counts as 347 mV. The last row is `signoff sim signoff/tapram.toml margin --corner ss_cold --samples 30` on the committed deck, which bisects the 1 only where it is the smaller margin (2 of 30 samples).

| Column | Nominal margins, 0 and 1 (mV) | Samples | Offset of the 0, mean and sigma (mV) | read_margin_mv, mean and sigma (mV) |
|---|---|---|---|---|
| first: tail 2 um, latch 1 x 0.15 um, NMOS gate 2 x 0.6 um | 227.5, 179.5 | 10 | 49.6, 22.6 | 189.9, 46.7 |
| tail 0.5 um | 217.5, 270.7 | nominal only | | |
| tail 0.5 um, latch 2 x 0.3 um | 217.5, 287.1 | nominal only | | |
| tail 0.5 um, latch 2 x 0.3 um, MIM 1.6 x 1.6 um | 242.5, 259.8 | 10 | 55.6, 8.6 | 232.5, 33.3 |
| tail 0.5 um, latch 2 x 0.3 um, MIM 2 x 2 um | 207.5, 303.5 | 30, signoff deck | 14.6, 7.9 | 203.2, 13.6 |
| tail 0.5 um, latch 2 x 0.3 um, MIM 2.4 x 2.4 um | 182.5, 336.3 | nominal only | | |

The offset of the 0 is its flip point less its bitline at the strobe's 10 % point. With the 1.6 um MIM the 0 and 1 margins were equal at the nominal sample, but the lowest sample (144.9 mV) was set by a weak 1. Moving the decision 35 mV toward the 0 with the 2 um MIM gave, on the same ten samples, an estimated 212 mV mean and 14 mV sigma, against 233 mV and 33 mV. At 2.4 um the 0 becomes the smaller margin in every sample and the mean falls to about 188 mV. The 30-sample run of the final column gives 162.5 mV at mean less 3 sigma (lowest sample 158.0 mV, set by a 1), against the row's 50 mV, and an offset of 23.7 mV at 3 sigma against the plan's 30 mV.

Sensitivities, from 30 mV gate shifts at the nominal sample (5 mV steps):

| Device shifted | First column (mV a mV) | Final column (mV a mV) |
|---|---|---|
| input NMOS | 1.0 | 0.83 |
| cross-coupled NMOS | 0.83 | 0.83 |
| cross-coupled PMOS | not run | under 0.17 |
