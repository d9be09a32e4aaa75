# Relock phase set by where the level sat in its TDC step

The model bench's relock from FCW 12 to 6 read 59.2 ps at tt and 50.4 ps at ff at 0.5 us, against 30 ps (model bench, signoff run of 0baeaad). The miss was put down to the codes' arrival after the fref_s edge, but a run that separates the two says otherwise. `caiven_model relock-parts` on the same block runs reads the new level's settled phase before the request, and it was already 57.1 ps at tt and 48.9 ps at ff. With the codes arriving on the fref_s edge from the request on, the first compared P fell from -4.06 to -0.06 steps, yet the figure at 0.5 us stayed at 58.2 ps (tt) and 49.8 ps (ff).

The cause was the TDC step. At FCW 6 a step is 37 ps, and up to 57 ps in the model with the samplers' rising and falling decisions. Inside a step P does not change, and its fraction is only the fraction of the level's offset. A fraction of -1/16 step drives the integral path slowly until the phase reaches the edge of the step, so after alignment left clk_out at 15 ps the phase walked to 58 ps in about 130 cycles and stayed there. With a fraction of zero it drifts at the integral word's residual error instead (15 ps to 49 ps in 1500 cycles at tt). Phase alignment could not help, because an offset change smaller than a step moves only P's fraction and not the phase.

Once the settled phase was fixed, the arrival did matter. The 3 to 4 step phase step of the first interval went into the integral word through the acquisition gear, and the word then held the phase a step off for its time constant of about 110 cycles (54 ps at 0.5 us at tt).

The fix is in the logic, in two parts (doc/logic.md). Within half a TDC step of the lock point the alignment flop's reading takes the place of P in the filter, so the loop holds clk_out on the flop's decision instant. After a load from stored codes the integral word is held through the 32 cycles of the gear, and the proportional path alone pulls the arrival's step. On the same block runs the relock reads 13.2 and 14.8 ps at tt, 19.9 and 17.9 ps at ss and 10.7 and 11.3 ps at ff (6 to 12 and 12 to 6, `caiven_model relock-parts` at commit 724eb32 on the parameter files of the signoff run of 0baeaad). With every code delay doubled or halved it stays within 8 to 20 ps.
