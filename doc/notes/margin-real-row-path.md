# Read margin on the real row path

The margin deck reads column 0 through tapram_decoder, tapram_wl_driver and tapram_timing, with vvdd from tapram_header, the array and the always-on edge. Row 0 holds a 1 and row 15 a 0. Each read of the target row follows a read of the other row through the decoder, so the dummy decode row must toggle before rwl_en opens the new row. The 0 target is row 15 after row 0 and the 1 target is row 0 after row 15, the slowest decode. vref is bisected seven times in a window around the bitline at the strobe, with the same mismatch draw, and q of the column gives the decision.

## Results

Schematic with estimated wire loads, ss_cold, nominal devices (`--samples 0`).

| Figure | Value |
|---|---|
| Bitline of a 0 at the strobe (V) | 1.577 |
| Bitline of a 1 at the strobe (V) | 1.189 |
| Flip point above nominal vref, stored 0 (mV) | 116 |
| Flip point below nominal vref, stored 1 (mV) | 184 |
| read_margin_mv | 116 |
| rbl_drop_mv, fall of a data 1 at the strobe | 431 |
| Old row word line while the new row decodes (mV) | 0.5 |

The bench with source-driven word lines and strobe gave 234 mV for the 0 at ss_cold. On the real path the 0 is the weaker read by a wide margin. Its bitline has already fallen 43 mV when the strobe crosses vvdd/2, and the flip point sits another 41 mV below the bitline. With the 26 mV sense sigma that the column was sized for, 116 mV leaves little room over the 50 mV row at 3 sigma.

## Open points

- The 43 mV fall of a 0 bitline before the strobe has not been split into word-line coupling, vvdd movement and the strobe's own kickback.
- The storage nodes start from fixed ss_cold levels (see the note on the deck's parse cost), so the write devices' mismatch is not in the figure.

## Bisection window

The first mismatch set at ss_cold lost samples to the search window. With 90 mV above the bitline, sample 2 put the 0's flip point at the top of the window. With the window widened to 250 mV, samples 4 and 7 still did, at 1.83 V and 1.86 V, above vdd itself. We have not looked into why a vref above vdd still reads 0 in these samples. There the 0's margin is only known to exceed the window, while the 1 of the same sample, at 150 to 160 mV, already sets the figure.

A flip point at the outer edge of its window now counts as a lower bound on that margin. The deck still prints no figure when that bound is the smaller of the two, or when a flip point lands at the inner edge of its window.

## Mismatch set

30 samples at ss_cold, with the deck before the outer-edge rule. 22 samples printed a figure: mean 147 mV, sigma 32 mV, mean less 3 sigma 52 mV, lowest 108 mV. The other 8 had the 0's flip point above 1.82 V and their 1 at 152 to 249 mV. Counting those 8 by their 1, as the deck now does, gives mean 160 mV, sigma 38 mV and 45.5 mV at 3 sigma, under the 50 mV row. The figure over all samples is therefore not yet met. rbl_drop_mv ran from 376 to 478 mV.
