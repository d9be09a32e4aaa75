# Weak second inverter of the lvt buffer stretched the high phase

The rvt/slvt input pair of out_buffer was replaced by lvt devices alone. A 2:9 lvt pair (2-fin NMOS, 9-fin PMOS) trips at 0.394, 0.396 and 0.402 V at tt, ss and ff, within 19 mV of the ring node's mid-swing, and its 11 fins keep the node load of the old pair. The first attempt used that pair for the second inverter as well, as the old chain had repeated its skewed pair.

The duty bench then missed the duty row at tt and ff (signoff sim, duty, 2411c74, schematic). Without mismatch clk_out was 52.56%, 51.37% and 52.67% at tt, ss and ff while n0 sat at 50.14%, 49.98% and 49.83% at its mid-swing, and the worst seeds reached 3.50% (tt), 2.43% (ss) and 3.48% (ff). The 2-fin pull-down of the second inverter drives the 36 fins of the third, so b2 falls slowly and clk_out falls late in every cycle.

We replayed each corner's nominal n0 record from that run into the chain alone (a scratch deck with n0 from a PWL source, schematic), which gave the bench's clk_out within 0.06%. In those replays a stronger second inverter lowers the duty at every corner, but it lowers ss more than ff, so the gap between ss and ff grows from 1.4% (2:9) to 2.0% (3:9) and 2.2% (4:10). A PMOS-heavy third inverter widens the gap in the same way. The gap comes from the input pair, whose trip point moves 6 mV from ss to ff where the mid-swing moves 42 mV, and no lvt ratio changes that.

The second inverter is now a 3:8 lvt pair, which puts ss and ff about equally far from 50% (doc/duty.md).
