# Relock phase set by where the level sat in its TDC step

The model bench's relock from FCW 12 to 6 read 59.2 ps at tt and 50.4 ps at ff at 0.5 us, against 30 ps (model bench, signoff run of 0baeaad). The miss was put down to the codes' arrival after the fref_s edge, but a run that separates the two says otherwise. `caiven_model relock-parts` on the same block runs reads the new level's settled phase before the request, and it was already 57.1 ps at tt and 48.9 ps at ff. With the codes arriving on the fref_s edge from the request on, the first compared P fell from -4.06 to -0.06 steps, yet the figure at 0.5 us stayed at 58.2 ps (tt) and 49.8 ps (ff).

The cause was the TDC step. At FCW 6 a step is 37 ps, and up to 57 ps in the model with the samplers' rising and falling decisions. Inside a step P does not change, and its fraction is only the fraction of the level's offset. A fraction of -1/16 step drives the integral path slowly until the phase reaches the edge of the step, so after alignment left clk_out at 15 ps the phase walked to 58 ps in about 130 cycles and stayed there. With a fraction of zero it drifts at the integral word's residual error instead (15 ps to 49 ps in 1500 cycles at tt). Phase alignment could not help, because an offset change smaller than a step moves only P's fraction and not the phase.

Once the settled phase was fixed, the arrival did matter. The 3 to 4 step phase step of the first interval went into the integral word through the acquisition gear, and the word then held the phase a step off for its time constant of about 110 cycles (54 ps at 0.5 us at tt).

The fix is in the logic, in two parts (doc/logic.md). Within half a TDC step of the lock point the alignment flop's reading takes the place of P in the filter, so the loop holds clk_out on the flop's decision instant. After a load from stored codes the integral word is held through the 32 cycles of the gear, and the proportional path alone pulls the arrival's step.

The first version of the fine term took P within half a step at both ends. At ss the FCW 12 level's offset has a fraction of half a step, so P toggled between -1/2 and +1/2, both inside, and the fine term had to pull the phase across two TDC steps through the integral path alone: the relock from FCW 6 to 12 read 34.0 ps at 0.5 us (model bench, ss, standalone at 572b99f). The window is now open at -1/2 (commit 4fc30b1).

The model bench now reads 15.8 ps at tt and 25.1 ps at ss (standalone at 4fc30b1), and 11.4 ps at ff (standalone at 572b99f, the same with the logic of 4fc30b1), worst direction. The worst, ss from FCW 6 to 12, is set by a slow cycle of the FCW 12 level's phase at ss, which the fine term drives through the integral path alone (fine_phase_wander in signoff/pending): with the code delays doubled or halved it reads 34.6 and 33.6 ps.
