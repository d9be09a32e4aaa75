# Held operating point with balanced sampler latches

The held operating point of the dco bench leaves the hold latch of every tdc_sampler flop at its metastable balance. With fref_s low, sa and sb are both precharged high, the NAND pair only holds its state, and Newton settles on q = qb (0.338 V at tt, band 0, I = 0). The band runs release the ring 20 ps later and resolve the latches at 4 to 8 ps steps, so nothing shows there, and they never read the samplers.

The first hold run kept the ring held for over 100 ns at steps of 25 to 100 ps. The latch's unstable mode then alternated from point to point (q and qb of flops 0 and 8 by 0.15 V over the last dozen points), and the run stopped with "Timestep too small" 0.4 to 6.1 ns in (tt, standalone, working copy of the bench). Gear and a damped trapezoidal rule (xmu 0.3) ran further but stopped at code edges.

The hold run now sets each latch by nodeset to the decision its flop would take on the held nodes (q high where the first node of its pair lies above the second), and runs through at 400 ps steps at tt, ss and ff. Other benches that start from a held point and read the samplers from the first fref_s edge on were not checked for this, and would need the same nodesets.
