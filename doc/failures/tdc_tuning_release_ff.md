# tdc bench tuning run at ff stopped at the release

The first tdc bench with frequency-only tuning runs stopped at ff in seed 3's first tuning run (band 14, I = 80) with "Timestep too small" at 36 ps, 6 ps into the 10 ps release edge of ring_en, trouble with node cap0 (signoff sim at ff of the bench of 767cd49, schematic). The run had a 4 ps step limit. Seeds 1, 2 and 5 had passed the same kind of run.

Cause: the same as in the dco bench (doc/failures/ff_release_timestep.md). At ff a 10 ps release edge stops some runs at a 4 ps step, while the record runs at 2 ps do not stop.

Fix: a tuning run takes the dco bench's release edge for its corner, 50 ps at ff and 10 ps at tt and ss, which only delays the ring's first edge. The deck of the stopped run passed with that edge (2.8980 GHz) and also at a 3 ps step with the 10 ps edge (2.8995 GHz), against 2.9003 GHz from the record run of 6018bb2 at the same codes. Record runs keep the 10 ps edge and the 2 ps step.
