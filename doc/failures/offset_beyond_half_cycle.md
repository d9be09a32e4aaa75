# Level offset one DCO cycle away

With the behavioural ring of the sequencer test set to the redesigned ring's integral LSB, the level changes between FCW 12 and 6 failed at a sampler skew of 9 steps. The first compared P read 17.94 steps after 12 to 6 and -18.06 steps after 6 to 12, and at 0.5 us the clk_out edge was still 150.7 ps from the reference edge with |P| at 6.06 steps.

A skew of half a DCO cycle puts the rising edge of clk_out near half a cycle from fref_s, and the alignment search can settle on either side. Level 0 (FCW 12) stored an offset of +172 units, 0.45 cycle, and level 1 (FCW 6) stored -424 units, -0.55 cycle. Both name the same clk_out edge one cycle apart. Because R_R keeps running across a level change, P took the whole cycle between the two offsets, and the loop had to slew a full DCO cycle to reach the new level.

The phase detector now keeps the offset of the previous cycle. On the first interval at a new level it adds the whole cycles of the offset change to R_R, so P takes only the fraction of that change. Whole cycles of R_R do not move clk_out against fref_s, so the lock point is unchanged. The six skews now give a first compared P within 1.00 step and a clk_out edge within 6.3 ps at 0.5 us for every change (Verilator sequencer test, rotate 0 and 12).
