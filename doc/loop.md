# Closed loop on transistors

The loop bench (benches/bench_loop.py) judges the closed loop at FCW 12 by the specification's two-run
scheme at every corner. The analog top (spice/caiven_analog.sp) holds the bias mirror, both weight
DACs, the ring, the sampler, the counter, the retiming, the output buffer, the alignment flop and one
kit inverter for each logic output. clk_out carries the 20 fF of the tile clock root. Every logic input
(state, count, clk_ref and align) carries a `logic_input`, the input of the kit's INVx1 with its wire,
ahead of its bridge. The reference enters through a kit inverter driven with 20 ps edges through
100 ohm. The logic runs in ngspice through d_cosim and Icarus.

## Why two runs

The whole loop on transistors takes about 17 CPU seconds a simulated nanosecond on 1,032 devices at
the 3 ps step that the deck needs. A run from a phase error of 5 steps that must then hold 32 cycles in
the lock window needs well over 100 cycles, because the integral path takes about 110 cycles to remove
a preset error. Earlier attempts ran the whole loop for 24 and 48 cycles and took 39 to 51 CPU minutes a
corner without lock at tt (Results). The transistor run therefore starts in lock, from a state that a
settling run of the model has reached on an oscillator fitted from the same deck.

## Band run

The bench first runs the deck open loop, with static code sources in place of the logic, at the
corner and at the loop's own step. Every run of the deck takes a step limit of 3 ps at tt and ss and
2.5 ps at ff, where 3 ps stops with a time step too small 12 ps after a reference fall
(doc/failures/loop_ff_timestep.md). The ring is held, the reference runs, and the ring is released on
the same clk_ref rise and with the same 20 ps edge as in the transistor run, so that the bias has the
same history when the ring starts. The run holds one band at four settings:

| Setting | Integral code | Loads on | Settling, then one reference cycle measured | Gives |
|---|---|---|---|---|
| 1 | 64 | 7 | 1 ns after the release | f(64), the ring's start delay, the buffer delay |
| 2 | 64 | 9 | 0.5 ns | the proportional unit, from settings 1 and 2 |
| 3, 4 | 24, 104 | 7 | 2.5 and 3 ns | f(I) on the parabola through three codes, the code for 3.0 GHz and K there |

Each setting is measured over a whole reference cycle, because the ring runs about 0.4% slower while
fref_s is high than while it is low, and the loop sees the mean (doc/failures/loop_band_run_half_cycle.md).
When 3.0 GHz lies outside the three frequencies, the band moves by the planned 6.4% a band and the
run is repeated. The search starts from band 23 at tt, 30 at ss and 14 at ff. The logic then gets
g_I = 2 MHz / K and g_P = 1 MHz / unit. The unit is taken over the loads that the loop moves near
lock. The ring's frequency still drifts in the first nanoseconds after the release, which the unit
takes in (doc/failures/loop_unit_over_seven_loads.md). The power bench uses the same search.

## Start of every run

Every run of the deck starts from a held state. A 30 ns run of the analog top with the ring held at
the run's first codes, the reference still and the supply ramped over 2 ns settles the bias mirror,
vtop, vfloor and both weights, and its last node voltages start the next run with `uic` on a supply
that is on from the start. vbp starts from an operating point of the bias block, since its filter
still has a time constant near 0.1 us with the bypass closed. d_cosim starts every output at zero until
its first evaluation, so the cosim wrapper takes an output mask that the bench sets to the held codes,
and those bits are bridged inverted. The analog side then starts at the held codes
(doc/failures/loop_presets_start_history.md).

## Settling run

The model (model/) runs the real logic, Verilated, around a DCO whose tuning curve is the band run's
parabola written at every code of its span, with the band run's unit, buffer delay and clk_ref delay.
The sampler, alignment and retime instants and the code delays are the model's typed-in nominal values.
It starts from the band run's presets in the acquisition gear, 6 steps from lock, and runs 400 cycles
(`caiven_model PARAMETERS settle`). It must hold the lock flag over its last 32 cycles. Its mean
integral word over those cycles, with its fraction, is the settled state.

## Transistor run

The logic is preloaded through the override start (PRESET 1) with the settled integral word, the
tracking gear and a full lock count (TRACKING 1), and the R_R fraction at zero. Reset is released at
0.8 ns, the ring on the third clk_ref rise, and the seed four rises later. With an integer FCW the seed
sets R_R from the sampled phase, so the bench places the ring instead: from the band run's start delay,
scaled to the ring's period at the preset code, it predicts the clk_out rises and delays every
reference edge after the release so that a clk_out rise meets the seed's fref_s rise.

The run then holds six samples in lock, from the seed's on. From the next reference edge every edge
comes 5 TDC steps (92.6 ps) later, and ten more samples follow. The bench fails when the ring is not
released, or the seed not taken, on the planned clk_ref rise, or when the lock flag falls.

| Figure | Definition |
|---|---|
| locked | 1 when \|P\| stays within 2 steps over the six samples in lock, P moves by the step within 1.5 steps (no count slip), and over the ten samples after it P comes back by at least one step toward zero |
| phase_error_ps | magnitude of the mean time from each fref_s rise to the next clk_out rise over the six samples in lock |
| model_error_pct | largest difference over the ten samples after the step between the transistor run's and the model's clk_out after fref_s, each taken from its value on the last sample before the step, as a share of the step |
| settle_lock_cycle | cycle of the settling run where the lock flag rose |
| lock_worst_steps, step_jump_steps, step_pull_steps | largest \|P\| in lock, the move of P at the step, and its return over the nine cycles after |
| devices, loop_cpu_seconds, cpu_seconds | kit transistors in the deck, CPU time of the transistor run and of the whole bench |

P is read from the logic's phase_error bus, bridged to the analog side, at each falling clk_ref edge.
The phases come from the clk_out and fref_s waveforms.

The model run for model_agreement starts from the transistor run's codes and settled word, with its
ring placed at the phase that the transistor run shows on the first fref_s rise after the release,
and takes the same step on the same reference edge. The model's sampler instants are typed-in, so its
phase offset is moved, in one extra run, until its P at the seed equals the transistor run's. Each step
response is taken from its own phase on the last sample before the step, so the comparison holds the
proportional path and the latency and leaves out the frequency that each run had before the step.

## Lock point and retiming

The loop locks where the clk_out rise meets fref_s. The retime flop decides ckr on the ckv fall, half
a DCO period away, and the counter steps on ckv falls (doc/tdc_counter.md). The count therefore steps
where n0 rises about 7 steps after fref_s, and the e wrap must sit there. With e read as 7.5 steps past
the n0 phase at the lock point, the bench takes

- EDGE_ROTATE = round(1 + d + 0.32), with d the buffer delay in steps and 0.32 step the 6 ps by which
  a ckv fall may lead fref_s and still decide ckr,
- a phase offset of 18 - d + 7.5 + EDGE_ROTATE steps, wrapped to within half a cycle.

## Results

Every figure is from the schematic, from `signoff sim signoff/caiven.toml loop --corner C` or standalone
runs of `python3 benches/run.py loop --corner C` at the commit named, or from the signoff run of .ci/run
in a fresh clone where it says so.

Two-run scheme with every setting of the band run measured over a whole reference cycle and a 2.5 ps
step limit at ff, signoff sim at 644b9b1:

| Corner | Band, settled I | K, unit | locked | phase_error_ps | model_error_pct | Step: P moved, then back | CPU (bench, transistor run) |
|---|---|---|---|---|---|---|---|
| tt | 23, 73.02 | 2.44, 4.29 MHz | 1 (\|P\| within 1.0) | 11.5 | 4.9 | -6, +3 steps | 1,838 s, 1,328 s |
| ss | 30, 78.50 | 3.73, 9.13 MHz | 1 (\|P\| within 1.44) | 1.8 | 13.6 | -6, +3 steps | 1,684 s, 1,192 s |
| ff | 14, 88.28 | 1.49, 2.55 MHz | 1 (\|P\| within 0.63) | 3.7 | 8.7 | -5, +3 steps | 2,341 s, 1,742 s |
| tt, ss, ff | signoff run of f7a27fc: the same figures | | | | | | 2,010 s, 1,484 s; 1,889 s, 1,371 s; 2,456 s, 1,849 s |

The same bench with 2 ns windows in the band run, whose settings fell on different halves of the
reference cycle (doc/failures/loop_band_run_half_cycle.md):

| Corner | Run | Band, settled I | K, unit | locked | phase_error_ps | model_error_pct | Step: P moved, then back | CPU (bench, transistor run) |
|---|---|---|---|---|---|---|---|---|
| tt | signoff run of 6018bb2 | 23, 72.62 | 2.52, 6.62 MHz | 1 (\|P\| within 1.0) | 1.5 | 9.2 | -4, +2 steps | 1,918 s, 1,509 s |
| ss | signoff run of 6018bb2 | 30, 78.40 | 3.81, 12.19 MHz | 1 (\|P\| within 1.44) | 0.4 | 12.3 | -6, +2 steps | 1,851 s, 1,469 s |
| ff | signoff run of 6018bb2, 3 ps | 14, 87.60 | 1.52, 4.47 MHz | stopped at 83.4 ns | | | | |
| ff | signoff sim at 285d7df, 2.5 ps | 14, 87.26 | 1.53, 4.54 MHz | 0 (\|P\| up to 2.62) | 7.5 | 14.6 | -6, +2 steps | 2,232 s, 1,688 s |

At ff the 2 ns windows put the fit about 0.08% above the ring at the preset code, so clk_out moved
3.8 ps a cycle later against fref_s from the release on, and P left the 2-step window on the sixth
sample in lock. The whole-cycle windows brought that drift to 0.5 ps a cycle at tt, and the unit to
4.29 MHz at tt, near the 4.38 MHz of one switch in the dco bench's deck. The static phase error is
where the placement puts clk_out within the step that P reads as zero, since the loop does not move
while P stays there; at tt that is 11.5 ps early.

Before the held start and the output mask, the transistor ring ran 0.6% (tt) and 1.4% (ss) faster
than the band run's fit at the same codes, the lock flag fell within a few cycles of the seed, and the
runs gave no figure. With the held start and the band run released on the same rise, tt and ss locked
(1 and 1.44 steps in lock, 10.5 and 12.5 ps) on an attempt that took the unit over seven loads, and
the model then differed by 102% and 119% of the step, because its offset was not matched at the seed.

At ff with a 3 ps step limit the transistor run stopped with "Timestep too small" at 83.4 ns of 87.6,
at a reference fall. The same deck ran to its end with a 2.5 ps and a 2 ps limit; Gear integration at
3 ps stopped at 37.3 ns. Every run of the deck at ff now takes 2.5 ps, which costs about a fifth more
CPU.

A band run whose loaded setting stood between two unloaded ones moved the tt preset by 0.6 LSB, and the
transistor run then stood 3 steps off in lock (locked 0, 12.8 ps, model 17.6%, after the benchtime
merge); it was taken back out.

The whole-loop attempts before the two-run scheme:

| Corner | Commit | Band, I | K, unit | locked | phase_error_ps | Devices | CPU (open loop + loop) |
|---|---|---|---|---|---|---|---|
| tt | working state before ed72138 | 21, 62.6 | 6.99, 3.13 MHz | 0 | 106 | 822 | 245 + 1,681 s |
| ff | ed72138 | 14, 59.1 | 2.08, 3.07 MHz | stopped at 65 ns | | 822 | 534 s + stopped |
| tt | fb1f07c | 23, 75.1 | 2.88, 2.96 MHz | 0 (\|P\| up to 2.94 steps) | 20.5 | 1,032 | 265 + 2,199 s |
| ss | fb1f07c | 30, 72.3 | 5.31, 5.35 MHz | 1 (\|P\| within 1.44 steps) | 7.2 | 1,032 | 252 + 2,041 s |
| tt | 0baeaad, signoff run | 23, 64.5 | 3.59, 3.13 MHz | 0 (\|P\| up to 3.06 steps) | 24.7 | 1,032 | 265 + 2,283 s |
| ss | 0baeaad, signoff run | 30, 72.3 | 5.31, 5.35 MHz | 1 (\|P\| within 1.44 steps) | 7.2 | 1,032 | 262 + 2,079 s |
| ff | 0baeaad, signoff run | 14, 74.2 | 2.04, 2.03 MHz | stopped at 45 ns | | 1,032 | 848 s + stopped |

The model shows why those runs stood at about 3 steps. From a 6-step start at the exact preset code,
the acquisition gear carries P through zero to -3 steps, and the tracking gear then holds it there for
about 90 cycles while the integral path bleeds off what the gear stored (`caiven_model nominal step
fcw=12 phase=6 tracking=0`). The lock flag rises at cycle 137 of that run.

## Typical loop of 48 cycles

`make loop` runs the whole loop on transistors at tt for 48 reference cycles (loop_typical bench). It
takes the band run and presets of the loop bench, starts in the acquisition gear from the held state,
and takes a 7-step reference phase step after the seed. At 644b9b1 it started 9 steps from lock and
locked: over the last 16 cycles clk_out ran at 2.99939 GHz (0.020% from 3.0 GHz), \|P\| stayed within
2 steps, and the phase error was 14.4 ps (schematic, standalone run, 1,032 devices). It took 4,142 CPU
seconds, 3,639 s of them for the closed-loop run. doc/lock_tt.png shows P and the time from fref_s to
clk_out in every cycle of that run.

The same target at ed72138, before the corner ring and bias landed, did not lock: P stood at +1.9 to
+2.9 steps over the last 16 cycles and clk_out sat 40 ps after fref_s (3,312 CPU seconds, 822
devices).
