# Loop lost lock when its lock point moved onto the count's step

With the buffer-delay offset changed from 2.5 to -5.7 steps, so that clk_out would meet fref_s, the
transistor loop did not lock (loop bench, tt, schematic, standalone run of commit 8fd890d with that
preset). As the ring moved towards the new lock point, P jumped by 20 steps in one cycle while the
ring's phase moved by 1.2 steps. The loop answered the false cycle with a large frequency step, slipped
three real cycles, and ended 0.24% off frequency.

Cause: EDGE_ROTATE was 0, which puts the e wrap about 6.5 steps away from the point where the count
loses a DCO edge. Between the two points the measured phase is one cycle off. The count slip correction
acts only within three steps of the e wrap, so it took out the jump at the wrap, where no correction
was due, and let through the one at the count's step. The unit tests had placed the count slip at the
e wrap, as the correction assumes, and never at a distance from it.

Fix: EDGE_ROTATE = 12 puts the e wrap on the count's step, as read from this run. With it the loop ran
through that point without a jump and held P within 1.31 steps (attempt 3 in doc/loop.md). The rtl
tests now run the slip cases with EDGE_ROTATE = 12 both at the rotated wrap, where slips are held back,
and away from it, where a slip reaches P. The lock point that meets the static phase error is the retime
flop's decision point itself, and that run stopped at an fref_s edge there; the retiming on both ckv
edges is listed as retime_both_edges.

Retiming moved: the retime flop now decides on the ckv fall, and the counter steps on ckv falls, so the
lock point that aligns clk_out with fref_s lies half a DCO period from the decision (doc/tdc_counter.md).
The count now steps where the deciding ckv fall comes 6 ps before fref_s, and the loop bench sets
EDGE_ROTATE from the buffer delay that it measures, 3 at tt.
