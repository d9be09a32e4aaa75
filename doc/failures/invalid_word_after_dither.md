# One invalid word reads a step more than the P before it

The sequencer test's case of one invalid word in a locked run asks that |P| after the word is no larger than before it (at least one step). At rotate 0 it read 1.94 steps against 0.94 before, with the logic of commit 2aeaeb6, while it passed before the counts were lengthened by three cycles.

An invalid word advances R_V by the previous increment. In lock the increments differ by the dither of the sigma-deltas, and here P had just moved from 0.06 to -0.94 steps, so the previous increment carried that step. P read -1.94 for the one cycle of the invalid word and 0.06 again on the next valid word, since the measured phase is taken against the predicted one. The loop stayed locked and did not recalibrate.

Taking 18·FCW steps for an invalid word would hold P, but out of lock that prediction is off by the whole frequency error, and near the e wrap the count-slip correction would then move the next increment by a cycle. The previous increment is kept, and the case stays in the suite as a listed miss (signoff/pending sequencer_invalid_word).
