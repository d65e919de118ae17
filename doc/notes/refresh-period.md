# Refresh period one cycle long

The timer restarts at the edge that starts a pass. The clear that follows holds the count at 0 through the next edge too, so after edge E of the pass start the count is k - 1 after edge E + k. With expiry decoded at REFRESH_CYCLES - 1, the first cut started its timed passes 301 cycles (15.05 us) apart, and the pattern bench's 64-cycle period was 65.

## Fix

Expiry is decoded at REFRESH_CYCLES - 2, so the timed passes come exactly REFRESH_CYCLES cycles apart. The falling-edge clear of RV10 keeps the same count after each edge, because the count toggles once at E before the clear takes hold.

## Test

The reset test's long sleep requires every timed pass after the first to start exactly one period after the one before. tests/test_sequencer.py runs it at 300 and 64 cycles and measures those periods. A copy of the first cut gave 301 cycles. Every timed pass now comes one cycle earlier than in the first cut, so the pattern bench's passes fall one cycle earlier in each of its sleeps.
