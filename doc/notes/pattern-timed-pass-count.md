# Pattern bench counted the power-up as a timed pass

The pattern bench counts the header turning on while sleep_n is low as a timed pass, and it fails unless at least one sleep holds a timed pass with the wake inside it. At fs_hot the first run of the 64-cycle program printed `timed_passes = 2`, although the program holds one timed pass at every corner and tt, ss_cold, ff_hot and sf_cold printed 1.

The extra one was at 0 ns. hdr_en comes out of the operating point while the sequencer's outputs are still unknown, and at fs_hot the raw file starts with a rising crossing of vdd/2 at the first time point, when sleep_n is low for the power-up. The count took every crossing of the run. The wake inside a pass is checked on its own, so this run was still judged right, but a program without a timed pass could have been passed on the power-up alone.

## Fix

The count (`timed_passes` in tapram/benches/pattern.py) takes only the crossings from the first write on, like the bench's other checks. tests/test_benches.py gives it an hdr_en that starts high and falls at the first time point, a wake and one pass in the following sleep, and requires one pass from the first write on and two over the whole run. The fs_hot run now gives `timed_passes = 1`.
