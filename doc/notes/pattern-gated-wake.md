# Pattern bench woke only inside timed passes

The pattern bench runs the sequencer with a shortened refresh period so that a timed pass falls inside a 2 us sleep and the wake lands in the middle of it. With the first period of 48 cycles that happened in all three sleeps: the timer restarts at every wake, and every wake is followed by the same 5 idle cycles and 16 swaps before the next sleep. So every wake found the header on, and no bench read all 16 rows back after a wake from a fully gated periphery at every corner. The wake bench does start gated, but it reads back two rows only.

## Fix

The refresh period of the pattern bench is now 64 cycles, longer than the 60 cycles from a wake to the end of the next 2 us sleep. The timer therefore expires in no sleep that follows a wake, and the second and third sleeps end with the header off and the rail discharged for more than 20 cycles. The first sleep follows the power-up wake, whose 20 idle cycles complete the power-up pass while awake and move that sleep later against the timer, so its timed pass starts 10 cycles before the wake.

| Sleep | Entry pass | Timed pass | Wake |
|---|---|---|---|
| 1 (checkerboard) | none, the power-up pass ran awake | starts 10 cycles before the wake | in the timed pass, after about 7 rows |
| 2 (inverse) | the rows left from the wake | none | periphery gated for 26 cycles |
| 3 (walking one) | the rows left from the wake | none | periphery gated for 24 cycles |

Each sleep still lasts 2 us (sleep_n low with the sixteenth swap and 39 cycles after it). The bench now saves vvdd and, for every wake, checks the gated state at the rising sleep_n: hdr_en low, vvdd below 50 mV and every WBL within 50 mV of vdd. A wake that passes is a gated wake, and the reads up to the next wake must cover all 16 rows. The bench prints `gated_wakes` and fails without one, as it already failed without a timed pass and a wake inside it.

tests/test_programs.py replays the program through the sequencer RTL with the 64-cycle period and pgood 10 ns and 70 ns behind hdr_en. It requires a wake inside a timed pass, at least one wake after the header has been off for three cycles followed by reads of all 16 rows, and no access while ready is low. The same tests fail on the first program with the 48-cycle period.

## Results

Schematic with estimated wire loads, `signoff sim signoff/tapram.toml pattern --corner X`, with the program of commit 53c28bd. tt ran at that commit, ss_cold at 9a7be1c, ff_hot and sf_cold at bd0ebc7 and fs_hot at 40c73f9. The fs_hot run printed two timed passes, one of them the power-up (see the note on the timed-pass count), and its raw file gives one with the script of commit 6c71f3f.

| Corner | Bits checked | Bit errors | Timed passes | Wakes in a pass | Gated wakes | Highest WWL at a WBL rise (mV) |
|---|---|---|---|---|---|---|
| tt | 768 | 0 | 1 | 1 | 2 | 5.8 |
| ss_cold | 768 | 0 | 1 | 1 | 2 | 4.3 |
| ff_hot | 768 | 0 | 1 | 1 | 2 | 7.6 |
| sf_cold | 768 | 0 | 1 | 1 | 2 | 4.3 |
| fs_hot | 768 | 0 | 1 | 1 | 2 | 5.6 |

Every corner therefore reads all 16 rows back twice after a wake from a fully gated periphery, once for the inverse and once for the walking one.
