# Phase step at a level change from the codes' arrival

With the replica bias and the ring with its range input, the model bench's relock from FCW 12 to 6 left 58 ps at 0.5 us at tt, against 30 ps (model bench, tt, signoff sim at commit a1c8855). On the first compared cycle after the change P read -3.8 steps, and the n0 phase at fref_s had moved by 0.17 cycle in that one cycle.

R_R takes the new FCW on the reference interval where the new codes reach the DCO, as if they arrived on the fref_s edge. In the model the capacitor switches arrive 90 ps after fref_s (40 ps to clk_ref and 50 ps through the drivers) and the weights 0.8 ns after clk_ref, so the ring runs 90 ps at the old band and most of a nanosecond at the old I. From 12 to 6 that is 0.135 cycle from the band alone. The loop then has to pull a step of about 3 TDC steps, which its bandwidth does not finish in 0.5 us.

Both delays are the model's estimates, not measured by the model bench. A fix in the logic would move R_R by the known fraction, (FCW_old - FCW_new) f_ref t_arrival, on the switch edge, or hold the previous FCW for that part of the interval; the delays then need their own block runs at each corner. The row stays open in signoff/pending.
