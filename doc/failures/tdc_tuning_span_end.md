# tdc bench stopped at ss at the end of the integral span

At ss the tdc bench stopped at seed 8's third tuning run (band 30, I = 126) with "Transient op failed, timestep too small", so tdc_dnl had no figure there (signoff runs of 72474d5 and 6018bb2, schematic). Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed on the held ring. Seeds 1 to 7 had finished.

Cause: the tuning moved the band only when the next code passed 0 or 127, and it aimed with one fixed step of 0.136% a code. Near the top of the span the step is nearer 0.09%, so seed 8 went from I = 70 (2.824 GHz) to I = 115 (2.964 GHz) and then to I = 126, where the main weight DAC's code is 1. The operating point of the held ring with seed 8's offsets is hard to find near that end. We reran the deck of that run alone, and at other codes:

| Deck (ss, seed 8, band 30) | Operating point |
|---|---|
| I = 126 | not found (19 CPU s to the stop) |
| I = 126 without the offsets | dynamic gmin stepping |
| I = 126, nodesets from the dco bench's held point at I = 126 | not found |
| I = 115 (the bench's second run) | source stepping, 47.5 s for the run against 28 s |
| I = 16 | source stepping |
| I = 111 | dynamic gmin stepping |

Nodesets from a held point do not shorten the tdc bench's runs either. At tt, seed 1, I = 69, nodesets from the dco bench's held point or from the nominal point of the tdc deck itself still ended in gmin stepping (683 iterations with the latter), and so did seed 1 at I = 100 started from its own point at I = 69. Only the same seed at the same code converged in 4 iterations. Every ring run has its own offsets or its own code, so the bench keeps gmin stepping.

Fix: the tuning keeps I within 16 to 111, as the loop's band search does, and moves the band by the ratio of the band table's typical frequencies when the end of the span would leave the ring more than 0.5% off. It aims with a slope that falls linearly with the code, fitted per corner to the tuning runs of the signoff run of 6018bb2, and with the secant through two runs of a band. The first run of every seed is a frequency-only tuning run at a 4 ps step. The held ring's operating point can still need source stepping inside the span (I = 16 at ss), which costs CPU but has not failed.
