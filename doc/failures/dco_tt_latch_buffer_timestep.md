# dco bench at tt: band 0 stops with the latch buffer

The dco bench at tt stops in its first band run (band 0, I = 0) with "Timestep too small" at 143.6 ps, with trouble at node cap0, under its 8 ps step limit. It stops at exactly the same instant at wire_scale 1 and 2 (signoff sim of the dco bench at tt, commits 28a3780 and d43fe64, schematic, about 107 s CPU each up to the abort), so band_low, band_high and band_overlap have no figure at tt.

The latch out_buffer of 15dbd6e is the most likely cause. That commit ran no bench. The same deck (wire_scale 1) ran through in two variants, at 38 s of CPU each:

- with the inverter-chain out_buffer and the ring dummies of 9666891 in place of the latch buffer, at the 8 ps limit, and
- with the latch buffer as it stands, at a 4 ps limit.

The fix is not made here. Either the bench takes a 4 ps limit at tt, as ff already does, at about twice the CPU of its band runs, or the node of the latch buffer that stiffens the run is found and eased. The dco bench must then run again at every corner, because ss also runs at 8 ps and was not tried.

The latch buffer was then replaced by a static inverter chain, and the band 0, I = 0 deck ran at 8 ps (doc/failures/latch_buffer_timestep.md).
