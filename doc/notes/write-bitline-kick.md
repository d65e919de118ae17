# Write bitline rising in the read phase

On the extracted core every data read bitline runs beside the next column's write bitline, and the two couple by 3.7 fF (RBL15 sits beside the replica WBL instead). The replica read bitline has no such neighbour. The write phase used to hold the WBL data until the next rising clock edge, so every WBL that had carried a 0 rose together with the read phase, after the precharge had turned off. Each such rise lifted the neighbour RBL by about 14 % of the swing. The timing_read block deck showed a data-0 bitline at 1.87 V on a 1.62 V supply at the strobe (`make crossings`, ss_0c_1v62_rc_low, extracted core), and a falling 1 was lifted by the same step while the replica, with no aggressor, fired on time.

The margin bench missed it because it tied every other column's write data low, so no WBL but its own ever moved. A scratch copy of the margin deck that pulsed WBL1 as a neighbour writing a 0 gave a 1 margin of -45.9 mV at ss_cold (nominal sample, extracted core, `signoff sim signoff/tapram.toml margin --corner ss_cold --samples 0`), against 198.5 mV with WBL1 static. The read of the 1 fails outright.

## Fix

wphase now closes about 1 ns after the write pulse, while the precharge is still on (`tapram_timing`, a slow-rise stage of one pulse-timer length on dend, then an inverter into a NAND3 with ck_b and act). A WBL that carried a 0 is back at vdd before the read phase opens, and its kick lands on a bitline held by the precharge row. The delay keeps DR2: the WBL still rises after the selected WWL is below 0.2 V.

The timing_pulse deck checks both sides at every crossing and sign-off corner: the time from the WWL at 0.2 V to wphase at half supply (`t_wphase_off_ns`, at least 0.3 ns) and the time from wphase closing to the read phase opening (`t_wphase_early_ns`, at least 2 ns). The timing_read deck now fails a data-0 bitline more than 50 mV above the supply at the strobe.

| Run | Corner | WWL at 0.2 V to wphase off (ns) | wphase off before the read phase (ns) |
|---|---|---|---|
| timing_pulse, `python3 -m tapram.crossings timing_pulse` | ss_0c_1v62_rc_low | 1.75 | 4.17 |
| | ff_0c_1v98_rc_high | 0.56 | 15.61 |
| | ff_70c_1v62_rc_high | 1.17 | 8.70 |
| | fs_70c_1v62 | 1.44 | 6.82 |
| timing_pulse, `--locked` | tt | 0.96 | 11.16 |
| | ss_cold | 1.75 | 4.17 |
| | ff_hot | 0.63 | 14.14 |

## Margin bench

The margin bench now places column 1's pre-driver (a NAND2 and an inverter on wphase) in front of its always-on WBL stage. The 1 is read with the neighbour writing a 0 in every write phase, the worst case for a falling 1, and the 0 is read with the neighbour's WBL static and a 1 in the neighbour cell of its row, whose falling RBL1 pulls down beside the 0. The 1's neighbour cell holds a 0. With the fix the nominal sample at ss_cold gives a 1 margin of 198.0 mV and a 0 margin of 232.5 mV (extracted core, `signoff sim signoff/tapram.toml margin --corner ss_cold --samples 0`), and the data-0 bitline at its strobe point is 1.633 V.

The timing_read deck, rerun with the fix at the sign-off corners (`python3 -m tapram.crossings timing_read --locked`, extracted core), puts the data-0 bitline at the strobe 31 mV above the supply at tt, 37 mV at ss_cold, 5 mV at ff_hot, 26 mV at sf_cold and 41 mV at fs_hot. At the seven crossings (`python3 -m tapram.crossings timing_read`) the worst is 41 mV above at fs_70c_1v62. Before the fix it was 247 mV above at ss_0c_1v62_rc_low.
