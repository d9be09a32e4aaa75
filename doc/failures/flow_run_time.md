# Flow run time over its budget

The first full run of the stock flow on the logic took 3,884 CPU seconds (65 minutes) on two threads,
against the 20 CPU minutes that the plan gives the logic, reset and flow benches together. That was a
trial with setup repair at every stage, as the flow sets it, and a 20 ps hold margin (flow/run.sh by
hand, not landed). Synthesis gave 12,862 cells, and the routed design held 15,757 without fillers, with
650 tap cells, 1,139 tie cells (one for each register's unused set input) and 1,679 repair buffers.

Two parts took most of it. Setup repair after the clock tree and after global routing took about 1,230
CPU seconds together, and in the repairer's own estimate they moved the worst slow-corner path from
-4.58 to -4.55 ns. The datapath is 4.5 ns too long for the half cycle (doc/failures/datapath_timing.md),
so the repairer works on paths that no sizing or buffering can close. Detailed routing took 1,890 CPU
seconds, of which pin access took 180 and the first two passes about 1,200, for 2,810 and 276
violations, before it ended with none.

The flow now repairs setup at floorplan and placement only, and after the clock tree it repairs hold
alone (flow/post_cts.tcl), with a margin of 40 ps, because the global routes get no repair after it.
The landed flow took 2,683 CPU seconds, 1,869 of them in detailed routing (flow bench, signoff sim at
e3ebbb6). Its routed setup slack at the slow corner is -4.261 ns against -4.187 ns in the trial, and
the larger hold margin added 782 hold buffers. Detailed routing stays as the platform sets it and is
most of what is left. The run time comes down only with fewer cells, which the restructured datapath of
design review L4 may bring, or with a router given more threads than the two that each run may take
here.

## Synthesis with the drift carry

The drift carry added to the sequencer (two 42-bit products compared against each other to choose the neighbour band, and the carry's FCW times gain) made ABC's mapping the longest step of the flow. In the clean-clone CI run of 591c485 synthesis took 25 minutes 44 seconds, 1,479 CPU s of it in ABC, against 95 s for the whole synthesis at e3ebbb6. ABC's area script was no faster on a hand run of the same logic (stopped after 5 minutes). Which of the new products sets the time was not isolated.

The flow bench stops the flow after 3,000 s, and in that run detailed routing was still going when it did, so the CI run read no flow figure. The routed figures of the flow note are from the logic before the drift carry (e3ebbb6).

Fix: none yet. The products can be built as sequential shift-and-add steps during calibration, where the sequencer waits anyway.
