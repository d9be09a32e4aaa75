# Model's retime instant on the bound of its search

The model counts every clk_out rise up to the first one at or after its retime instant, so that
instant sets where its count steps against the ring phase. The model bench finds it by sliding a
clk_out rise over 60 ps either side of the fref_s rise, and at every corner it returned -59.8 ps, the
lower bound after eight halvings. In its runs at tt (loop bench, signoff sim at ae3d93e) ckr rose
350.2 ps after the clk_out rise nearest fref_s whether that rise came 0, 30 or 59.6 ps before fref_s,
because the clk_out fall that follows it always took fref_s. ckr is decided by the first ckv fall that
sees fref_s high, so the count closes on a clk_out rise about half a DCO period before fref_s, outside
that search.

With -59.8 ps the model's count stepped about 6 TDC steps away from the deck's. Its cold start at ss
with the deck's EDGE_ROTATE 3 ended in cal_fail from every start phase tried (0 to 16 steps): after
band search P read +6 to +9 and -12 steps by turns, and the level never locked over three retries.
From start phase 0 on the files of that run, rotations 1 to 3 failed at ss, 0 to 2 at tt and 0 and 1
at ff, while 4 to 6, 9, 12 and 15 locked at every corner.

## Fix

The loop bench searches the retime instant itself, over 60 ps either side of half a period before
fref_s, with fref_s late enough that the retime flops have run a whole clk_out cycle before the fall
tried. It fails when the decision lies outside that span. At the settled code's period the search
gives -171.8, -174.5 and -169.4 ps at tt, ss and ff (loop bench, signoff sim at 775da50, schematic),
and the model's cold start then locks with the deck's rotation at every corner. On the parameter files
of the ae3d93e runs, with the instants of the same search at 3.0 GHz (-173.9, -176.7 and -171.6 ps,
25 to 33 CPU seconds each), the cold start at ss locks from all five start phases tried, and every
rotation tried (0 to 6, 9, 12 and 15) locks from start phase 0 at every corner. The model bench takes
the same search since 1e168bf and runs its core at the deck's rotation.
