# Short hold before the ring's release

Both runs of the loop deck hold the ring for 9 ns before the release on the third clk_ref rise, which
costs about 150 CPU seconds a run. We tried bringing the first two reference edges 1 ns apart from
0.4 ns on, with reset released at 0.2 ns, so that the ring started at 2.44 ns, in the band run and the
transistor run alike. The logic only counts those edges while the ring is held.

The band run at tt then read a unit of -5.0 MHz: the setting with two more loads ran faster than the
one before it (2.9644 against 2.9544 GHz at I = 64). The ring ran at 2.885 GHz over the first
nanosecond after the release and reached 2.96 to 2.97 GHz only two to three nanoseconds later. The
first setting's window opens 1 ns after the release and took in 2.926 GHz over its first nanosecond,
so it read low by more than the 0.3% that two loads are worth (loop bench, tt, signoff sim at 1788595,
schematic). With the 9 ns hold the unit read 4.29 MHz, near the dco bench's single switch. The start from the held state
therefore still settles for several nanoseconds after the deck begins, and the long hold hides that.

A hand run of the loop deck from the same held state at tt, with the ring held throughout and the codes
from static sources, shows the cause. The held-state run, at its 20 ps step, ends with n0 at 0.508 V
and n4 at 0.482 V. At the loop deck's 3 ps step both go to 0.698 V within the first nanosecond, and the
bias dips with them: vtop from 0.619 to 0.567 V, vfloor from 0.468 to 0.374 V and both weights by
about 90 mV. They come back over about 6 ns (0.617, 0.466, 0.541 and 0.539 V at 6 ns), so with the
9 ns hold the ring starts on a settled bias.

The hold is back at 9 ns, and the loop bench now fails on a unit or K that is not positive. A
held-state run that ends with the ring nodes where the loop deck's step puts them (a finer step over its
last nanoseconds, for example) should let the hold shrink. That run costs about 1 CPU second a
nanosecond against the loop deck's 17.
