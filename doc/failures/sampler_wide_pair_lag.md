# Sampler with 8-fin pairs still decided 4.8 ps later at the low crossings

Widening the pair from 2 to 8 fins a side, with a 16-fin tail, filled the 16 fins of sampler gate that a ring node has room for. It brought both decisions closer to the fref_s rise, 0.2 ps after it at the high crossings and 5.1 ps at the low ones (tdc bench, tt, commit cdece4a, schematic, mean over seeds 1 to 8), but left 4.8 ps between them. The DNL came to 0.700 (seed 8) and 0.479 without mismatch, against 0.3.

Cause: a wider pair speeds up both decisions by about the same ratio, so the difference shrinks only in proportion. To even out the ring's alternate steps the low crossings must be read about 1 to 2 ps earlier than the high ones, which no symmetric NMOS pair does.

Fix: a pair skewed 12:4 inside the same 16 fins, whose offset is large in strong inversion and small near threshold, brought the high-crossing decision forward by about 4 ps and the DNL at tt to 0.321. It is not in the product (doc/failures/sampler_skewed_pair_timestep.md).
