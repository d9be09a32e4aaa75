# Loop run at ff stopped at a reference edge

With the retiming on the ckv fall and the slimmer weight DAC, but before the ring and bias of the
corners landed, the loop run at ff stopped at 65.18 ns with "Timestep too small ... cause unrecorded"
(loop bench, ff, schematic, standalone run of commit ed72138 with 20 ps bridge edges, 3 ps step).
The loop had closed and was pulling in: P went from -9.4 to -5.4 steps over the six cycles before.

A rerun that saved the retime, alignment and reference nodes up to 65.17 ns shows the stop 20 ps
after the fref_s rise, while the samplers and the alignment flop resolve and the retime flop's first
stage follows fref_s. clk_out had risen 85 ps before fref_s and the next ckv fall was 70 ps away, so
no flop faced a tie. ref_in rose in about 6 ps from the 32-fin driver. We did not find the node that
stopped the step.

Not fixed. The dco bench needs 2 ps steps at ff for the same reason, faster edges at ff, and a loop
run at 2 ps would cost about 1.5 times the CPU of the 3 ps run. The loop at ff stays open in
signoff/pending.

The two-run transistor run at ff stopped the same way at 83.4 ns of 87.6, 12 ps after a reference
fall (loop bench, ff, standalone, working state just before 538d3a6). Rerun by hand on the same deck,
it ran to its end with a 2.5 ps and with a 2 ps step limit, and stopped at 37.3 ns with Gear
integration at 3 ps. A smaller step at ff is the likely mend, with the band run at the same step so
that the fit matches; it is not in the bench yet.
