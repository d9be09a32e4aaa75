# TDC steps over 0.3 LSB on the scaled ring

The tdc bench gives a worst DNL of 0.918 at tt (seed 2), 0.922 at ss (seed 5) and 0.851 at ff (seed 2) on the ring scaled by three, against 0.3 (CI run of ece42a6, schematic). On the first ring it gave 0.996 at tt (seed 8), 0.892 at ss (seed 1) and 0.963 at ff (seed 8) (signoff sim at b171c89).

## Cause

The product's 2-fin StrongARM sampler decides 14.9 ps after fref_s at the ring's low crossings (near 0.30 V) and 5.5 ps after it at the high ones, which doubles the ring's alternate steps (doc/failures/sampler_common_mode_lag.md). The ring's crossings alone reach 0.403 at tt, 0.320 at ss and 0.385 at ff under mismatch (b171c89), and a skew that evens out the steps at tt overshoots at ss. The decision instants come from each seed's ring record replayed into the samplers, without their kickback onto the ring (doc/tdc_counter.md).

## Attempts

1. The 2-fin sampler of the product: 0.996 at tt (seed 8, 0dbbdae).
2. 8-fin pairs: 0.700 at tt (seed 8, cdece4a).
3. A pair skewed 12:4: 0.321 at tt (seed 8, a4ac29b), 0.558 at ss (seed 6, 9f7a63f) and 0.421 at ff (seed 8, ca7cf1b). It is not in the product, because the power bench's deck stops with a time step too small at tt with it (doc/failures/sampler_skewed_pair_timestep.md).

## Fix

None yet. The row needs less mismatch in the ring's crossing times and a decision instant that holds over the corners, for example a double-tail sampler with NMOS and PMOS pre-amplifier pairs.
