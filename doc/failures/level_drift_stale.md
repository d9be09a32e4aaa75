# Stale codes of a level not visited during a drift

Write-back keeps the codes of the level that ran during a drift of the ring. Every other level still
holds the word of its own last visit. In the model's level-switching run the ring slows by 0.5% over
12 us while level 6 (FCW 12) runs, and the run then changes to level 7, also at FCW 12, whose word is
from before the drift. On the committed ss parameter file the running word moved 4.37 LSB, and the
change to level 7 read +0.058% and -149.2 ps at 0.5 us. The return to level 6 from its written-back word
read -0.001% and +17.3 ps (`caiven_model levels`, model at 7397c04). On the nominal figures the stale
level read +0.36% and -23.7 ps, with the frequency outside 0.1% until about 500 ns.

The cause is that the integral word is held at the stored one for the 32 updates of the gear, and only
the proportional path pulls against the 0.5% while the phase runs off. The integral path then takes
the rest with its own time constant of about 110 cycles.

This is not fixed. One way is to carry the drift of the level that is left over to the others when its
word is written back, scaled by each level's FCW and g_I, since a drift of the ring moves every level by
about the same fraction of its frequency. Another is to let the integral path run through the gear when
the stored word is older than a bound. Either needs its own review. The case stays in the model test as a
listed miss (signoff/pending level_drift_stale).
