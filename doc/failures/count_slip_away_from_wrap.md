# Count slip away from the e wrap kept a level out of lock

On the committed ss parameter file, with the core built at EDGE_ROTATE 3 or 4 (4 is what the model bench takes at ss from that file's buffer delay), the model's level-switching run stopped in its setup with "no lock at level 4". Level 4 (FCW 10) was calibrated onto band 27 four times and timed out of LOCK_WAIT each time. A cold start at FCW 11 on the same core ended in `cal_fail`. The tt parameter file of a model bench run failed the same way at level 5 (FCW 11) with a core at rotation 12. At rotation 12 the ss file ran.

## Cause

The phase detector took count slips out of R_V only within three steps of the e wrap, and EDGE_ROTATE was expected to put the wrap on the point where the count picks up its DCO edge. In the cold start at FCW 11 (ss file, rotation 4) the count stepped at a rotated e of 7, well outside that window. Each time the phase crossed that point P jumped by a whole cycle. The loop then had to slew a cycle back and crossed the point again, so P swung between +144 and -176 sixteenths and never settled. The band and gains were right.

Where the count steps against e depends on the buffer delay and on the retime instant, and in steps it also moves with the FCW. A single rotation can therefore only match one corner and a part of the FCW range. The committed ss file keeps its retime instant as a fixed time (an older bench format), which moves the point by about 2.8 steps from FCW 6 to 12, and the bench's rotation assumes the newer format.

## Fix

The increment is now corrected against the prediction by whole cycles at every e, not only near the wrap (rtl/phase_detector.sv). The prediction is the previous increment, or the new FCW's on a switch. In closed loop the increment moves by a step or two from one cycle to the next, jitter included, so a difference of half a cycle or more can only come from the count. A step of more than 9 steps in one cycle is aliased to the other sign, as it already was near the wrap, and a whole DCO cycle of phase does not matter to clk_out. EDGE_ROTATE now only moves the lock point at offset 0, which alignment moves again.

Tests that keep the case:

- The count slip test holds every slip back seven steps from the wrap (rotation 12, e word for 17). The old detector let 288 sixteenths through.
- The Verilator sequencer test has cold starts at FCW 12 (x3, and x1 on the slow ring) with the count stepping 7 steps either side of the rotated wrap. With the old detector both -7 cases end in `cal_fail` (rotation 12).

The fcw test read the advance of R_R from P with the ring frozen, which the correction now hides, so it reads R_R inside the phase detector. The sequencer test's level changes used to report how many fell inside the wrap window. They now report how many fell within three steps of the wrap.

The transistor loop bench was not run with this logic (no ngspice here).

## Results

`caiven_model levels` with 16 starts (model, worst pair, logic of ae088b6 before and 8a3dfa0 after):

| Parameter file, core rotation | Before | After, phase | After, frequency |
|---|---|---|---|
| tt bench file, 3 | -4.1 ps, -0.0148% | -4.1 ps (FCW 12 to 8) | -0.0148% (FCW 11 to 8) |
| tt bench file, 4 | -3.9 ps, -0.0161% | -3.9 ps (FCW 12 to 8) | -0.0161% (FCW 12 to 10) |
| tt bench file, 12 | no lock at level 5 | -4.3 ps (FCW 9 to 11) | +0.0170% (FCW 12 to 8) |
| committed ss file, 3 | no lock at level 4 | 19.2 ps (FCW 6 to 8) | -0.0183% (FCW 11 to 9) |
| committed ss file, 4 | no lock at level 4 | 18.9 ps (FCW 12 to 9) | +0.0191% (FCW 7 to 6) |
| committed ss file, 12 | 19.1 ps, -0.0181% | 19.1 ps (FCW 6 to 9) | -0.0181% (FCW 10 to 9) |

Every run now sets up all eight levels and completes its 896 switches. The ring step case still ends in `cal_fail` on the tt file, on the flat band 12 (doc/failures/level_step_flat_band.md), and on the ss file it locks again after 20.0, 27.1 and 21.8 us at rotations 3, 4 and 12. The stale level after a drift reads -149.6 to -151.1 ps on the ss file at every rotation, as before (doc/failures/level_drift_stale.md).
