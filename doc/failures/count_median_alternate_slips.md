# Frequency count a cycle high on alternate slips

In the model at ss the calibration of FCW 12 ended in cal_fail: the integral-low count of band 30 at I = 48 (2.872 GHz, 11.49 DCO cycles a reference cycle) read 57,543 steps against 55,230 for the integral-high count at I = 80, so the count change of the integral step came out negative. The count was 4,608 steps, one DCO cycle a reference cycle, too high (`caiven_model relock from=6 to=12` on the block runs of the signoff run of 6018bb2 with the typed-in vbp settling, and `cold-start fcw=12` with a vbp step of -0.0070, commit 2b708ae).

On the block runs of the model bench's own ss run the same miscount hides in a cold start that locks. The unit count with 14 loads in band 30 (2.876 GHz) read 48,396 steps against 53,004, one cycle a reference cycle low, so the unit came out three times too large and g_P 2/64 against 7/64. The loop then lost lock under the 4-step tone at 1 MHz of the bandwidth run, with |P| rising to 6.25 steps, and the bench stopped ("no lock after a tone", signoff sim of the model bench at ss, commit 2b708ae).

Near n + 1/2 cycles a reference cycle the ring's phase at fref_s alternates between two places half a cycle apart and drifts slowly. When one of them sits in the count-slip window at the retime point, the count is one high on every other sample. The raw differences then alternate 225 and 188 steps around the true 206.8, and the first difference is unwrapped against the median of the first five, which three slipped differences put a whole cycle high. Every later difference is unwrapped against the one before, so the whole window keeps the extra cycle. The counter's test covered alternating slips only from sample 10 on.

The first difference is now unwrapped against half the median of five sums of adjacent differences, the first and the fifth closing the ring. Alternate slips cancel in every sum, and a single or lasting slip moves at most two of the five. The counter test has the cases with slips on samples 1 to 9 and low counts on samples 0 to 8, which read 65,281 against 60,673 steps before. The model gives the same figures as before at tt (parameter file of the model bench at 2b708ae) and at ff (block runs of 6018bb2), since only miscounted totals change, and the ss cold start now calibrates g_P to 7/64.
