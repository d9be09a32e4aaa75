# Count slip on the first interval at a new FCW

With the weights arriving 50 ps after clk_ref instead of 0.8 ns, the model's relock from FCW 12 to 6 read P = -21.06 steps on the first compared cycle at tt and at ff, and the loop then pulled the ring by a whole cycle: 198 ps and 0.17% at 0.5 us at tt, 103 ps and 0.60% at ff (the run of `caiven_model relock-parts ... code_delay=50e-12`, before that command was committed, on the logic of commit fe08cbd and the block runs of the signoff run of 0baeaad). With the nominal figures and the codes on the fref_s edge the same change read -18.06 steps.

The phase detector skipped its count-slip correction on the first interval at a new FCW, because the previous increment belonged to the old FCW. When that interval ended within the wrap window, a count that already held the next DCO edge passed into R_V as a whole cycle. Where the interval ends depends on when the codes arrive, so the delays of the model decided whether the fault showed.

The correction now runs on that interval too, against the new FCW's increment, which is what the previous increment is primed with. The same runs at commit 0b37c2a read -3.06 steps on the first compared cycle and 58.8 ps (tt) and 50.8 ps (ff) at 0.5 us, the level's own settled phase at that commit (doc/failures/relock_phase_in_tdc_step.md), and -0.06 steps for the nominal case.
