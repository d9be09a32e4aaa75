# Band search a cycle low on one start phase at ss

With every band point of the ss parameter file scaled by 0.9965, about what the real bias and weight sources give, the cold start at FCW 12 from a start phase of 13.5 steps ended in `cal_fail` with the ring held at band 0. The other 15 start phases locked in band 30 near code 84. At 0.9957 the starts at 10.1 and 11.3 steps failed the same way (model around the logic of commit 9bae629, on the committed ss file scaled in the model test's way).

## Cause

The band search count of band 30 read 12,328 steps where the other starts read 13,479, one DCO cycle a reference cycle low. Band 30 then sat 1,496 steps below the target of 13,824 and band 31, at 14,589, only 765 above, so band 31 was the nearest band. It lies 5.5% above the target, beyond REACH, and the search gave up.

The ring advances by about 11.7 cycles a reference cycle, so its phase at fref_s walks by about a third of a cycle each sample. At this start the count slipped at the retime point on two samples in three, and the raw differences ran 211, 193, 228 and again (true difference 210.6 steps). The first difference was unwrapped against half the median of five sums of adjacent differences. Three of the five sums were a cycle low, so the reference came out at 202 steps, and 193 folded onto itself instead of onto 211. Every later difference is unwrapped against the one before, so the whole window kept the lost cycle. The median of pair sums only cancels slips on alternate samples (count_median_alternate_slips.md).

## Fix

The line holds eight raw differences, and the first is unwrapped against their mean. The sum of the eight is the phase advance from the first sample to the ninth, so a slip on any sample in between cancels in it. Only the two end samples can move it, by a cycle each, which leaves the mean within 4.5 steps of the true difference. Counts end three cycles later than before.

The model test now runs cold starts from 16 start phases on the ss file scaled by 0.9957, 0.9965, 0.9987, 1.0 and 1.003, at FCW 12 and 6. All 160 lock, in band 30 at FCW 12 (integral code 78 to 85) and band 20 at FCW 6 (code 42 to 50), at commit 85cea47. The frequency counter test has slips on every third sample and on two samples in three, of either sign, and opposite slips on samples 0 and 8. The old counter reads 14,017 against 15,169 and 56,065 against 60,673 steps on the two-in-three cases.

A wider sweep run outside the suite, on the same file scaled from 0.990 to 1.010 in steps of 0.0005 with 16 start phases each at FCW 12 and 6, locked all 1,312 cold starts, with one band for every file and FCW (band 30 at FCW 12, band 20 at FCW 6 and band 19 from 1.0065 up), on the logic of commit 85cea47.
