# Margin deck too slow with per-sample writes

The first margin deck on the real row path wrote the replica cells at 1.98 V and the data cells at the corner's vdd in two transients of its own, then set the storage nodes of the read for each sample by `.ic` lines on parameters. Every new `.ic` value needs `alterparam` and `reset`, and each `reset` parses the whole slice again. With the sky130 models that parse costs about a minute for some 2,500 transistors, with or without mismatch, against about 13 s for one 61 ns transient. One sample took 6 min 48 s of CPU at ss_cold, five parses and eighteen transients.

We dropped the per-sample writes. The deck now parses once and changes only the vref source and the row address waveform between transients with `alter`. The storage nodes start from fixed levels that the first version measured at ss_cold on the nominal sample (table below), which agree with the replica write deck. The 15 idle columns were also left out, and their gate load on the strobe and wphase is a capacitor. One sample now takes about 2.4 min of CPU, about one minute of it the parse.

| Node | Start level (V) | Written by |
|---|---|---|
| Data 1, row 0 | 0.862 | write through the row path, 1.62 V |
| Data 0, row 15 | -0.214 | write through the row path, 1.62 V |
| Replicas of rows 0 and 15 | 1.154 and 1.158 | write through the row path, 1.98 V |

The mismatch of the write devices no longer moves the start levels from sample to sample, and the levels belong to ss_cold only. A margin run at another corner starts from the ss_cold levels.

# Deck defaults back after reset

While measuring the above, a scratch copy of the signoff margin deck (ss_cold) read its data at 1.8 V after `reset`. signoff puts the corner's `.param vdd=1.62` ahead of the deck, and the deck's own `.param vdd=1.8` default comes later. The first parse takes the corner's value, but the parse that `reset` makes takes the later line. A deck that uses `reset` must therefore set `alterparam vdd` to the corner's value (read from the supply source before the first analysis) ahead of every `reset`. The margin deck no longer resets.
