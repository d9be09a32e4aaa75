# Code delays of the model typed in

The model bench writes clock_delay 40 ps, switch_delay 50 ps and code_delay 0.8 ns at every corner (benches/bench_model.py). These are estimates, not block runs of ref_retime, logic_driver and weight_dac.

The first compared P after a level change moves with them, from 1 to 7.5 steps with all three halved or doubled (code_delay 1.4 ns is the most the parameter file takes). The relock reads 7.1 to 20.1 ps over those delays at tt, ss and ff on the block runs of the signoff run of 0baeaad, but 33.6 and 34.6 ps at ss from FCW 6 to 12 on the block runs of 4fc30b1 (25.1 ps with the estimates). There the slow cycle of the FCW 12 level decides where the window at 0.5 us falls (caiven_model relock-parts at 4fc30b1, doc/failures/model_figure_spread.md).

Fix: none yet. The model bench needs short block runs of ref_retime, the logic drivers and weight_dac at the corner to measure the three delays.
