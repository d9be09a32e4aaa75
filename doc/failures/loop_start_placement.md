# Transistor loop started up to 24 ps from its planned phase

The loop bench placed the transistor deck so that clk_out would come at the model's override lock
point after the seed's fref_s rise. In the CI run of ece42a6 the deck landed 16.9, 24.3 and 10.7 ps
early at tt, ss and ff and moved 11.3, 9.8 and 2.8 ps over the eight samples then judged, so the static
phase error was part placement and part lock point. At ss, 7002b45 repeated it: planned -2.8 ps, first
sample -27.1 ps, then -25.0, -22.8, -16.0 ... -9.5 ps (signoff sim loop, schematic).

## Cause

The placement predicted the deck's clk_out rises from the band run. A hand run of the ss deck of 7002b45
up to the seed showed three errors, all early:

- ring_en_b fell 13.1 ps after the clk_ref rise, against the 21 ps bridge delay that the placement took
  (7.9 ps).
- The ring's start delay, scaled from the band run's start at code 64, was about 11 ps longer than the
  deck's start at code 51.
- The ring speeds up after the release. Over cycles two and three after it the deck's ring ran about
  0.12% faster than over the first, where the codes near the preset were measured, which added another
  10 ps by the seed.

A start placed on the lock point at the seed is not settled either. The ring runs on the preset word's
integer code until the seed's codes reach it, four samples later. At ss the model moved 8.1 ps a cycle
there, on the f(51) measured in the first cycle, and the deck 2.1 ps a cycle, on the faster ring.

## Fix

The open-loop runs measure their first setting from 9 ns after the release. The model's override start,
from the cold start's codes and offset, is run from 72 phases a quarter step apart, and the start whose
samples after the open ones stay nearest its lock point is the plan. The deck is placed on that plan
by a run of itself up to the seed, which holds the bridge, the start and the speed-up. The static phase
error is judged over the samples after the open ones, and a run whose judged samples drift by more
than 3 ps fails.

At 873b519 and 5dba4d2 every deck landed within 1 ps of its plan (signoff sim loop, schematic). tt
then held -8.0 ps with 0.2 ps of drift and ff +4.8 ps with 0.8 ps, over the last eight of fifteen
samples in lock. ss still drifts 5.8 ps there (doc/failures/loop_override_wander_ss.md).
