# Model's retime instant fixed in time lost the FCW 6 level

With the retime instant searched half a period before fref_s (about -173 ps at the FCW 12 band), the model bench's sweep of the ring's starting phase failed 5, 3 and 4 of its 72 starts at tt, ss and ff, all at FCW 6, with P up to 13 steps (signoff sim model at 1e168bf). In the clean-clone CI run of 80d7a26 the relock from FCW 12 to 6 at tt then found no lock at the second level, so the model bench gave no figure there, on band points that differed from the signoff sim's in the seventh digit.

## Cause

The model took the retime instant as one time after fref_s, measured at the FCW 12 band's period. ckr is decided on a ckv fall half a ring period before fref_s at every band, so at FCW 6 the model's count stepped about 4.5 TDC steps away from the ring's, and the wrap of e came near the count step.

## Fix

The model bench writes the period that the instant was measured at (retime_period), and the model keeps the measured instant as a lead on half that period, moving it with the ring's own period. On the parameter files of that CI run the FCW 6 and 12 sweeps fail none of their 36 starts at tt, ss and ff, the relock from FCW 12 to 6 reads 2.8, 2.1 and 2.3 ps, and the cold starts at FCW 6 and 12 lock (caiven_model on cores at EDGE_ROTATE 3, 4 and 3, model at the fix, standalone).
