# Duty bench at ff: no operating point for the nominal ring

With the latch buffer the duty bench stopped at ff before its first seed (duty bench, ff, 00e4530, schematic). The nominal ring at the ff preset codes found no operating point: dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings on the drains of the ring's buffer and in_int dummies and of a weight_dac branch, and the transient stopped on "timestep too small" at cap0. The same bench ran at tt and ss.

We ran the operating point of the failing deck alone, varied by hand (scratch decks, ff, schematic):

| Deck | Operating point |
|---|---|
| bdf0ac6 ring and inverter chain | found in 7 s |
| new ring, inverter chain, 2:2 dummies with 12-fin loads on n1, n7 and n8 | found |
| new ring and latch buffer | not found |
| the same with a nodeset of 0 V on the latch node | not found |
| the same without the keeper | not found, stopped by hand in gmin stepping |
| the same with a nodeset on every buffer node at its held value | not found, stopped by hand in source stepping |

So the ring's changed dummies are not the cause, and neither is the keeper's bistable loop nor the starting guess of the buffer's nodes. Note that the failing runs warn on nodes outside the buffer, so the buffer may be changing the path that gmin and source stepping take through the whole circuit. Until a fix is found the duty row has no ff figure, and every bench that runs the ring at ff with out_buffer is likely to stop the same way.
