# Sampler with a PMOS pair on the integrating nodes lost its decision

To make the decision instant independent of the crossing level, we added a PMOS input pair to the StrongARM, with its drains on the integrating nodes x and y and a tail switched by the inverted clock, once with and once without a clocked bleed from x and y to ground. Neither version held its decision. After the sense amplifier had decided, the PMOS pair still sourced current into x and y, and when the inputs crossed again during the evaluation phase it lifted the losing node and flipped sa and sb (scratch copy of the sampler bench, tt, schematic). At 250 MHz the evaluation phase lasts 2 ns, in which the ring crosses about twelve times, so such a flop reads the last crossing and not the one at the clock edge. Behind a track-and-hold the same pair kept x and y near 0.65 V after a 0.25 V crossing, and the sense amplifier never decided.

We gave up the complementary pair. The sampler now holds the ring nodes on a switch that opens at the fref_s edge and compares the held nodes with an NMOS StrongARM, whose integrating nodes only ever discharge.
