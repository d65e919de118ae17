# Row and tog skew at the sequencer's outputs

The read word-line enable opens once dtog has toggled, and dtog is tog through the core's dummy decode row. A tog edge that leads a row bit by more than the enable path's margin therefore opens the old and the new row at once (the tapram architecture, "Read handshake", gives a lead of about 0.35 ns as enough). The flow's STA now bounds the skew between every pair of row[3:0] and tog, and the routed sequencer's drivers are sized to that bound.

## The check

flow/skew.sdc sets an OpenSTA data check from each of the five ports to each of the others, a setup check with a margin of minus the budget. The constrained port may then arrive at most the budget after the earliest edge of the related one, and with a check each way the skew is bounded both ways. Every pair of edges is covered, so a rising tog is checked against a falling row bit. The checks sit on the output ports themselves, which this OpenSTA (OpenROAD 26Q2) accepts. OpenSTA takes a data check's hold against the previous clock edge, a period away, so no hold check is set.

- The late side is derated by 1.05 and the early side by 0.95, as for the other flow rows, and the clock path shared by both flops is credited back.
- post_cts.tcl reads the checks after the main SDC, so that timing repair after the tree sizes the row and tog flops and their port buffers to them, and the later stages carry them in their SDC.
- flow/sta.tcl reads them only after the setup and hold figures, which therefore still keep to the registers and ports.
- The STA must find exactly 40 data-check path ends (five ports, four related ports each, rising and falling), each with the budget as its margin, or the bench fails. `row[*] tog` must match five ports, or the SDC stops the flow.
- The skew is the budget less the worst data-check slack. The arrival window is the earliest and the latest arrival of the five ports after the rising edge of the clk port, which is also the core's clk. Every figure is the worse of the two Liberty files of its corner.

## Budget and port buffers

The budget is 0.25 ns. On the flow as it stood, the stock port buffer (clkdlybuf4s15_1) took 0.58 ns on the rising tog and 0.41 ns on the falling row[3] at ss_n40C_1v60, derated. With the flops' own difference between rise and fall, that gave a skew of 0.362 ns. Repair swaps that buffer only within its own footprint (`-match_cell_footprint`), so the checks alone took the skew down to 0.270 ns and no further. The steps that were tried, each a flow run with the checks read by STA at the end:

| Flow | Skew, ss_n40C_1v60 (ns) | Skew, ss_100C_1v60 (ns) |
|---|---|---|
| Stock port buffers, checks in STA only | 0.362 | 0.236 |
| buf_2 port buffers, checks in STA only | 0.270 | 0.181 |
| Stock port buffers, checks read by repair | 0.270 | 0.195 |
| buf_2 port buffers, checks read by repair | 0.171 | 0.151 |

The last is the flow now (`BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2`, on the inputs too). Repair sized the tog flop up to dfxtp_4, the row flops to dfxtp_2, and the port buffers of tog, row[0], row[2] and row[3] to buf_6. It asks for the flow's 0.2 ns setup margin on the checks as well, which would mean 0.05 ns of skew, so its log reports that it could not repair every setup violation. That is expected. A tighter window of output delays, and set_max_delay or set_min_delay on the ports, were not tried. The ports arrive 1.3 to 1.5 ns later at the slow corner than at the fast one and one SDC serves both, so such a window could not be much tighter than that.

## Results

`signoff sim signoff/tapram.toml flow --out build/signoff/flow_skew` on the working tree over commit 57225dc, routed sequencer with the flow's own parasitics, 5 % derate.

| Corner | Check slack (ns) | Skew (ns) | Earliest arrival (ns) | Latest arrival (ns) |
|---|---|---|---|---|
| slow (ss_n40C_1v60, ss_100C_1v60) | 0.079 | 0.171 | 1.956 | 2.362 |
| fast (ff_n40C_1v95, ff_100C_1v95) | 0.194 | 0.056 | 0.694 | 0.831 |

The worst slow skew is at -40 C, a falling tog against a falling row[3]. The same run gives the other flow rows: no route violations, setup and hold slack 22.021 and 0.834 ns slow, 24.146 and 0.260 ns fast.

## What it guarantees

At both Liberty corners, every row bit and tog change within 0.25 ns of each other, and from 1.956 to 2.362 ns (slow) or 0.694 to 0.831 ns (fast) after the clk port's rising edge. The enable path's margin in the core is sized against the 0.25 ns (at least three times it, as the tapram architecture asks in "Read handshake"), and the core's settled latch must take the clk edge before the earliest of those arrivals can toggle dtog.

## Not run

The arrivals are from STA on Liberty, with the output load of the SDC (10 fF a port), not from the core's own input load or a transistor-level run. The skew sweep of the core is not part of this check.
