# Margin deck reading q before a late strobe

Each read transient of the margin deck ended at 57.5 ns, 5.5 ns after the clock edge of the read, and took the decision from q there. q starts low in every transient, so a strobe that had not yet set the latch read as a 0.

## Failure

The own-write bracket at fs, 0 C, 1.62 V with 30 samples (`signoff sim signoff/tapram.toml margin --corner fs_hot --at temp=0 --at own_write_replica=1`, extracted core) ran on the working tree just ahead of commit 6af7e94, whose skew guard opens the read word line later. 11 samples printed no figure, because the search of the 0 (6 samples) or of the 1 (5 samples) left its windows, and the others gave margins from -278 to 245 mV. Every sample had at least one read whose q was between 10 % and 90 % of the supply at 57.5 ns. In sample 22 the strobe crossed half the supply at 57.33 ns, so the latch had 0.17 ns, against the column's 0.6 ns from strobe to q at the slow corner. The replicas of the 1's own write are weaker than those at the 1.98 V level, and with the later read enable they strobed 5.3 ns after the edge.

The present bracket was close to the same edge. In the 30-sample run at ss_cold on the earlier timing block, sample 30 had one read of the 0 with q at 0.944 V at 57.5 ns, a latch still moving, which the deck took as a 1. Read again with the window below, its 0's flip point moved from 1.645 to 1.655 V, so its margin went from 225 to 235 mV. Sample 17, whose strobe was among the latest, did not move.

## Fix

- Every read transient runs to 60 ns and takes q there, 8 ns after the edge.
- The strobe must cross half the supply by 59 ns in the first read of the 0 and in the read of the 1, which leaves the column's 1 ns budget from strobe to q.
- q must sit within a tenth of the supply of a rail in every read.

A run that breaks any of these prints no figure. The read transients are 4 % longer.

With the fix and the skew guard in the timing block, the deck gives 235 mV at ss_cold on the nominal sample, as before, with the 0's strobe at 57.43 ns against 55.83 ns on the earlier timing block (`signoff sim signoff/tapram.toml margin --corner ss_cold --samples 0`, tree of commit 6af7e94 with the margin deck changed).
