# Duty bench at ff: no operating point for the nominal ring

With the latch buffer the duty bench stopped at ff before its first seed (duty bench, ff, 00e4530, schematic). The nominal ring at the ff preset codes found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings on the drains of the ring's buffer and in_int dummies and of a weight_dac branch, and the transient stopped on "timestep too small" at cap0. The same bench ran at tt and ss.

The latch is the only bistable loop that this change added, and at the held ring state both of its drives are off. A nodeset of 0 V on the latch node did not help, however (an operating point run of the same deck), so the latch alone does not explain it.

The cause is not yet found. The next steps are an operating point run of the deck at bdf0ac6 at ff, to see whether the inverter chain passed at this version of the bench, and one with the ring's former dummies on n1, n7 and n8 and the latch left out.
