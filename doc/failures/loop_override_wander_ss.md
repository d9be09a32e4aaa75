# Static phase error at ss still drifting after fifteen samples

With the deck started on the model's plan and the proportional unit measured on a settled ring, the loop
bench at ss still fails its drift bound. At 5dba4d2 the deck read -7.2, -5.0, -5.9 and -3.2 ps over
samples 8 to 11 in lock and -0.7, -1.7, +1.0 and +3.4 ps over samples 12 to 15, a drift of 5.8 ps against
the 3 ps bound, while P stood at -0.94 steps until sample 13 and then at +0.06 (signoff sim loop at ss,
schematic). The mean of those samples was -2.4 ps. tt drifted 0.2 ps over the same samples.

## Cause

The transistor run is an override start, which runs without the alignment flop's fine term. Inside the
TDC step around the lock point P holds one value, so the integral path keeps integrating that value and
clk_out creeps across the step until P flips, a slow limit cycle. The model from the same start crept
too, by 2.8 ps over the same samples. At ss the step is 18.5 ps and the deck crept about 1.2 ps a cycle,
so eight samples can not hold a settled mean there. The run at 873b519, with its samples judged three
cycles earlier, read 8.2 ps for the same reason mixed with the settling from the seed.

## Fix

Not done. Either the run holds enough samples to span a whole limit cycle at ss (several tens of
cycles, at about 25 CPU seconds a cycle), or the transistor run starts with the fine term, which the
logic's override start does not offer.

## Attempts

1. Eleven samples in lock after the open ones (873b519): 8.2 ps at ss, with the settling from the seed in it.
2. Fifteen samples, the last eight judged (5dba4d2, the rvt/slvt buffer): 5.8 ps of drift, mean -2.4 ps.
3. The same bench with the lvt buffer and the drift carry in the logic (afd1e22): 7.6 ps of drift at ss, while tt and ff read 2.6 and 0.8 ps with 0.6 and 0.9 ps of drift (signoff sim loop, schematic). With the ring and TDC wire loads doubled the ss run drifts over the bound as well (`make wire-study`).

The bench now leaves phase_error_ps out where the drift bound fails, so lock (1 at every corner) and model_agreement (10.9, 16.8 and 4.7% at tt, ss and ff at afd1e22) are still judged there.
