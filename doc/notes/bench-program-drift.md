# Bench scripts judged a run against a changed program

The whole-macro decks read their host inputs from build/stimuli/NAME.vec, which d_source loads when the transient starts. The post script of each bench rebuilds the same program from tapram/stimulus.py when the deck has finished, and takes the read edges, the expected words and the measurement windows from it. Nothing tied the two together.

We met this when the pattern program was changed (and `make stimuli` rerun) while a pattern run of the earlier program was still going. The post judged the 206-cycle run against the new 218-cycle program and stopped on a read time outside the run. A smaller change, such as one more sleep cycle, would have shifted every expected read by a cycle and could have passed or failed for the wrong reason.

## Fix

Every post script of the whole-macro benches (wake, pattern, active_power, sleep_power) now starts with `common.check_program`. It fails unless the run reaches the end of the program and sleep_n, 1 ns before each rising edge, is the level the program gives that cycle. tests/test_benches.py checks a run of the program itself, a run with one sleep cycle changed and a run cut 100 ns short.

The pattern run of the earlier program now fails at once: "the run ends at 10350.0 ns, before the end of its program at 10950.0 ns".
