# Replay search found two decision instants for one transition

The first replay search ran its rising and falling probes back to back, so a flop started each probe from whatever the last probe or the operating point had left in its hold latch. Leads of the same transition came out up to 0.8 ps apart between searches that differed only in the order of their probes or in the time step (tdc bench deck, tt, seed 1, 2-fin sampler, schematic). A .nodeset on the latch outputs did not hold through the operating point.

Cause: the NAND hold latch takes sa and sb straight into its gates, and which gate loads which side depends on the state that q holds. The threshold therefore moves with the previous decision, by about 13 mV at 0.52 V of common mode (doc/tdc_counter.md), which is 0.7 ps at the ring's slope.

Fix: each probe follows a preset edge far past a crossing, which leaves every flop in the state before the transition it probes, as a phase moving slowly through the transition leaves it. The bench fails if a preset edge leaves any other state. The hysteresis itself stays in the sampler and is listed among the open problems of the TDC note.
