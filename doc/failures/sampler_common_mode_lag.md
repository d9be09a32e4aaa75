# StrongARM sampler decided 10 ps later at the ring's low crossings

With 2-fin input pairs the sample_flop read a falling node against its rising neighbour (a crossing near 0.30 V) 14.9 ps after the fref_s rise, and a rising node against its falling neighbour (near 0.52 V) 5.5 ps after it (tdc bench, tt, commit 0dbbdae, schematic, mean over seeds 1 to 8). The ring already makes the step after a rising crossing the short one (15.5 to 22.9 ps, doc/ring.md), and the later decision at the following low crossing shortened it further. The steps alternated near 7 and 31 ps, and the DNL came to 0.996 (seed 8) and 0.763 without mismatch, against 0.3.

Cause: at 0.30 V of common mode the NMOS pair sits near its threshold and discharges the integrating nodes slowly, while at 0.52 V it is in strong inversion. The time the StrongARM takes to integrate the difference is the decision instant, so it moves with the crossing level.

Fix: none in the product yet. Pairs widened to 8 fins (doc/failures/sampler_wide_pair_lag.md) and then skewed 12:4 brought the DNL at tt to 0.700 and 0.321, but the skewed pair stops the power bench's deck (doc/failures/sampler_skewed_pair_timestep.md) and its skew does not hold at ss (doc/tdc_counter.md).
