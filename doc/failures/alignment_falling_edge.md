# Phase alignment stopped on the falling edge of clk_out

In the model's level-switching run on the tt parameter file of a model bench run (core at EDGE_ROTATE 3, the bench's rotation at tt), the relock read 134.0 ps against the limit of 30 ps. Every change into level 7 (FCW 12) in start 4 read +132.6 to +134.0 ps at 0.5 us, and the other 15 starts stayed within 4.1 ps.

## Cause

Phase alignment starts at offset 0 and accepts a window that reads between 3/8 and 5/8 ones. In start 4 the falling edge of clk_out lay on fref_s at offset 0, so the first window of level 7 read 37 ones of 63 and the sequencer stored offset 0. Every other start stored 209 to 215 units on the rising edge. The search steps only ever lead towards a rising edge, since ones turn into zeros there as the offset grows, and away from a falling edge. The centred test was the one way to end on the wrong edge, and it could only do so on the first window.

## Fix

A centred window now ends alignment only after at least one offset step (rtl/sequencer.sv). A step of 64 units is shorter than the high or low time of clk_out at every FCW, so once the search has stepped, a centred window lies on a rising edge. A first window that happens to be centred on the rising edge costs a few more windows, about 190 cycles each.

The Verilator sequencer test has a case that puts the falling edge on fref_s at offset 0, at FCW 12 and at FCW 6. The first run finds where clk_out sits in the first window, and the second moves the buffer delay so that the falling edge is there. The old sequencer stores offset 0 in both and leaves clk_out 152.2 ps and 306.9 ps off the reference edge (rotate 0). The new one stores -188 and 384 units and ends within 1.3 ps.

## Results

`caiven_model levels` with 16 starts (model, worst pair, logic of 1ea2633 before and ae088b6 after):

| Parameter file, core rotation | Before | After |
|---|---|---|
| tt bench file, 3 | 134.0 ps (FCW 7 to 12), -0.0148% | -4.1 ps (FCW 12 to 8), -0.0148% |
| tt bench file, 4 | -3.9 ps, -0.0161% | unchanged |
| tt bench file, 12 | no lock at level 5 | no lock at level 5 |
| committed ss file, 3 and 4 | no lock at level 4 | no lock at level 4 |
| committed ss file, 12 | 19.1 ps, -0.0181% | unchanged |

The runs that found no lock are the subject of doc/failures/count_slip_away_from_wrap.md.
