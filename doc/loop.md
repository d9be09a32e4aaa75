# Closed loop on transistors

The loop bench (benches/bench_loop.py) judges the closed loop at FCW 12 by the specification's two-run
scheme at every corner. The analog top (spice/caiven_analog.sp) holds the bias mirror, both weight
DACs, the ring, the sampler, the counter, the retiming, the output buffer, the alignment path and one
kit inverter for each logic output. clk_out carries the 20 fF of the tile clock root. Every logic input
(state, count, clk_ref and align) carries a `logic_input`, the input of the kit's INVx1 with its wire,
ahead of its bridge. The reference enters through a kit inverter driven with 20 ps edges through
100 ohm. The logic runs in ngspice through d_cosim and Icarus.

## Why two runs

The whole loop on transistors takes about 17 CPU seconds a simulated nanosecond on 1,032 devices at
the 3 ps step that the deck needs. A run from a phase error of 5 steps that must then hold 32 cycles in
the lock window needs well over 100 cycles, because the integral path takes about 110 cycles to remove
a preset error, and a cold start takes over 65,000 cycles. Earlier attempts ran the whole loop for 24
and 48 cycles and took 39 to 51 CPU minutes a corner without lock at tt (Results). The transistor run
therefore starts in lock, from the state that the model's own cold start reaches, phase alignment
included, on an oscillator fitted from the same deck and with the decision instants measured at the
corner.

## Band run

The bench first runs the deck open loop, with static code sources in place of the logic, at the
corner and at the loop's own step. Every run of the deck takes a step limit of 3 ps at tt and ss and
2.5 ps at ff, where 3 ps stops with a time step too small 12 ps after a reference fall
(doc/failures/loop_ff_timestep.md). The ring is held, the reference runs, and the ring is released on
the same clk_ref rise and with the same 20 ps edge as in the transistor run, so that the bias has the
same history when the ring starts. The ring is released at 9.04 ns. A shorter hold left the ring
speeding up over the first settings' windows (doc/failures/loop_short_hold.md). The ring still speeds up
by about 0.15% over the first three reference cycles after the release, so the first setting is measured
from 9 ns on, where the transistor run's ring stands before the seed (doc/failures/loop_start_placement.md).
The run holds one band at four settings:

| Setting | Integral code | Loads on | Settling, then one reference cycle measured | Gives |
|---|---|---|---|---|
| 1 | 64 | 7 | 9 ns after the release | f(64), the buffer delay |
| 2 | 64 | 9 | 0.5 ns | the proportional unit, from settings 1 and 2 |
| 3, 4 | 24, 104 | 7 | 2.5 and 3 ns | f(I) on the parabola through three codes, the code for 3.0 GHz and K there |

Each setting is measured over a whole reference cycle, because the ring runs about 0.4% slower while
fref_s is high than while it is low, and the loop sees the mean (doc/failures/loop_band_run_half_cycle.md).
When 3.0 GHz lies outside the three frequencies, the band moves by the planned 6.4% a band and the
run is repeated. The search starts from band 23 at tt, 30 at ss and 14 at ff. The logic then gets
g_I = 2 MHz / K and g_P = 1 MHz / unit. The unit is taken over the loads that the loop moves near
lock. The ring's frequency still drifts in the first nanoseconds after the release, which the unit
takes in (doc/failures/loop_unit_over_seven_loads.md). The power bench searches its own code from the held ring's operating point (doc/ring.md).

A second open-loop run holds the code nearest the parabola's 3.0 GHz point and the codes either side of
it, from a held point at the lowest of them, each measured over a reference cycle after 9 ns (the first)
or 1.5 ns. On the scaled ring f(I) sits up to 0.15% above the parabola there, and the weight DACs' steps
differ from code to code (8.1 MHz from 51 to 52 and 4.7 MHz from 52 to 53 at ss), which had left the deck
0.1% faster than the model at the preset (doc/failures/loop_lock_scaled_ring.md). The model's table carries
the residual of these codes against the parabola, taken linearly to the search codes either side.

## Start of every run

Every run of the deck starts from a held state. A 30 ns run of the analog top with the ring held at
the run's first codes, the reference still and the supply ramped over 2 ns settles the bias mirror,
vtop, vfloor and both weights, and its last node voltages start the next run with `uic` on a supply
that is on from the start. vbp starts from an operating point of the bias block, since its filter
still has a time constant near 0.1 us with the bypass closed. d_cosim starts every output at zero until
its first evaluation, so the cosim wrapper takes an output mask that the bench sets to the held codes,
and those bits are bridged inverted. The analog side then starts at the held codes
(doc/failures/loop_presets_start_history.md).

## Decision instants

The bench then measures, at the settled band and code, the instants that the model needs. The
sampler's eighteen decisions come from the model bench's geometry and decision runs
(benches/bench_model.py), one deck at a time. The alignment instant comes from the analog top's own
alignment path, matched delay included (Lock point and alignment): a run of the path with fref_s from
the real ref_retime under the sampler's clock loads and clk_out from the real out_buffer, bisected in
eight runs on the clk_out rise until the decision flips.

The retime instant is the earliest clk_out rise, from the fref_s rise, whose count ckr still takes. ckr
is decided by the first ckv fall that sees fref_s high, so that rise comes about half a DCO period
before fref_s. The bench searches it over 60 ps either side of that point, with the real ref_retime,
out_buffer and the counter's and sampler's clock loads, in eight halvings after a check of both ends.
The model bench's own search spans 60 ps around fref_s and stops on its bound
(doc/failures/loop_model_retime_search.md).

## Cold start of the model

The model (model/) runs the real logic, Verilated with the deck's own EDGE_ROTATE, around a DCO whose tuning curve is the band run's
parabola written at every code of its span, with the band run's unit, buffer delay and clk_ref delay
and the measured instants. Band search needs every band, so the other bands take the settled band's
curve scaled by the band table's typical ratios, and the bench fails unless the search ends in the
band run's band at range x1. `caiven_model PARAMETERS aligned` makes the product's cold start (bias
wait, band search, both gain normalisations, lock and phase alignment), runs 12,000 cycles more, and
takes the mean integral word and the mean time from fref_s to clk_out over the last 256 cycles.

The stored offset is not an output of the core, and an override start runs without the alignment
flop's fine term, so its lock point moves with the offset in runs about a TDC step long with gaps of
up to a step between them. The command therefore runs override starts at the cold start's codes at
every offset a sixteenth of a step apart over a whole cycle and takes the one whose mean phase comes
nearest the cold start's. The transistor run gets that offset as it is.

The rotation is a parameter of the Verilated core, and the default build has 12. The bench therefore
builds the core and caiven_model again in its run folder, emptied first, with the rotation that the
deck runs (mk/model.mk with MODEL_BUILD and MODEL_EDGE_ROTATE). The build takes about 39 CPU seconds,
which the bench counts. Every model run of the bench (aligned, settle and step) takes that build. The
offset found with another rotation does not carry over by a shift (doc/failures/loop_model_edge_rotate.md).

## Transistor run

The logic is preloaded through the override start (PRESET 1) with the cold start's integral word and
the offset found above, the band run's gain trims, the tracking gear and a full lock count (TRACKING 1),
and the R_R fraction at zero. The ring is released on the third clk_ref rise and the seed follows four
rises later. With an integer FCW the seed sets R_R from the sampled phase, so P at the seed reads where
the ring stands against the offset's lock point.

The ring runs on the preset word's integer code until the seed's codes reach it, so clk_out moves a few
picoseconds a cycle over the first five samples (about 2 ps a cycle at ss). The
start therefore comes from the model. From the cold start's codes and offset, the model's override start
is run from 72 phases a quarter step apart, and the one whose samples after the first seven stay nearest
the override start's lock point (least squares) is taken. Its clk_out after the seed's fref_s rise is the
deck's planned start.

The deck is then placed on that start by a run of itself: the same deck, logic and held state without the
reference shift, up to just after the seed's fref_s rise. The shift that every reference edge from the
first after the release on takes is the time from the planned start to the next clk_out rise of that run.
The shift moves the windows where fref_s is high, in which the ring runs slower, by up to a period, which
moves the start by less than a picosecond.

The run then holds fifteen samples in lock, from the seed's on. From the next reference edge every edge
comes 5 TDC steps (92.6 ps) later, and ten more samples follow. The bench fails when the ring is not
released, or the seed not taken, on the planned clk_ref rise, or when the lock flag falls.

The seed's codes reach the ring on the fifth sample, and the proportional kick of a start up to two
steps off settles over two more. The static phase error is therefore the mean over the last eight
samples in lock. Their drift, the mean of the last four less the mean of the first four, must stay
within 3 ps, about a sixth of a TDC step. A run that drifts more emits every other figure with its drift and then fails, and no
phase_error_ps is printed.

| Figure | Definition |
|---|---|
| locked | 1 when \|P\| stays within 2 steps over the fifteen samples in lock, P moves by the step within 1.5 steps (no count slip), and over the ten samples after it P comes back by at least one step toward zero |
| phase_error_ps | magnitude of the mean time from each fref_s rise to the next clk_out rise over samples 8 to 15 in lock, printed only when lock_drift_ps is within 3 ps |
| model_error_pct | largest difference over the ten samples after the step between the transistor run's and the model's clk_out after fref_s, each taken from its value on the last sample before the step, as a share of the model's own correction (its largest departure over the window from a loop that does not correct) |
| lock_drift_ps | mean phase over samples 12 to 15 in lock less that over samples 8 to 11, magnitude |
| start_miss_ps | the deck's clk_out after the seed's fref_s rise less the planned start, magnitude |
| cold_lock_cycle, model_phase_ps | cycle of the model's cold start where the lock flag rose, and its mean clk_out after fref_s after alignment |
| lock_worst_steps, step_jump_steps, step_pull_steps | largest \|P\| in lock, the move of P at the step, and its return over the nine cycles after |
| devices, loop_cpu_seconds, model_build_cpu_seconds, cpu_seconds | kit transistors in the deck, CPU time of the transistor run, of the model's build and of the whole bench |

P is read from the logic's phase_error bus, bridged to the analog side, at each falling clk_ref edge.
The phases come from the clk_out and fref_s waveforms.

The model run for model_agreement starts from the transistor run's state (codes, integral word,
gains and offset) with the instants measured at the corner, its ring placed so that clk_out after the
seed's fref_s rise is the deck's, and takes the same step on the same reference edge. The model's ring
runs open up to that sample, so its phase at the release follows from one run placed at zero. Each step
response is taken from its own phase on the last sample before the step, so the comparison holds the
proportional path and the latency and leaves out the frequency that each run had before the step. The
share is of the model's own correction and not of the step: about 2.3 of the 5 steps are corrected in ten
samples, so a share of the step let loop gains from about 0.55 to 1.6 times nominal pass and gave a dead
loop 47%, where a share of the correction gives about ±22% of loop gain for 20% and a dead loop 100%.

The model's tuning curve carries the measured codes either side of the preset, so its integral path
sees the same local K as the deck (8.3 and 5.0 MHz a code around the ss preset against the parabola's
4.6 MHz) and the same g_I trim. Where the model differed from the deck was the proportional unit, read
from a ring that was still speeding up (doc/failures/loop_unit_after_release.md).

## Lock point and alignment

The loop locks where the clk_out rise meets fref_s. The retime flop decides ckr on the ckv fall, half
a DCO period away, and the counter steps on ckv falls (doc/tdc_counter.md). The count therefore steps
where n0 rises about 7 steps after fref_s, and the e wrap must sit there, so the bench takes
EDGE_ROTATE = round(1 + d + 0.32), with d the buffer delay in steps and 0.32 step the 6 ps by which a
ckv fall may lead fref_s and still decide ckr.

Phase alignment and the fine phase term put clk_out on the alignment flop's decision. The flop on its
own decides 36.2, 63.5 and 17.8 ps after the fref_s rise at tt, ss and ff, so clk_out reaches it
through a matched delay (doc/failures/align_decision_delay.md). Its first inverter pulls down through a
device biased at mid-supply, as the flop's input pair is, and a leg of eight devices in series trims
it. The decision then falls at the instants below (alignment path block runs, standalone at 1788595,
schematic).

| Corner | Flop alone | Alignment path |
|---|---|---|
| tt | 36.2 ps | -2.2 ps |
| ss | 63.5 ps | +0.1 ps |
| ff | 17.8 ps | -1.1 ps |

## Results

Every figure is from the schematic, from `signoff sim signoff/caiven.toml loop --corner C` or standalone
runs of `python3 benches/run.py loop --corner C` at the commit named, or from the signoff run of .ci/run
in a fresh clone where it says so.

The deck started from the model's plan and placed by a run of itself, the open-loop runs' first setting
measured from 9 ns, fifteen samples in lock and the last eight judged, signoff sim at 5dba4d2 (tt and ss
with -j 2, ff alone, with other benches on the machine). The band runs, codes, gains and cold starts are
those of 873b519 below.

| Corner | Start: planned, deck | P in lock (steps) | Judged samples: mean, drift | phase_error_ps | model_error_pct | CPU (bench, transistor run, run before the seed) |
|---|---|---|---|---|---|---|
| tt | -22.4, -23.0 ps | -2 to 0 | -8.0 ps, -0.2 ps | 8.0 | 7.1 | 1,462 s, 810 s, 131 s |
| ss | -32.9, -33.8 ps | -1.94 to +0.06 | -2.4 ps, +5.8 ps | none, the run fails its drift bound | 7.8 (printed, the run fails) | 1,361 s, 730 s, 120 s |
| ff | -0.4, -0.8 ps | -0.06 | +4.8 ps, +0.8 ps | 4.8 | 11.1 | 1,711 s, 961 s, 142 s |

At ss the deck crept about 1.2 ps a cycle across the TDC step while P stood at -0.94, and the model from
the same start crept 2.8 ps over the judged samples (doc/failures/loop_override_wander_ss.md). The model
now follows the step response within 11% of its own correction at every corner, where it differed by
75% at ss before. Every bench run stayed within 30 CPU minutes, ff by 89 s.

The deck started from the model's plan, placed by a run of itself, and the open-loop runs' first setting
measured from 9 ns, with eleven samples in lock judged after the first five, signoff sim at 873b519
with -j 3 and other benches on the machine:

| Corner | Band, I | Codes near the preset (GHz) | K, unit | Model cold start: clk_out after fref_s, offset | Start: planned, deck | P in lock (steps) | phase_error_ps | lock_drift_ps | model_error_pct | CPU (bench, transistor run, run before the seed) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 23, 54.78 | 2.99806, 3.00056, 3.00418 at 54, 55, 56 | 3.00, 1.51 MHz | -2.05 ps, -8.02 steps (holds -12.17 ps) | -22.4, -23.0 ps | -2 to 0 | 8.2 | 0.2 | 8.0 | 1,487 s, 772 s, 127 s |
| ss | 30, 51.34 | 2.99851, 3.00287, 3.00738 at 51, 52, 53 | 4.65, 3.45 MHz | +0.30 ps, -8.06 steps (holds -4.13 ps) | -23.6, -24.6 ps | -1.94 to +0.06 | failed, mean -2.5 | 8.2 | 17.2 | 1,402 s, 712 s, 115 s |
| ff | 14, 67.86 | 2.99848, 3.00022, 3.00245 at 67, 68, 69 | 2.06, 0.86 MHz | -1.20 ps, -8.95 steps (holds +0.19 ps) | -5.0, -5.4 ps | -0.06 | 0.2 | 0.8 | 13.5 | 1,744 s, 911 s, 162 s |

Every deck landed within 1 ps of its plan. At ss the deck followed the model within 3 ps over the eleven
samples, but both were still settling from the proportional kick of P = -1.94 at the seed: the deck read
-12.3, -5.1, -2.4, +4.3, -1.1 and +1.5 ps over the judged samples and the model -10.5 to -2.9 ps, so the
drift bound failed the run. The unit at ss is now 3.45 MHz against 2.41 before, and the codes around the
preset step by 4.36 and 4.51 MHz against 8.29 and 5.04 before (doc/failures/loop_unit_after_release.md).

On the ring scaled by three with the static out_buffer, the CI run of ece42a6 in a fresh clone:

| Corner | Band, I | Codes near the preset (GHz) | Model cold start: clk_out after fref_s, offset | P in lock (steps) | phase_error_ps | lock_drift_ps | model_error_pct | CPU (bench, transistor run) |
|---|---|---|---|---|---|---|---|---|
| tt | 23, 54.90 | 2.99657, 3.00039, 3.00413 at 54, 55, 56 | -2.19 ps, -8.02 steps (holds -10.13 ps) | -2 to 0 | 16.4 | 11.3 | 8.5 | 2,575 s, 1,610 s |
| ss | 30, 51.72 | 2.99401, 3.00230, 3.00734 at 51, 52, 53 | +0.58 ps, -8.06 steps (holds -2.77 ps) | -1.94 | 17.8 | 9.8 | 75.3 | 2,370 s, 1,429 s |
| ff | 14, 67.91 | 2.99817, 3.00016, 3.00244 at 67, 68, 69 | -1.54 ps, -8.95 steps (holds +0.38 ps) | -0.06 | 5.3 | 2.8 | 4.2 | 3,027 s, 1,907 s |

The deck has 1,025 devices. That run shared the machine with other runs, and the same bench alone at
6cde7b5 took 1,939, 1,795 and 2,289 CPU seconds with the same figures. At tt and ss the deck still
starts 17 and 24 ps earlier than the bench's placement aims, so the eight samples in lock start a step
or two off and drift to the lock point (doc/failures/loop_start_placement.md). `signoff sim loop` at ss
at 7002b45, on a nearly idle machine, repeated that run's figures (17.8 ps, 9.8 ps of drift, 75.3%) in 1,129
CPU seconds, 655 s of them for the transistor run. The tables below are of the first ring.

The model on a core built with the deck's own EDGE_ROTATE and fed the bench's own retime instant,
signoff sim at 775da50:

| Corner | Band, I | Retime | Model cold start: clk_out after fref_s, offset | P at the seed (transistors, model) | locked | phase_error_ps | lock_drift_ps | model_error_pct | CPU (bench, transistor run, model build) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 23, 73.02 | -171.8 ps | -3.29 ps, -8.02 steps (holds -0.88 ps) | -1.00, 0.00 | 1 (\|P\| within 1.0) | 8.0 | 6.4 | 12.9 | 2,115 s, 1,437 s, 36 s |
| ss | 30, 78.49 | -174.5 ps | +0.26 ps, -8.20 steps (holds -0.32 ps) | -1.81, -0.81 | 1 (\|P\| within 1.81) | 9.0 | 19.1 | 37.3 | 2,011 s, 1,337 s, 36 s |
| ff | 14, 88.31 | -169.4 ps | -0.45 ps, -8.86 steps (holds +1.27 ps) | -0.12, -0.12 | 1 (\|P\| within 0.13) | 1.0 | 6.3 | 13.1 | 2,490 s, 1,737 s, 38 s |

The band run took 435, 431 and 497 CPU seconds and the retime search 27, 29 and 30 s at tt, ss and ff.
The deck has 1,045 devices.
The signoff run of .ci/run in a fresh clone of 7e4d01c gave the same P at the seed, locked, phase_error_ps,
lock_drift_ps and model_error_pct at every corner, in 2,065, 1,926 and 2,310 CPU seconds (transistor
runs 1,306, 1,184 and 1,607 s, band runs 486, 468 and 495 s).

At tt the loop now holds lock. P read -1 at the seed where it read +7.62 before, and clk_out stood
13.5 ps before fref_s, 12.6 ps earlier than the bench's placement aimed. The loop moved P to zero on the
fourth sample, and clk_out then crept from -5.8 to -4.1 ps, so the mean over eight samples still holds
that start. The model from the same start read P = 0 at the seed and held -14.3 to -13.8 ps, so near
this lock point the deck's P reads one step below the model's at the same ring phase.

At ss the start and the run are nearly those of ae3d93e (offset -8.20 against -8.02 steps). P read
-1.81 at the seed, and clk_out moved from -9.0 to +14.6 ps on the fourth sample, when P reached +0.19,
and stayed near +19 ps. The model from the same start made the same move about 10 ps lower (P -0.81 at
the seed, -11.4 to +7.4 ps), so both started about a step away from the loop's own lock point, and
lock_drift_ps shows it. The model agreement misses, because the transistors corrected 51.6 ps of the
step in ten samples against the model's 38.4 ps. At tt the same figures are 56.6 and 50.7 ps. At ff
the offset is within 0.02 steps of the one of ae3d93e, and the run repeats it.

The model's cold start now uses the deck's rotation. Before, at ae3d93e, it used 12 and the bench
moved its offset by the difference of the rotations (doc/failures/loop_model_edge_rotate.md). With the
model bench's retime instant (-59.8 ps at every corner) the cold start with the deck's rotation ended
in cal_fail at ss (doc/failures/loop_model_retime_search.md).

Transistor run started from the model's cold start with phase alignment, eight samples in lock, and the
model agreement as a share of the model's own correction, with the model's core at EDGE_ROTATE 12 and
its offset moved to the deck's rotation, signoff sim at ae3d93e:

| Corner | Band, I | Model cold start: clk_out after fref_s, offset | locked | phase_error_ps | lock_drift_ps | model_error_pct | CPU (bench, transistor run) |
|---|---|---|---|---|---|---|---|
| tt | 23, 73.02 | -2.56 ps, -7.64 steps (holds -3.55 ps) | lock flag fell at 41.3 ns | | | | about 2,300 s, 1,609 s |
| ss | 30, 78.48 | +0.15 ps, +0.98 steps (holds +0.49 ps) | 1 (\|P\| within 2.0) | 9.7 | 19.1 | 37.5 | 2,195 s, 1,532 s |
| ff | 14, 88.31 | -0.71 ps, +1.13 steps (holds +1.34 ps) | 1 (\|P\| within 0.13) | 0.9 | 6.3 | 13.1 | 2,731 s, 1,960 s |

At tt the moved offset gave P = +7.62 steps at the seed with clk_out 15 ps before fref_s, the loop
slewed, and the lock flag fell three samples before the step. At ss P read -2 steps at the seed and
clk_out moved from -8.2 to about +18.5 ps over the first four samples. At ff the model and the deck
agreed on P at the seed (-0.12 steps), and clk_out drifted by 1.5 ps a cycle from -6.6 to +4.0 ps while
the model held -9 to -6 ps.

The earlier scheme, with the ring placed on the seed's fref_s rise and an offset from the bench's own
formula, six samples in lock and the agreement as a share of the step, signoff sim at 644b9b1:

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
takes the band run and presets of the loop bench, with the phase offset from the bench's formula,
starts in the acquisition gear from the held state,
and takes a 7-step reference phase step after the seed. At 189bcd8 it started 9 steps from lock and
locked: over the last 16 cycles clk_out ran at 2.99939 GHz (0.020% from 3.0 GHz), \|P\| stayed within
2 steps, and the phase error was 14.5 ps (schematic, standalone run of `make loop`, 1,045 devices). It
took 4,228 CPU seconds, 3,743 s of them for the closed-loop run. doc/lock_tt.png shows P and the time
from fref_s to clk_out in every cycle of that run. Over its last 30 cycles clk_out creeps from about 5
to about 18 ps after fref_s and P reaches +2 steps at the end, at the edge of the lock window. The cause of
that creep was not examined. The run still takes its phase offset
from the bench's formula and not from the product's phase alignment, so it shows acquisition on
transistors and is no signoff row; lock_typical is judged by the loop bench's two-run scheme.
The same figures came from 644b9b1 (14.4 ps, 0.020%, 1,032 devices, 4,142 CPU seconds), before the
alignment path was added.

The same target at ed72138, before the corner ring and bias landed, did not lock: P stood at +1.9 to
+2.9 steps over the last 16 cycles and clk_out sat 40 ps after fref_s (3,312 CPU seconds, 822
devices).
