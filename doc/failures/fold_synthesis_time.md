# Synthesis time of the cycle fold

The first true-modulo fold in the phase detector divided by 18 with a multiply by 3641/2^16 on 32-bit integers. Yosys synthesised the other modules in about 6 s each, but ABC was still optimising phase_detector after 5 minutes, and 11 minutes into the whole core it had not finished.

The fold now works on sized vectors: the shifted value in 15 bits, the steps in 11 bits and the quotient in 7. The multiply stays exact over the span it serves (48 cycles each way), and the whole core synthesises in about 30 s with `check -assert` clean.
