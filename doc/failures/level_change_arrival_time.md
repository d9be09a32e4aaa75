# Phase step at a level change from the codes' arrival

With the replica bias and the ring with its range input, the model bench's relock from FCW 12 to 6 left 58 ps at 0.5 us at tt, against 30 ps (model bench, tt, signoff sim at commit a1c8855). On the first compared cycle after the change P read -3.8 steps, and the n0 phase at fref_s had moved by 0.17 cycle in that one cycle.

R_R takes the new FCW on the reference interval where the new codes reach the DCO, as if they arrived on the fref_s edge. In the model the capacitor switches arrive 90 ps after fref_s (40 ps to clk_ref and 50 ps through the drivers) and the weights 0.8 ns after clk_ref, so the ring runs 90 ps at the old band and most of a nanosecond at the old I. From 12 to 6 that is 0.135 cycle from the band alone. The loop then has to pull a step of about 3 TDC steps, which its bandwidth does not finish in 0.5 us.

Both delays are the model's estimates, not measured by the model bench.

Moving R_R by the known fraction on the switch edge would make P read zero, but it would not move the ring. R_R is the reference, so the loop would then hold clk_out (FCW_old - FCW_new) f_ref t_arrival cycles off the reference for good, 90 ps at FCW 6. The step is a real phase step of the ring, and only the loop can take it out.

A run that changes only the arrival of the switch showed that the step was not what the figure at 0.5 us measured (doc/failures/relock_phase_in_tdc_step.md). The step is now pulled by the proportional path with the integral word held at the stored one, so it leaves no frequency error behind. The first compared P still reads the step (3.94 and 3.06 steps in the logic bench), and the two cases that ask for one step there stay as listed misses. With the codes on the fref_s edge from the request on, the same cases read 0.94 and 0.06 steps (`caiven_model nominal relock-parts from=6 to=12 clock_delay=0 switch_delay=1e-15 code_delay=1e-15`, and from 12 to 6, commit 724eb32).

## Attempts

The logic bench reads 2 failures of 16 checks at f5ccf87 (2 of 14 at 2b708ae): the changes from FCW 6 to 12 and 12 to 6 read |P| of 3.94 and 3.06 steps on the first compared cycle against 1, and lock again 21 and 22 cycles later.

- 3.88 and 3.06 steps at 0baeaad and at 0b37c2a (count-slip correction on the switch interval).
- 3.94 and 3.06 steps at 724eb32 (integral word held through the gear, fine phase term).
- 20.1 steps from 12 to 6 at 1c972dc.

The bar needs codes that reach the ring within about 37 ps of the fref_s edge, one step from FCW 12 to 6.
