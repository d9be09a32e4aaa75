# Count slip at the retime decision point

In the first behavioural loop, P read -2 steps, then -18 steps for one cycle, then 0 again. The TDC word and the counter decide at different instants: the sampler compares adjacent nodes, which places each decision half a step after a node's edge, while the counter takes the ckv edge itself. Within that half step the count already holds the edge that e still reports ahead. The retime bench shows the same window on transistors, for a ckv edge from -1.5 ps to about +40 ps after fref_s, where the buffer delay adds to it.

The phase detector now sums R_V from increments. Within three steps of the e wrap, an increment more than half a cycle away from the one before is moved by one cycle, so the slip never reaches P (tests/rtl/count_slip_test.sv). A real frequency offset still passes, because the correction acts only near the wrap and only by one cycle.
