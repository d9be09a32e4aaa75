# A netlist edit redrew every mismatch seed, and one no longer tuned

The mismatch benches drew every device's threshold offset from one random stream per seed, in the sorted order of the device paths. When out_buffer gained devices and the ring lost three buffer dummies, every later path in that order got a new offset, so seeds 1 to 8 became new samples of the whole IP.

At tt the new seed 1 did not tune (duty bench, tt, commits 15dbd6e and d53c5b4, schematic). In band 24 its ring ran at 2.931 GHz at I = 56, 2.970 GHz at I = 72, 3.076 GHz at I = 78 and 3.045 GHz at I = 84, so f(I) stepped up by 3.6% in six codes and then fell back. The slope line aimed at codes already run, and a bisection to I = 75 lost the operating point (timestep too small at cap0 before the first time point).

We now draw each offset from its own stream, named by seed and path, so an edit changes only the offsets of the devices it adds. The tuner also bisects the closest pair of codes either side of 3.0 GHz before it gives up.

Note that the step back in f(I) under mismatch is a property of the ring and its weight DACs and not of the bench. The loop's integral path needs f to rise with I, and the dco bench checks that only without mismatch.
