# Transistor loop off its lock point with the scaled ring and the static buffer

The loop bench stopped with "the lock flag fell during the transistor run" at tt and ss once the ring was
scaled by three, the static out_buffer replaced the latch, and the alignment and count-slip fixes were in
(`signoff sim loop` at a59433a, schematic). The same bench locked at tt and ss at 6c669a3, before those
changes (10.5 and 10.0 ps).

P read from the deck's logic after each clk_ref rise:

| Corner | P in lock, from the seed (steps) | After the 5-step reference step |
|---|---|---|
| tt | +7.25 from the seed, lock lost after four samples | |
| ss | -1.94 for eight samples | -7.94, pulled in by about one step every three cycles, lock lost three samples after the step |

The model's cold start in the same runs locked 1.9 ps (tt) and 0.3 ps (ss) from fref_s, and the bench placed
clk_out within 4.4 ps of the seed's fref_s rise, so the deck's logic reads the phase several steps away from
where the model puts the lock point. The bench's phase offset formula carries typed-in tt constants of the first ring
(E_TO_N0_STEPS and RETIME_LEAD in benches/bench_loop.py, review finding B5), and the scaled ring and the new
buffer move the instants behind them. That is the first suspect. It is not confirmed.

Not fixed. We reran the loop bench at tt on the same circuits and bench with the logic from before both
fixes, before the count-slip fix alone and before the alignment fix alone (signoff sim at a59433a with
rtl/ or one file of it from 8524501). All three read the same P, sample for sample (+7.25 steps from the
seed, lock lost after four samples), so the logic fixes are not the cause. The cause lies in the scaled
ring, the static buffer or the bench's placement of the deck.
