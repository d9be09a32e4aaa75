# Open-loop presets that missed the closed loop by up to 1.4%

The first two-run attempts took f(I) from a band run that released the ring 3 ns into the run, while the
transistor run released it at 9 ns. At ss the transistor ring ran at 3.042 GHz before the seed, where
the fit put 3.0 GHz (loop bench, ss, standalone, first two-run attempt), and at tt 0.6% fast on a
later attempt. P left the lock window within two cycles of the seed and the lock flag fell.

Two effects added up. The weights, vtop and vfloor recover from the start of every run with a tail of
several nanoseconds, so a ring released at 3 ns and one released at 9 ns run from different bias
points. And the loop run's codes come from d_cosim, which starts every output at zero until its first
evaluation a few picoseconds in. Its inverted codes then read all ones for about 30 ps, which pulled
vtop from 0.618 to 0.50 V and vfloor from 0.468 to 0.32 V, and they had not recovered by the release.
A full operating point of the deck, with or without node sets from a held run, did not converge.

Every run of the loop deck now starts from the same held state: a 30 ns run of the analog top with the
ring held at the run's first codes, the reference still and the supply ramped over 2 ns, whose last
node voltages start the next run with `uic` on a supply that is on from the start. The band run
releases the ring on the same clk_ref rise as the transistor run. The cosim wrapper takes an output
mask that the bench sets to the held codes, and those bits are bridged inverted, so the analog side
starts at the held codes. With the first two changes the transistor ring ran within 0.01% of the fit
before the seed at tt and ss.
