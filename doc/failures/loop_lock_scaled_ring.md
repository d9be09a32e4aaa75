# Transistor loop preset half a DCO period from its lock point

The loop bench stopped with "the lock flag fell during the transistor run" at tt and ss once the ring was
scaled by three, the static out_buffer replaced the latch, and the alignment and count-slip fixes were in
(`signoff sim loop` at a59433a, schematic). The same bench locked at tt and ss at 6c669a3, before those
changes (10.5 and 10.0 ps).

P read from the deck's logic after each clk_ref rise:

| Corner | P in lock, from the seed (steps) | After the 5-step reference step |
|---|---|---|
| tt | +7.25 from the seed, lock lost after four samples | |
| ss | -1.94 for eight samples | -7.94, pulled in by about one step every three cycles, lock lost three samples after the step |

## Cause

The bench presets the deck's PHASE_OFFSET from the model's aligned start, which searches the override
offsets for the one whose lock point comes nearest the cold start's (clk_out 1.9 ps before fref_s at tt).
It judged each offset by the plain mean of clk_out after fref_s over a window, each phase wrapped to within
half a DCO period of zero. An offset whose lock point lies half a period away gives phases of about -168
and +162 ps in turn, whose mean reads a few ps, so the search took offset +1.73 steps ("holds +3.85 ps")
at tt. From the deck's own start, the model with that offset reads P = +8.25 at the seed, within a step of
the transistors' +7.25, and the loop then pulls clk_out towards -168 ps, as the deck did. The logic, the
ring and the buffer were not at fault: the logic from before both fixes read the same P sample for sample
(signoff sim at a59433a with rtl/ from 8524501).

## Fix

The model's window now takes its mean and spread across the wrap (each phase within half a period of the
first, `wrapped_mean` in model/analysis.cpp, with its cases in tests/model/test_model.cpp), and the search
compares lock points by their wrapped difference. On the tt band run of a59433a the search now takes
offset -8.02 steps, which holds +4.39 ps, and the model from the deck's start reads P = 0 at the seed and
pulls the 5-step reference step in (caiven_model at 905f728, hand run on the bench's parameter file).

## Second cause at ss, and its fix

With the offset right, ss still lost lock after the reference step (P at -1.94 steps for eight samples, then
-7.94, beyond the 6-step loss window for four cycles). The deck's ring ran 0.1% faster than the model's at
the preset word, so the proportional path's one unit only held the drift to a picosecond a cycle. The band
run fits a parabola through codes 24, 64 and 104, and f(I) sits up to 0.13% above it near 3.0 GHz, where
the weight DACs' steps also differ from code to code (8.1 MHz from 51 to 52, 4.7 MHz from 52 to 53, hand
run of the band run's deck at 905f728). The loop bench now runs the parabola's target code and the codes
either side of it, and the model's table carries their residual against the parabola.

At 6cde7b5 (`signoff sim loop`, schematic) the loop holds lock through the step at every corner:

| Corner | static_phase_error (ps) | model_agreement (%) | P in lock (steps) | Transistor run (CPU s) |
|---|---|---|---|---|
| tt | 16.4 | 8.5 | -2 to 0 | 1,194 |
| ss | 17.8 | 75.3 (open) | -1.94 | 1,059 |
| ff | 5.3 | 4.2 | within 0.06 | 1,441 |

The deck is still placed 17 to 24 ps earlier than planned at tt and ss, so the eight samples in lock start a
step off and drift towards the lock point (11.3 and 9.8 ps between the halves). The model, started from the
deck's measured phase, puts clk_out within 4 ps of the transistors at the seed at tt, so its run from the
release could place the deck. That is not done yet.
