# The tdc bench's search in the live ring took over an hour a corner

The first tdc bench found each decision instant by moving fref_s edges across the live ring, one transition for each edge. Each search run took about 100 CPU seconds, and the kicks of earlier edges moved the ring so that only some edges landed where they were aimed. Seed 1 needed 8 runs (about 11 CPU minutes) and seed 2 had 4 of its 18 brackets still open after 10 (tt, commit f5d2204). Its seeds also ran from 2.84 to 3.17 GHz at one set of codes.

Cause: a live ring can be probed only where its edges happen to be, and every probe disturbs the next. Mismatch moves the ring's frequency by several percent.

Fix: one ring run for each seed gives the crossings, and the samplers are searched on replays of that run's record, where every flop has its own sources and searches its two transitions at the same time (doc/tdc_counter.md). Each seed is tuned to within 1% of 3.0 GHz in I, and in band where I runs out. The bench now takes about 10 CPU minutes a corner.
