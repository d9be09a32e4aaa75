# Datapath too slow for the half-cycle capture

State and count are captured on the falling clk_ref edge, and the phase detector, the loop filter and the lock detector update on the next rising edge, so decode, R_V, P and both filter paths share 2 ns. Mapped by ABC on the kit's SS RVT library with a 4 ns target (no wires), the longest path through caiven_core was 8.7 ns with the sequencer added, against 6.4 ns for the logic before it. The phase detector alone took 5.9 ns, mostly in 32-bit integer adders and comparators, and the filter 4.2 ns with two chained multipliers.

The phase detector now works in 16-bit signed phases, and the filter multiplies P by g times its coefficient, registered when the gain changes. Both changes leave every output unchanged, cycle for cycle, against the earlier RTL on a 120-cycle drifting input, and bring the estimate to 6.9 ns (detector 4.4 ns, filter 3.6 ns, commit 32ad20e).

That is still over both the half cycle and a whole cycle. Keeping the loop latency of two cycles, the decode can move into the half cycle and the filter registers can drive the codes, which leaves one cycle for detector and filter together, about 8 ns in the same estimate. The R_V recurrence and the filter's multiply have to be restructured before the flow can close at 250 MHz, and the item stays open in signoff/pending as logic_timing.

The stock flow confirms it on the routed logic, on LVT cells with a 5% derate (flow bench, signoff sim at e3ebbb6, doc/flow.md). The worst setup slack is -4.261 ns at the slow corner and -1.210 ns at the fast one, on the path from a falling-edge state register to the integral sigma-delta's code register, which arrives 6.35 ns after the falling edge. Setup repair in the flow moved that path by less than 0.2 ns, so the restructuring above is still the fix.
