# Closed loop on transistors

The loop bench (benches/bench_loop.py) runs every analog block as transistors with the logic in
ngspice through d_cosim and Icarus. The analog top (spice/caiven_analog.sp) holds the bias mirror, both
weight DACs, the ring, the sampler, the counter, the retiming, the output buffer, the alignment flop
and one kit inverter for each logic output. clk_out carries the 20 fF of the tile clock root. Every
logic input (state, count, clk_ref and align) carries a `logic_input`, the input of the kit's INVx1
with its wire, ahead of its bridge. The reference enters through a kit inverter driven with 20 ps
edges through 100 ohm.

## Presets

The bench finds its own presets at each corner, from open-loop runs of the same deck at the same
step. The logic is replaced by static code sources, and the ring is held for 3 ns. The run then holds
one band at four settings of 3.5 ns each, of which the last 2 ns are measured:

| Setting | Integral code | Loads on | Gives |
|---|---|---|---|
| 1 to 3 | 24, 64, 104 | 7 | f(I), the code for 3.0 GHz on the parabola through the three points, and K there |
| 4 | 64 | 14 | the proportional unit, from settings 2 and 4 |

When 3.0 GHz lies outside the three frequencies, the band moves by the planned 6.4% a band and the
run is repeated. The search starts from band 23 at tt, 30 at ss and 16 at ff. The logic then gets
g_I = 2 MHz / K and g_P = 1 MHz / unit. The same run gives the buffer delay from n0 to clk_out, which
sets EDGE_ROTATE and the phase offset (below). The power bench uses the same search.

## Run

The supply ramps up in 0.5 ns and the run starts from zero with `uic`, except for vbp, vtop and vfloor.
vbp sits behind the bias filter, whose bypass still leaves a time constant near 0.1 us, so these three
start at an operating point of the bias block with both weight DACs at the corner, taken by the bench
before its first run (doc/failures/loop_bias_start.md). Every deck of the bench starts the same way. The logic starts from the
override codes (PRESET 1): it holds the ring until its reset is released at 6 ns, releases it on the
next clk_ref edge, ignores the code latency plus one cycle, and then seeds R_R and closes the loop in
the acquisition gear. From the ninth reference edge on, every reference edge comes 7 TDC steps (32.4
ps) later, a phase step that the loop must follow. The run goes on for 24 reference cycles after the
loop closes, and the last 16 of them are judged. `make loop` runs the same deck for 48 cycles at tt
(benches/bench_loop_typical.py).

| Figure | Definition |
|---|---|
| locked | 1 when P from the logic stays within 2 steps and the clk_out frequency within 0.1% of 12 × 250 MHz over the last 16 cycles |
| phase_error_ps | magnitude of the mean time from each fref_s rise to the next clk_out rise, each wrapped to within half a period, over the last 16 cycles |
| initial_phase_steps | largest \|P\| in the three cycles after the phase step; the bench fails when it is under 5 |
| devices | kit transistors in the expanded deck |
| loop_cpu_seconds, cpu_seconds | CPU time of the closed-loop run, and of the whole bench with its open-loop runs |

P is read from the logic's phase_error bus, bridged to the analog side, at each falling clk_ref edge.
The frequency and the phase come from the clk_out and fref_s waveforms.

## Lock point and retiming

The loop locks where the clk_out rise meets fref_s. The retime flop decides ckr on the ckv fall, half
a DCO period away, and the counter steps on ckv falls (doc/tdc_counter.md). The count therefore steps
where n0 rises about 7 steps after fref_s, and the e wrap must sit there. With e read as 7.5 steps past
the n0 phase at the lock point, the bench takes

- EDGE_ROTATE = round(1 + d + 0.32), with d the buffer delay in steps and 0.32 step the 6 ps by which
  a ckv fall may lead fref_s and still decide ckr,
- a phase offset of 18 - d + 7.5 + EDGE_ROTATE steps, wrapped to within half a cycle.

At tt on the final deck the buffer delay of 27.3 ps (1.47 steps) gives EDGE_ROTATE 3 and an offset of
-9.0 steps (PHASE_OFFSET -191), and at ss 35.6 ps gives EDGE_ROTATE 3 and +8.6 steps (183).

## Scheme per corner

The loop bench runs the whole loop on transistors at every corner, with no behavioural settling
run. With the slimmer weight DACs the deck holds 822 kit transistors (1,149 before), and the
closed-loop run takes about 13 CPU seconds a simulated nanosecond at tt on this machine's shared
cores. With the corner ring the deck holds 1,032, and the bench took 2,464 CPU seconds at tt and 2,293
at ss, over the 30 CPU minutes that the specification allows a corner (listed in signoff/pending as
loop_run_time).

The whole loop fits that budget only for about 24 cycles, and the 48-cycle run below shows that the
integral path needs far longer to take over the preset's frequency error. We therefore expect the
two-run scheme to be needed at every corner: a behavioural settling run of at least 80 cycles fitted
from the same open-loop runs, then the transistor run preloaded with its integral word, tracking gear
and lock count. Its open point is the ring's phase at the transistor run's seed, which the settling
run can not know and which sets the lock point. The scheme is not built.

## Results

Every figure is from the schematic, from standalone runs of `python3 benches/run.py loop --corner C`
at the commit named, or from the signoff run of .ci/run in a fresh clone where it says so. None comes from the model.

| Corner | Commit | Band, I | K, unit | Buffer | locked | phase_error_ps | Devices | CPU (open loop + loop) |
|---|---|---|---|---|---|---|---|---|
| tt | working state before ed72138 | 21, 62.6 | 6.99, 3.13 MHz | 35.1 ps | 0 | 106 | 822 | 245 + 1,681 s |
| ff | ed72138 | 14, 59.1 | 2.08, 3.07 MHz | 21.2 ps | stopped at 65 ns | | 822 | 534 s + stopped |
| tt | fb1f07c | 23, 75.1 | 2.88, 2.96 MHz | 27.3 ps | 0 (\|P\| up to 2.94 steps, f 0.004% off) | 20.5 | 1,032 | 265 + 2,199 s |
| ss | fb1f07c | 30, 72.3 | 5.31, 5.35 MHz | 35.6 ps | 1 (\|P\| within 1.44 steps, f 0.015% off) | 7.2 | 1,032 | 252 + 2,041 s |
| tt | 0baeaad, signoff run | 23, 64.5 | 3.59, 3.13 MHz | | 0 (\|P\| up to 3.06 steps, f 0.044% off) | 24.7 | 1,032 | 265 + 2,283 s |
| ss | 0baeaad, signoff run | 30, 72.3 | 5.31, 5.35 MHz | | 1 (\|P\| within 1.44 steps, f 0.015% off) | 7.2 | 1,032 | 262 + 2,079 s |
| ff | 0baeaad, signoff run | 14, 74.2 | 2.04, 2.03 MHz | | stopped at 45 ns | | 1,032 | 848 s + stopped |

The first tt run, on an uncommitted state just before ed72138, took its presets from open-loop runs that began 2 ns after power-up, while vtop and
vfloor were still settling with a 2 ns time constant. Its f(I) was off by several percent, so the loop
closed far from its code, held P near -9 steps with the proportional path at its limit, and the run
ended 106 ps from the reference without lock. The open-loop runs now start from the bias operating
point. The ff run at the same commit stopped at a reference edge (doc/failures/loop_ff_timestep.md),
and on the final deck the ff run stopped the same way at 45 ns in the signoff run of 0baeaad.

## Typical loop of 48 cycles

`make loop` ran the 48-cycle loop at tt on commit ed72138, before the corner ring and bias landed
(loop_typical bench, schematic). It took 3,312 CPU seconds (264 s of open-loop runs, 3,048 s for
225 ns of closed loop, 822 devices).

| Figure | Value |
|---|---|
| P after the seed and the phase step | -3.1, then -9.1 steps |
| locked | 0: P held at +1.9 to +2.9 steps over the last 16 cycles |
| frequency over the last 16 cycles | 2.99926 GHz, 0.025% from 12 × 250 MHz |
| phase_error_ps | 40 (clk_out after fref_s) |

doc/lock_tt.png shows P and the time from fref_s to clk_out in every cycle of that run. clk_out moved
from 165 ps ahead of fref_s through the reference edge to 30 to 46 ps after it, and the run went on
through that point for 30 cycles without a stop, where the earlier retiming on the ckv rise had
stopped the run (doc/failures/lock_point_at_retime.md).

The loop did not lock because P stood near +2.9 steps. The preset integral code is taken from
open-loop runs, and any error in it is held by the proportional path as a standing P until the
integral path takes it over, which needs about 110 cycles at these gains. With P at zero, clk_out
would sit about 14 ps ahead of fref_s here (40 ps less 2.9 steps of 18.5 ps), so the offset from the
buffer delay is near the mark, while the integral preset is not. A run of 24 or 48 cycles can meet the
lock window only when the preset frequency is within about 0.05% (about 1.5 MHz), and the two-run
scheme's settling run of at least 80 cycles is the way to hand the transistor run a settled integral
word.
