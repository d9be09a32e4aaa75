# Frequency of one reference cycle in the sequencer test

The Verilator sequencer test judges a lock or a level change by the clk_out frequency of the one
reference cycle it takes at 0.5 us, against 0.1%. Its behavioural ring takes the fine range of the ring
note, an integral LSB of 0.127% of f in band 23 and 0.103% in band 11, so the integral sigma-delta alone
moves one cycle's frequency by up to an LSB. Which case lands on such a cycle moves with any change of
the logic that touches the dither's state.

The misses were six at 2052b8c, four at 724eb32, five at 0de3e3b, four at 2aeaeb6 and one at 7cb4051,
the cold start at FCW 6 with range x9 (rotate 0), which reads 0.1138%. The level changes from FCW 6 to
12 and 12 to 6, which missed up to 2aeaeb6, read -0.0115% and -0.0537% at both rotations since.

With the drift carry the drift case of the test also visits the stale level before the revisit, and
the revisited level loads its stored word exactly but reads 0.1025% on its cycle at both rotations,
against -0.0009% and -0.0089% as the mean of the next 16 cycles (commit 2513dfa). With the carry
through each side's slope it reads -0.0248% and passes (commit 79d62e2), so the cold start alone stays
in the suite as a listed miss. The bar needs an integral LSB under 0.1% near 1.5 GHz, or a reading over
a stated window, as the model's relock rows take the mean of 16 cycles.
