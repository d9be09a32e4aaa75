# Loop model

The loop model (model/) is an event-driven C++17 program around the real loop logic: caiven_core is
built with Verilator into build/model/core, with EDGE_ROTATE = 12 as in the transistor loop's third
attempt (`make model MODEL_EDGE_ROTATE=N` builds another), and clocked by the model. Everything analog around it is
an equation whose figures come from block runs at the corner. The model bench measures those blocks,
writes them to a parameter file and runs the model. The logic bench closes the same model around
typed-in nominal figures to check the logic.

## Event loop

The model keeps the phase of n0 in DCO cycles, an integer at every n0 rise. Five kinds of event run
in time order, and between two events the phase advances at the frequency of the codes in place.

| Event | Time | Action |
|---|---|---|
| fref_s rise | (k + 1)/f_ref plus any reference modulation | recorded with the n0 phase there |
| clk_ref rise | fref_s + clock_delay | the core is clocked and its codes leave |
| switch arrival | clk_ref rise + switch_delay | the ring takes the new band, loads, range, ring_en and bypass |
| weight arrival | clk_ref rise + code_delay | the ring takes the new I, settled through the DACs |
| clk_ref fall | clk_ref rise + half a reference period | state, count and align are formed and captured |

state, count and align are taken from the phase history at each flop's own decision instant, so a
capture 2 ns later sees the values that the flops decided.

## Equations

The ring's frequency is

    f = [f_b(I) + (f_b(I)/f_u)^x (7 U_1 - n U_r)] (1 + δ(t))

where f_b(I) is band b's tuning curve, taken piecewise linear between the measured codes with 7 loads
of range x1 connected, n is the number of loads connected, U_r the unit of range r measured at f_u,
and x the exponent of the unit's law. δ is the ring's change as vbp settles after the bypass opens,
δ(t) = δ_∞ (1 - exp(-(t - t_open)/τ)), and the phase takes its exact integral. The tuning points are
taken with vbp at its level with the bypass closed, where vbp starts. Closing the bypass again takes δ
back to zero at once. A held ring (ring_en low) stands still at its held phase.

Sampler i compares n[i] with n[i+1] and reads high from the rising crossing of their difference to its
falling crossing, at n0 phases c_r[i] and c_f[i]. It decides d_r[i] or d_f[i] after the fref_s rise,
whichever belongs to the crossing nearer that instant:

    state[i] = 1  if  frac(φ(t_ref + d) - c_r[i]) < frac(c_f[i] - c_r[i])

The counter holds every clk_out rise up to the first one at or after the retime flop's decision
instant t_ref + d_ckr, and clk_out follows n0 by the buffer delay t_buf:

    count = ceil(φ(t_ref + d_ckr - t_buf)) mod 32

The alignment flop reads clk_out high at its own instant: align = 1 if frac(φ(t_ref + d_align - t_buf)) < 1/2.

For an even ring c_r[i] = r_i + 1/36 and c_f[i] = c_r[i] + 1/2, with r_i = i/18 for even i and
(i + 9)/18 for odd i. The words then follow Table 3.4 of Portable design of ADPLL for TV applications
with e = 9 - round(18 φ) (mod 18), which a unit test checks.

## Parameters

| Parameter | Meaning | Source in the model bench |
|---|---|---|
| f_b(I) | tuning of every band at I = 64, and of the band nearest each target at I = 64 (the settled band) also at 0, 32, 48, 80, 96 and 127 | ring runs |
| U_r, f_u, x | Hz per load at each range, where measured, and its law | ring runs with no load and with 14 loads in the two settled bands |
| c_r, c_f | crossings of each adjacent pair, in cycles after the n0 rise at vdd/2 | one ring run of the FCW 12 band with the real samplers on every node |
| t_buf | n0 rise to clk_out rise | the same run, with the real out_buffer into 20 fF |
| d_r, d_f, d_align | decision instant of each sampler for its two crossings, and of the alignment flop | decision runs (below) |
| d_ckr | the retime flop's decision | decision runs |
| clock_delay | fref_s to clk_ref, 40 ps | estimate |
| switch_delay | clk_ref to the capacitor switches, 50 ps | estimate from the logic driver's delay |
| code_delay | clk_ref to settled weights, 0.8 ns | estimate from the weight DAC's settling (doc/bias_dac.md) |
| δ_∞, τ | ring's change from the bypass opening to the settled filter, and its time constant | the bias run and two ring runs (below) |

The ring runs of the bands that the loop settles in, and of their neighbours, take vbp from the real
bias_mirror with the bypass closed, as the ring starts, and both weights from the real weight_dac, whose
code bits and bypass come through logic drivers. Band search reads every band at I = 64 and at no other
code, so every band is first run there alone, with vbp and the weights from sources at the levels of
one transient of the real bias and DACs. The band nearest each target at I = 64 is then run on the real
blocks at I = 0, 64 and 127, and its two neighbours, which band search compares it with, at I = 64. A
neighbour that is nearer after that is run as a settled band, with its own neighbours. The unit, fine
code, geometry and df/dvbp runs all take the settled bands on the real blocks. The other bands stay on
the sources. For the level-switching run, the two bands around each other level's target at mid code,
and around FCW 6 on a ring slowed by its ring step, are also run at I = 0 and 127 on the sources
(doc/failures/level_step_flat_band.md). The model holds a band measured at mid code alone flat over its
codes. Another code reaches it only between a band switch and its weights (code_delay - switch_delay,
0.75 ns) at the first step of a level's band search. On the committed ss parameter file with the far
bands cut to I = 64 the cold starts are unchanged, and the relock from FCW 6 to 12 reads 27.6 ps worst
and 17.4 ps mean against 28.0 and 21.1 ps (model at 857e711). The mean moved further than the 3 ps
that shifts of 1e-7 in the band points give in the model test, so the 0.75 ns can move which point of
the limit cycle a switch reads (signoff/pending model_figure_spread).

The real blocks cost about as much as the sources in some runs and up to 1.7 times in others (single
runs of one band at ss and ff, outside the bench), and the far bands at one code pay for them. The codes come through
1 kohm with 10 ps edges, and each run starts Newton from a held operating point shared by code, one set
for the source runs and one for the real blocks. The frequency is the period between the second and
third n0 rises: the first period after the release runs about 1% short, and the next ones agree to
0.01%. A run that stops is repeated once at half the step, and the bench prints the count of such runs.

The vbp settling comes from the bias block at the corner. bias_mirror and both weight_dac at the FCW 12
level code drive vbp with the ring's load gates on it (1800 fins, taken from the netlists, as are the weight gates) (drains at mid-supply, as a running ring
averages them). Operating points with the bypass closed and open give the leakage drop, and an AC
current into vbp with the bypass open gives the time constant from the -3 dB point of the filter's
impedance. Two ring runs of the FCW 12 band on the real blocks, with vbp moved by -2 and +2 mV through a
series source, give df/dvbp. The step is df/dvbp times the drop over the band's frequency.

In the decision runs each sampler is fed the recorded waveforms of its own pair around each crossing,
through 100 ohm, and clocked by fref_s from a real ref_retime (one for each group of nine flops, as in
the loop). A bisection of eight runs moves each crossing against fref_s until the flop's decision
flips, to 0.5 ps. The alignment flop gets a recorded clk_out rise against a mid-supply level from a
divider, but the product's alignment flop decides through the matched delay of the analog top's
alignment path, so the model takes its instant from runs of that path (loop_deck.alignment_instant):
-2.2, 0.1 and -1.1 ps at tt, ss and ff, against 14.8, 17.1 and 11.5 ps for the bare flop. The retime
flop gets clk_out rises from the real out_buffer, with the counter's and samplers' clock gates as its
other loads, swept the same way over 60 ps either side of fref_s, where it never flips and ends on the
bound, -59.8 ps. ckr is decided on a ckv fall about half a DCO period before fref_s, so the model takes
the retime instant from the loop bench's search there (bench_loop.retime_instant): -173.0, -174.1 and
-170.1 ps (doc/failures/loop_model_retime_search.md).

The loop model then runs on a core built in the bench's own folder with the EDGE_ROTATE that the
transistor deck's logic takes from the buffer delay at the corner, round(1 + (t_buf + 6 ps)/step) modulo
18, so that the wrap of e sits on the count step that the retime instant sets. The default core's
rotation of 12 with the measured retime instant left a relock without lock at ss
(doc/failures/loop_model_edge_rotate.md).

## Commands

`build/bin/caiven_model PARAMETERS COMMAND [NAME=VALUE ...]` prints `name = value` lines. PARAMETERS
is a file written by the model bench, or `nominal`.

| Command | Options | Prints |
|---|---|---|
| settled | fcw | band, integral, gain_i, gain_p, range: the start that calibration would give |
| bandwidth | fcw, depth (TDC steps, 4), low_depth_ps (least depth below 1 MHz, 148), starts (16) | bandwidth_mhz, peaking_db |
| sweep | fcw, points (36), cycles (600) | start_phase_points, start_phase_failures, start_phase_worst_steps |
| cold-start | fcw, limit (105536), phase (0, TDC steps of clk_out after fref_s at the ring's start) | locked, cal_fail, cycles |
| relock | from, to, wait (65536), starts (16), requests (4) | relock_freq_error_pct, relock_phase_error_ps (worst of the switches), relock_phase_mean_ps |
| bias-wait | fcw, wait (256), settle (50000) | vbp_step_pct, vbp_time_constant_us, then for the given wait and for the core's: search_drift_pct, remaining_at_lock_pct, integral_moved_lsb, lock_cycles |
| relock-parts | from, to, clock_delay, switch_delay, code_delay (s, by default the file's) | the delays, level_phase_ps, first_phase_error_steps, relock_freq_error_pct, relock_phase_error_ps (signed) |
| wander | fcw, settle (2000), cycles (1000) | wander_mean_ps, wander_rms_ps, wander_largest_step_ps of the time from fref_s to the next clk_out rise after a cold start |
| step | fcw, band, integral, gain_i, gain_p, range, offset, tracking, fraction, phase, step, step_cycle, cycles | CSV of fref_s and clk_out rises |
| settle | fcw, band, integral, gain_i, gain_p, range, offset, phase (0), cycles (160) | locked (over the last 32 cycles), lock_cycle, released_cycle, integral (mean over the last 32 cycles), mean_phase_steps, worst_phase_steps, from a start in the acquisition gear |
| levels | starts (16), drift (-0.005), step (-0.08) | the level-switching figures below, and every switch on stderr |
| trace | from, to, before (20), after (200) | CSV of one change from FCW `from` to `to`, cycle by cycle: time from the request, clk_out frequency over the cycle, time from fref_s to the next clk_out rise, P and I |
| jitter | fcw, sources (noise file of the model bench), spectrum (CSV to write) | jitter_ps, jitter_without_flicker_ps and the share of each source, the TDC steps and lock point, unit_mhz, integral_lsb_mhz, supply_ppm_per_mv (doc/jitter.md) |

Bandwidth and peaking are taken after a cold start, so the trims are the calibration's own. The
reference is phase modulated one tone at a time (every 250 kHz to 10 MHz, then every 1 MHz to 40 MHz),
4 TDC steps deep, and below 1 MHz at least 148 ps deep (8 steps at FCW 12, 4 at FCW 6). Each tone is
read over whole periods after 300 cycles of settling: 1000 cycles, or at least four periods below 1 MHz
(4000 cycles at 250 kHz, 2000 at 500 and 750 kHz). The depth rises over the last 200 cycles before the
settling ends and falls over the first 200 cycles after the window, so the reference phase never steps.
The gain is the output phase over the reference phase at the tone, averaged as a
complex number over 16 cold starts with clk_out placed 18 s/16 TDC steps after fref_s at the ring's
start (s = 0 to 15), and the -3 dB point is interpolated in dB between tones. The loop has no noise, so
one start reads the limit cycle that its stored offset gives, and at ss the bandwidth at FCW 12 read
3.7 or 4.2 MHz depending on it (doc/failures/model_figure_spread.md). The low tones read more than
the loop's linear response. With 1000-cycle windows of 4 steps the
committed ss file gave +0.53 and +1.10 dB at 250 and 500 kHz at FCW 12, where the linear loop has no
peak. Four periods alone left +0.47 and +1.10 dB, and 8 steps below 1 MHz brought them to +0.46 and
+0.57 dB, so the peaking went from 1.10 to 0.57 dB while the bandwidth stayed at 4.18 MHz (model at
857e711; 16 steps gave 0.60 dB). Below 1 MHz the loop follows the tone, so P stays within a step or
two. At FCW 6 a tone of 8 steps (296 ps) raised the gain at 750 kHz to +0.81 dB at ss, against +0.35
dB at 4 steps, so the least depth is set in time. At tt and ff the deeper tone raises the same points
(see the figures below), so their cause is not found (doc/failures/bandwidth_low_tone_gain.md). The
modulation keeps |P| above the lock window, and the sequencer recalibrates a level that stays
unlocked for 2048 cycles, so the loop rests 400 cycles unmodulated after each tone. The run fails when
the loop is not locked again after the rest or when the band changes during a tone.

The start-phase sweep starts from the settled codes through the override group in the acquisition
gear, with clk_out at 36 phases over one DCO period on the first reference edge after the ring starts,
and runs 600 cycles. A start fails when it is not locked over its last 200 cycles, or when P jumps by
half a cycle or more between two cycles after the loop closes, which only a slipped count can do.
start_phase_worst_steps is the largest |P| over those last 200 cycles.

A cold start writes the FCW of level 0 (the reset level, at FCW 6) eight cycles after the reset is
released, while the sequencer still waits for the bias. That wait is the core's BIAS_WAIT_CYCLES,
65,536 cycles from the ring's release, and a cold start is allowed 40,000 cycles more to lock. A
shorter wait (the `wait` option of `relock` and `bias-wait`) is modelled by delaying the opening that
the ring sees by the difference, so the filter starts to settle that many cycles before band search,
as with a sequencer that waits that long. The relock run calibrates and locks both
levels once, returns to the first, settles for 2000 cycles and then requests the second. Its figures
are taken over the 16 reference cycles that end 0.5 us after the request: the clk_out frequency
against FCW x 250 MHz, and the mean time from each fref_s rise to the next clk_out rise, each wrapped
to half a period. By then the switch's own transient is over, and the window reads the new level's
settled phase, which depends on its stored offset and on where its slow sawtooth stands. The run is
therefore made from the 16 start phases of the bandwidth run and, in each, with 2000, 2037, 2074 and
2111 cycles at the first level before the request. relock_freq_error_pct and relock_phase_error_ps are
the worst of these 64 switches, and relock_phase_mean_ps is the mean of |phase|.

`relock-parts` runs one switch of the relock, from the first start phase, and separates its causes.
It also reads the new level's settled clk_out phase over the 16 cycles before the loop leaves it, and P on the first compared cycle after
the switch (the cycle after the code latency plus one, as in the logic bench). The delays given
replace the file's from the request on, so the calibration and the switch are the same in a run with
the real arrival and in a run with the codes on the fref_s edge (`clock_delay=0 switch_delay=1e-15
code_delay=1e-15`).

### Bias wait

`bias-wait` runs a cold start with the given wait and one with the core's own, each to lock and then
`settle` cycles on. search_drift_pct is the ring's own change from the start of band search to lock,
remaining_at_lock_pct the change still to come at lock, and integral_moved_lsb how far the mean
integral word over 32 cycles moves from lock to the end of the run. A wait of 256 cycles, the
sequencer's former one, leaves the calibrations on a ring that is still slowing, and the stored codes
of a level no longer fit once the filter has moved on. The core's 65,536 cycles leave under 0.02%.

| Figure, wait of 256 / 65,536 cycles | tt | ss | ff |
|---|---|---|---|
| ring change from band search to lock, FCW 12 (%) | -0.055 / -0.0003 | -0.138 / -0.0039 | -0.043 / -0.00001 |
| change still to come at lock, FCW 12 (%) | -0.27 / -0.0014 | -0.57 / -0.015 | -0.10 / -0.00003 |
| integral word moved after lock, FCW 12 (LSB) | 3.34 / 0.01 | 4.37 / 0.10 | 1.72 / 0.02 |
| integral word moved after lock, FCW 6 (LSB) | 2.48 / 0.04 | 9.75 / 0.16 | 1.12 / -0.01 |
| relock_phase_error_ps, 6 to 12 | 20.7 / 13.9 | 69.1 / 18.1 | 14.1 / 10.9 |
| relock_phase_error_ps, 12 to 6 | 54.8 / 14.7 | 63.9 / 17.4 | 11.9 / 10.8 |

With the vbp settling that the bench now measures, the first three rows read as follows at FCW 12
(parameter files of `signoff sim model` at 11a15ac, model at ca25922).

| Figure, wait of 256 / 65,536 cycles | tt | ss | ff |
|---|---|---|---|
| ring change from band search to lock (%) | -0.066 / -0.0004 | -0.157 / -0.0038 | -0.038 / -0.00001 |
| change still to come at lock (%) | -0.24 / -0.0013 | -0.68 / -0.018 | -0.11 / -0.00003 |
| integral word moved after lock (LSB) | 3.10 / 0.06 | 5.37 / 0.11 | 1.75 / 0.03 |

The first table holds model figures with the typed-in vbp settling of each corner and the frequency count that
takes alternate slips (doc/failures/count_median_alternate_slips.md): at tt and ss on the parameter files of the model bench at commit 2b708ae (signoff
sim), at ff on the parameter file of the signoff run of 6018bb2, whose block runs the bench repeats to
within 5e-6.

### Start from a given state

The loop bench compares the transistors with the model from the same start. The model takes the start
through the override group:

    build/bin/caiven_model PARAMETERS step fcw=12 band=21 integral=55.85 gain_i=0.57 gain_p=0.57 \
        range=0 offset=0.31 tracking=1 fraction=0 phase=5.0 step=7 step_cycle=20 cycles=60

| Option | Meaning |
|---|---|
| band, integral | band and I with its fraction (LSB); by default those of `settled` |
| gain_i, gain_p, range | trims |
| offset | phase offset (TDC steps) |
| tracking, fraction | start in the tracking gear, R_R fraction (steps) |
| phase | clk_out against fref_s on the first reference edge after the ring starts (TDC steps) |
| step, step_cycle | reference phase step (TDC steps, positive is later) from that fref_s edge on |
| cycles | reference cycles to run |

It prints `edge,time_s,phase_error_steps` and then one line for every fref_s rise (with P) and every
clk_out rise. benches/bench_model.py offers the same as `step_response(context, parameters, start,
phase_steps, step_steps, step_cycle, cycles)`, and `measure_blocks(context, fcws=(12,), bands=[band])`
writes a parameter file from the runs of one band.

### Level switching

`levels` characterises level changes from stored codes. Levels 0 to 7 are written at FCW 6, 7, 8, 9, 10,
11, 12 and 12, so that one pair changes between two levels at the same FCW. A cold start locks level 0,
and every other level is then requested once, calibrated and locked. The run then walks through all 56
ordered pairs of levels, each exactly once, and repeats this from 16 start phases of the cold start
(clk_out placed 18 s/16 TDC steps after fref_s at the ring's start), so every pair is switched 16 times.
Before each request the loop waits 600 cycles at the old level and then 0, 37, 74 or 111 cycles more, in
turn, so that the switches read the new level's slow cycle at different points.

Each switch is timed from the tile's request, made through the handshake, and judged as the relock run
judges it: the clk_out frequency against FCW x 250 MHz and the mean time from each fref_s rise to the
next clk_out rise, each wrapped to half a period, over the 16 reference cycles that end 0.5 us after the
request. The time to frequency is the end of the first 16-cycle window after the request within 0.1%
after which every window up to 0.5 us stays within it. It can therefore be no less than 15 reference
cycles (60 ns), and a switch still outside 0.1% at 0.5 us reads one reference period past it. After
the window the new level must lock.

The special cases run once, after the pairs of the first start:

| Case | What is done | Figures |
|---|---|---|
| request during a change | level 0 is requested, and as soon as its handshake ends level 3 is requested, while level 0 runs its acquisition gear | cycles to the second acknowledge, and the switch judged from the second request |
| level without stored codes | level 2 is written again with its own FCW, which clears its codes, and then requested | time from the request to lock through calibration, and the frequency over the next 16 cycles |
| drift | level 6 runs while the ring slows by `drift` (0.5%) over 12 us and then 4 us more, and must stay locked; then level 7 (the same FCW, codes from before the drift), 2000 cycles later level 6 again, and 2000 cycles after that level 1 (FCW 7, codes from before the drift) | how far the running word moved, and the three switches |
| ring step at a change | the ring slows by `step` more (8%) at the request for level 0, beyond the reach of its stored codes | whether the level went through calibration (a 256-cycle count at I = 80) and on which band, whether that band has tuning points beyond mid code, whether it locked again or ended in `cal_fail`, and once locked the time to lock and the frequency after it |

A drift is applied to the ring's frequency through the model's disturbance term, which stands for a
slow change of supply or temperature. The changes from level 6 to 7 and later to 1 read levels that
were not visited during the drift, whose words the drift carry of the logic moves by the drift that
level 6 wrote back. The change back to 6 reads the level that was left in lock after the drift and wrote
back its running word (the logic note).

The relock rows are the worst of every judged switch: the ordered pairs of every start, the request
during a change and the three switches of the drift case. Up to commit 7002b45 they were the worst of
the pairs alone.

On the committed ss parameter file (model at 917e0a0, 5.2 s of CPU) the worst of the 896 pair switches
is -0.0182% (FCW 12 to 9) and +19.1 ps (FCW 6 to 9), and every switch is within 0.1% by 120 ns. The
request during a change is acknowledged after 4 cycles and reads -0.0096% and 17.1 ps. The level without
codes locks 12.2 us after its request. The drift moved the running word by 4.37 LSB. The level at the
same FCW not visited during it then read -0.0005% and +17.4 ps at 0.5 us, the return to the drifted
level -0.0011% and +17.3 ps, and the level at FCW 7 -0.0007% and +24.0 ps, which is the worst phase of
the run. At 7397c04, without the drift carry, the stale level read +0.058% and -149.2 ps
(doc/failures/level_drift_stale.md). The ring step of 8% sent the level through calibration, and it
locked again 20.7 us after the request.

On cores at EDGE_ROTATE 3 and 4, the bench's rotations at tt and ss, the same file stopped in the setup
with no lock at level 4 until the phase detector took count slips out at any e
(doc/failures/count_slip_away_from_wrap.md). With the logic of 8a3dfa0 it reads 0.0183% and 19.2 ps at
rotation 3, and 0.0191% and 18.9 ps at rotation 4, and the figures at rotation 12 are unchanged.

The ring step case is the last of the run and never stops it. A level that does not lock again is
reported with level_lost_locked 0 and its `cal_fail` state. The gain count of a band that the
parameters hold flat reads no change, so the step must land on a band run over its codes
(doc/failures/level_step_flat_band.md).

`tools/plot_relock.py PARAMETERS OUTPUT` runs `trace` and plots the frequency error of each cycle and
the time from fref_s to clk_out against the time from the request. doc/relock_ss.png is generated by it
from the committed ss parameter file with the model at 7397c04 (FCW 6 to 12). The ring runs the first
cycle after the request partly at the old codes, so clk_out lands about 6 TDC steps late, and the
proportional path pulls it in within about 60 ns, with the integral word held through the gear.

## Model bench

`python3 benches/run.py model --corner CORNER` (signoff bench `model`) runs the block runs above with at
most two ngspice at once, writes model_parameters.txt in its folder and then runs the model. It prints
bandwidth_mhz and peaking_db once at FCW 6 and once at FCW 12, start_phase_failures and
start_phase_worst_steps over both FCWs, relock_freq_error_pct and relock_phase_error_ps (the worst judged
switch of `levels`, as magnitudes), the level-switching figures that name their case (level_switches, the
worst pair's FCWs, level_slowest_settle_ns, the request during a change, the level without codes, the
drift and the ring step, with level_lost_lock_us only when the level locked again), cold_start_locked (1 only if the cold starts at FCW 6 and 12 both lock),
ring_reruns and cpu_seconds. Up to commit 53d8099 the relock rows were the worse of `relock` from 6 to
12 and from 12 to 6. It then runs the ISF and noise runs of benches/isf.py at the settled FCW 12
setting and the `jitter` command, and prints jitter_ps, the share of each source, supply_ppm_per_mv and
jitter_block_cpu_seconds (doc/jitter.md).

The sweep and the `step` command start from `settled`: the band nearest mid code, g_I = K_nominal/K at
the settled code, the range whose unit is nearest 1 MHz, and g_P = U_nominal/U.

With the drift carry of the logic and the relock rows over every judged switch, we ran the bench at
commit 917e0a0 at every corner (`signoff sim signoff/caiven.toml model --corner tt,ss,ff -j 3`,
schematic block runs, model). The pair figures come from `levels` on the run's own parameter files and
cores.

| Figure | tt | ss | ff |
|---|---|---|---|
| EDGE_ROTATE of the core | 3 | 4 | 3 |
| bandwidth_mhz, FCW 6 / 12 | 4.09 / 4.12 | 4.15 / 3.91 | 3.12 / 4.13 |
| peaking_db, FCW 6 / 12 | 0.23 / 0.61 | 0.21 / 0.71 | 0.41 / 0.53 |
| worst pair, frequency (%) and phase (ps) | 0.0142, 3.8 | 0.0139, 2.5 | 0.0165, 2.7 |
| request during a change (%, ps) | -0.0065, -1.0 | 0.0013, 0.2 | 0.0006, -0.9 |
| drift: running word moved (LSB) | 5.00 | 3.10 | 6.90 |
| drift: level at the same FCW not visited (%, ps) | 0.0020, -2.4 | 0.0119, 1.3 | -0.0042, -1.4 |
| drift: level revisited (%, ps) | 0.0011, -1.9 | -0.0065, 0.6 | 0.0004, -1.1 |
| drift: level at FCW 7 not visited (%, ps) | 0.0100, 69.7 | -0.0186, -8.9 | -0.0721, -215.7 |
| relock_freq_error_pct, relock_phase_error_ps (printed) | 0.0148, 69.7 | 0.0186, 8.9 | 0.0721, 215.7 |
| cold_start_locked, start_phase_failures, start_phase_worst_steps | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 |
| ring_reruns, cpu_seconds | 0, 490 | 2, 512 | 0, 605 |

The relock_phase row is missed at tt and ff on the level at FCW 7, and met by every pair. At tt the carry
moved that level's word by 5.6 LSB where it settled 8.6 LSB from its store, because the carry takes K
from the calibration's count at mid code while the level runs at codes 75 to 84, and the model holds
that band piecewise linear through I = 0, 64 and 127. At ff the level's stored word was 121.9, and the
drift needed about 7 LSB more than the band holds, so the carried word stopped at I = 127, the level
lost lock and calibrated again onto another band (doc/failures/level_drift_stale.md).

With the carry through the slope of each level's own side of mid code and the neighbour band for a
lock code with too little headroom (the logic note, Level changes), we ran the bench at commit 79d62e2
(`signoff sim signoff/caiven.toml model --corner tt,ss,ff -j 3`, schematic block runs, model). ss
stopped on a half-written exposed ring deck (shift_vdd_low.sp) and was run again alone.

| Figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_mhz, FCW 6 / 12 | 4.04 / 4.12 | 4.21 / 3.93 | 3.12 / 4.11 |
| request during a change (%, ps) | -0.0040, -2.1 | -0.0012, 0.4 | 0.0042, -0.8 |
| drift: running word moved (LSB) | 5.06 | 3.10 | 6.91 |
| drift: level at the same FCW not visited (%, ps) | 0.0001, -3.3 | 0.0017, 1.6 | 0.0018, -1.1 |
| drift: level revisited (%, ps) | 0.0001, -2.4 | -0.0029, 1.1 | 0.0066, -1.5 |
| drift: level at FCW 7 not visited (%, ps) | 0.0045, -0.7 | -0.0095, 0.1 | 0.0083, -2.1 |
| relock_freq_error_pct, relock_phase_error_ps (printed) | 0.0157, 3.7 | 0.0162, 2.1 | 0.0146, 3.0 |
| cold_start_locked, start_phase_failures, start_phase_worst_steps | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 |
| ring_reruns, cpu_seconds | 0, 412 | 2, 410 | 0, 517 |

Both relock rows are met at every corner over every judged switch. The bandwidth at FCW 6 at ff moved
from 3.118 to 3.117 MHz against the run of 2022688 before it, and the logic of 2022688 gives the same
3.117 MHz on this run's parameter file, so the change comes from the block runs' spread
(signoff/pending model_figure_spread).

We ran the bench at commit 1e168bf at every corner (`signoff sim`, schematic block runs, model), with
the alignment path's instant, the retime instant searched half a period before fref_s and the core at
the deck's rotation.

| Figure | tt | ss | ff |
|---|---|---|---|
| alignment path, bare flop, retime (ps) | -2.2, 14.8, -173.0 | 0.1, 17.1, -174.1 | -1.1, 11.5, -170.1 |
| EDGE_ROTATE of the core | 3 | 4 | 3 |
| bandwidth_mhz, FCW 6 / 12 | 3.92 / 4.26 | 3.85 / 3.77 | 4.03 / 4.24 |
| peaking_db, FCW 6 / 12 | 0.37 / 0.52 | 0.47 / 0.79 | 0.50 / 0.43 |
| relock_freq_error_pct, worse direction | 0.0179 | 0.0189 | 0.0133 |
| relock_phase_error_ps, worse direction | 5.3 | 21.2 | 2.5 |
| cold_start_locked | 1 | 1 | 1 |
| start_phase_failures of 72, start_phase_worst_steps | 5, 13 | 3, 13 | 4, 12 |
| cpu_seconds | 527 | 578 | 650 |

The lock point moved onto fref_s with the alignment path, and the relock phase error, the mean from
the output to the reference, fell with it from 18.0, 27.8 and 12.7 ps. The sweep of the ring's starting
phase failed a few of its 72 starts at every corner, all at FCW 6, because the model took the retime
instant fixed in time. It now keeps it as a lead on half the ring's period
(doc/failures/model_retime_fixed_in_time.md).

With the latch out_buffer (since replaced by a static chain), the held points were found with the buffer's
latch held high and ring runs at ff take 2 ps steps (doc/failures/duty_ff_operating_point.md). The bench then gave at ff bandwidths of 3.97
and 4.21 MHz, peaking of 0.38 and 0.47 dB, a relock error of 0.0109% and 2.3 ps, EDGE_ROTATE 3, a locked
cold start and no failed start phase (worst 1 step), with no ring rerun, in 1404 CPU s (`signoff sim`, ff,
dd841f7, schematic block runs, model). The bench prints no jitter_ps, so the two jitter rows had no figure.

With the skewed inverter chain in place of the latch buffer (doc/duty.md), the bench ran through at tt with
its ring runs at the 8 ps limit and no ring rerun. It gave bandwidths of 4.09 and 4.12 MHz, peaking of 0.23
and 0.61 dB, a relock error of 0.0155% and 4.15 ps, EDGE_ROTATE 3, a locked cold start, no failed start
phase (worst 1 step) and jitter_ps 2.62 (2.48 without flicker), in 1208 CPU s (`signoff sim`, tt, 74ea7fa,
schematic block runs, model).

The figures below are from the bench at commit 11a15ac, before these three changes (`signoff sim`,
schematic block runs, model), with the bare flop's alignment instant, the retime instant on the bound
and the core at rotation 12. The range beside each loop figure is its spread over five copies of that
corner's parameter file, the first unshifted and the others with every band point shifted at random by
up to 1e-7 (tools/model_spread.py, seed 1, model at 11a15ac).

| Figure | tt | ss | ff |
|---|---|---|---|
| settled band and code, FCW 6 | 11, 37.5 | 20, 36.9 | 1, 40.0 |
| settled band and code, FCW 12 | 23, 66.9 | 30, 76.2 | 14, 72.6 |
| real blocks against sources at I = 64, settled bands and neighbours (%) | -0.045 to -0.067 | -0.078 to -0.128 | -0.023 to -0.027 |
| unit x1, x3, x9 at the FCW 12 band (MHz a load) | 4.11, 7.17, 12.65 at 3.02 GHz | 9.59, 14.81, 22.78 at 3.08 GHz | 2.53, 4.39, 7.91 at 3.03 GHz |
| sampler decisions, rising and falling crossings (ps) | 4.9 to 5.4, 15.7 to 17.6 | 7.3 to 8.2, 18.0 to 20.4 | 3.0 to 3.5, 13.3 to 15.2 |
| alignment and retime decisions, buffer delay (ps) | 14.8, -59.8, 32.4 | 17.1, -59.8, 42.9 | 11.5, -59.8, 24.8 |
| vbp closed and open (mV), time constant (us) | 208.705, 209.228, 50.0 | 201.742, 202.874, 71.9 | 228.434, 228.677, 32.1 |
| df/dvbp in the FCW 12 band (GHz/V) | -18.14 at 2.993 GHz | -22.56 at 3.015 GHz | -18.37 at 3.013 GHz |
| ring change after the bypass opens (%) | -0.317 | -0.847 | -0.148 |
| bandwidth_mhz, FCW 6 | 4.10 (4.10 to 4.10) | 3.87 (3.86 to 3.88) | 4.15 (4.15 to 4.16) |
| bandwidth_mhz, FCW 12 | 4.18 (4.18 to 4.18, 2 files, see below) | 4.22 (4.22 to 4.27) | 3.86 (3.86 to 3.93) |
| peaking_db, FCW 6 | 0.43 (0.40 to 0.43) | 0.44 (0.44 to 0.45) | 0.61 (0.60 to 0.61) |
| peaking_db, FCW 12 | 0.41 (0.41 to 0.41, 2 files) | 0.53 (0.52 to 0.55) | 0.34 (0.34 to 0.37) |
| relock_freq_error_pct, worse direction | 0.0147 | 0.0133 | 0.0128 |
| relock_phase_error_ps, 6 to 12 (model) | 18.0 (17.8 to 18.3) | 27.8 (27.6 to 28.4) | 12.4 (12.2 to 12.8) |
| relock_phase_error_ps, 12 to 6 (model) | 15.9 (15.9 to 15.9, 2 files) | 18.5 (18.5 to 18.7) | 12.7 (12.7 to 13.1) |
| relock_phase_error_ps, printed (worse) | 18.0 | 27.8 | 12.7 |
| cold_start_locked, start_phase_failures, start_phase_worst_steps | 1, 0, 1 | 1, 0, 1 | 1, 0, 1 |
| ring_reruns | 0 | 1 | 0 |
| cpu_seconds | 634 | 670 | 840 |

The two relock rows by direction come from `caiven_model relock` on the bench's parameter files, and
the bench printed the worse of each pair. The CPU time was taken on a machine shared with other bench
runs. At tt, ss and ff the 32 runs at I = 64 took 169, 204 and 190 s, the settled bands and
neighbours on the real blocks 70, 110 and 140 s, the unit runs 119, 110 and 186 s, the fine codes
61, 58 and 102 s, the decision runs 83, 78 and 77 s, and the model with the bench's own Python
48, 42 and 39 s.

Against the signoff run of f7a27fc, with every band at three codes on sources, the typed-in vbp
settling and 1000-cycle windows of 4 steps, the bandwidth moved by at most 0.08 MHz and the
relock by at most 1.0 ps. The real blocks put the settled bands and their neighbours 0.02% to
0.13% below the sources at I = 64, and the measured vbp step is 1.18 times the typed-in one at ss and
0.96 times at tt and ff. The bench took 634, 670 and 840 CPU seconds at tt, ss and ff, against 741, 921
and 867 in the signoff run of f7a27fc.

The peaking at FCW 12 moved with the depth of the low tones (doc/failures/bandwidth_low_tone_gain.md).
On the bench's parameter files it reads 0.26, 1.04 and 0.13 dB at tt, ss and ff with tones of 74 ps
below 1 MHz, and 0.41, 0.53 and 0.34 dB with 148 ps, each from the point at 500 or 750 kHz (model at
11a15ac). The shifted files move it by 0.03 dB at most at 148 ps, but the depth moves it by up to
0.5 dB either way, so the low-tone points of this noiseless loop are not its linear response and the
peaking is known to about 0.5 dB, well inside the 2 dB of the specification.

At 11a15ac the cold start at tt at FCW 12 ended in cal_fail in three of the four shifted files, from
one or two of the 16 start phases, while the bench's own file locked from all 16, so those rows give
two files. It was the frequency count's unwrap. With the count unwrapped against the mean of its first
eight differences the five files lock from every start and give 4.13 to 4.19 MHz and 0.41 to 0.43 dB at
FCW 12 (doc/failures/band_search_start_phase_tt.md).

- At ss the FCW 12 level's phase runs a slow cycle of 5.4 ps rms about its mean of 17.1 ps
  (`caiven_model wander fcw=12 cycles=8000`, signoff/pending fine_phase_wander), which the relock
  window reads at one point.
- The proportional unit is several times the plan's 1 MHz, and the range input gives 1.6 to 1.7 and
  2.4 to 3.1 times the x1 unit instead of 3 and 9. The calibration's g_P takes out what remains.
- Earlier figures of this bench are in the history of this note. With one gain for both paths the
  bandwidth was 10.6 MHz at FCW 12 at tt (doc/failures/proportional_gain_one_trim.md), and a level
  change could read a whole count off (doc/failures/level_change_at_retime_point.md).

## Logic bench

`python3 benches/run.py logic` (signoff bench `logic`, no corners) runs build/bin/caiven_logic_bench. It
closes the model around typed-in nominal figures (`nominal_parameters()` in model/parameters.cpp: the
band plan's middle frequencies with the fine range of the typical dco bench, 1 MHz a load, 4 and 12 ps
sampler decisions, -1.5 ps for the retime flop, 30 ps of buffer, the vbp settling of tt), because it
judges the logic and no corner bears on it. Every case prints PASS or FAIL, and a case that can not run, for a missing core
feature too, is a FAIL. The bench prints failures and checks.

| Case | Checks |
|---|---|
| cold start at FCW 6 and 12 | lock through band search, both calibrations and phase alignment, then clk_out within one step of fref_s |
| cold start at FCW 12, ring starting 0.5 step either side of an edge | the same, with fref_s beside a DCO edge while band search counts |
| calibration can not succeed | every band at 0.3 times its frequency: cal_fail, never locked |
| level change 6 to 12 and 12 to 6 | from stored codes, \|P\| within one step on the first compared cycle, lock regained |
| loss of lock and recovery | a 2% frequency step drops locked, and the loop locks again |
| frequency offsets of +0.01% and -0.2% | mean P within 0.25 step over 1024 cycles, lock held |
| one invalid TDC word in lock | \|P\| stays under 4 steps |
| start phase sweep at FCW 6 and 12 | 72 starts each, none fails |
| stuck sampler after lock | every word 000000000 at FCW 12: cal_fail within the sequencer's bounds, ring held, a request for level 1 acknowledged, then FCW 6 locks |
| a level that never locks | reference phase toggled by 5 steps every 10 cycles from reset: cal_fail after four calibrations, never locked, then the same request served |

Two of 16 checks fail (logic bench, signoff sim at commit f5ccf87, model with the nominal figures, 2.7 s
of CPU with the cold starts' bias wait): the level changes from FCW 6 to 12 and 12 to 6 read |P| of 3.94
and 3.06 steps on the first compared cycle, and lock again 21 and 22 cycles later (22 and 23 at
2b708ae). This is the ring's real phase step from the codes'
arrival after the fref_s edge, (FCW_old - FCW_new) f_ref t_arrival, which P reads correctly. With the
codes on the fref_s edge from the request on, the same changes read 0.94 and -0.06 steps
(`caiven_model nominal relock-parts` with `clock_delay=0 switch_delay=1e-15 code_delay=1e-15`). Before
commit 0b37c2a the count-slip correction was skipped on that interval, and with the codes on the edge
the change from 12 to 6 read -18.06 steps (doc/failures/level_change_slip_at_switch.md). Earlier
failures of these cases, a whole count off at the retime decision point, are in
doc/failures/level_change_at_retime_point.md.

## Tests

`make model-test` (part of `make unit-test`) checks the equations on cases with known answers: the
z-domain transfer (4.01 MHz and 0.79 dB at a = 0.072, 6.24 MHz at a = 0.1), the tone fit, the
bandwidth and peaking summary with the peak first and last and with garbled input, the ring words
against Table 3.4, the frequency law and its load and range terms, the phase and the vbp settling
integral with an opening seen late and a bypass closed again, the decision instants of the retime
flop, one sampler and the alignment flop, the phase window with a leading and a lagging clock, the
parameter file with garbled, unknown and missing lines, a 6-step reference step through the whole
model, the relock with the codes on the fref_s edge (first compared P within a step) and 90 ps after
it (P moves by (FCW_new - FCW_old) f_ref 90 ps 18 steps, 2.43 steps, within one step, in both
directions), and the bias wait: band search one count after the core's wait, and with the nominal
figures a 256-cycle wait moving the ring by -0.083% from band search to lock and the integral word by
1.70 LSB afterwards, against -0.0004% and 0.04 LSB with the core's wait. It also checks the tone
windows (4000 cycles at 250 kHz, 2000 at 500 and 750 kHz, 1000 from 1 MHz, and a tone off the grid or
of no depth fails).

The phase-noise sum is checked on a ring of white delay noise alone (its free spectrum W/(2πf)² above
the loop's bandwidth, and twice W giving √2 in jitter), the TDC quantisation of T/18 at 3.0 GHz through
the loop (1.17 ps, against the hand figure of 1.2, with even decisions of 8 ps), frequency noise turned into delay noise as
S_f/(f0 2πf)², and noise files with a negative, missing, garbled or falling line. The TDC steps are
checked on the nominal decisions of 4 and 12 ps at 3.0 GHz (steps of 10.52 and 26.52 ps, 6.68 ps rms
spread over the cycle), on steps of 8 and 29 ps in both orders (7.49 ps rms) and on even steps (w²/12).
The step that holds a phase is found across the wrap and with the widths swapped, the TDC share follows
the wide step with the lock point in it and the spread figure with the lock point in the narrow one,
and no, negative, garbled or empty steps, a garbled decision and no frequency fail. tests/model/test_isf.py
checks the ISF fit on edge trains with known kicks of either sign, a wrong period guess and a transient
inside the excluded span, with kicks or edges out of order and too few edges failing, the crossing and
phase helpers, the split of white and flicker noise (and the two densities swapped), and the cycle grid.

tests/model/test_bench_model.py checks the bench's own arithmetic: the band nearest at mid code in both
orders, a band of one code passed over by the settled band, the time constant of 1 Mohm into 50 pF
(50 us, and twice that with twice the capacitor) with a falling, ragged or flat sweep failing, the vbp
step of 0.52 mV at -19.4 GHz/V (-0.331% at 3.05 GHz) with the two ring runs swapped failing, and the ss
case with every band but the settled ones and their neighbours cut to mid code, whose cold start must
print the same as the full file while a band at code 0 alone must fail.

The figure spread case runs the ss parameter file of the model bench (tests/cases/model/ss_parameters.txt,
written by the bench at commit 40b0ea5) and two copies with every band point shifted by up to 1e-7. The
bandwidth and peaking at FCW 12 must agree within 0.15 MHz and 0.15 dB, one cold start must spread
wider than the average of 16, and the relock from FCW 6 to 12 must agree within 8.5 ps for its worst
switch and 3 ps for its mean. The case takes about a minute of CPU. `tools/model_spread.py PARAMETERS
COMMAND [NAME=VALUE ...] --trials N` runs any command on N such copies (the first unshifted, seed 1) and
prints each figure's range.

The settling time is checked on fref_s every 4 ns and a clock 0.2% off for 40 reference cycles after the
request and exact after it, for either sign: a 16-cycle window is within 0.1% once less than half of it
is off, so the answer is 48 cycles (192 ns, within 4 ns). A step of 10 cycles must settle over 100 ns
sooner, a clock off to the end must read one period past the span, and no clock or a span shorter than
a window must fail. The walk through the pairs must take 56 steps over 56 distinct ordered pairs and
end where it began, and a walk of one level must fail. The level-switching run on the nominal figures
from one start must keep every pair, the request during a change, the drifted level revisited and
both levels not visited during the drift within 0.1% and 30 ps at 0.5 us, take the relock rows over
those cases too, lock the level without codes, and recalibrate after the ring step. The level at the
same FCW not visited during the drift reads +0.0047% and +8.6 ps there and the one at FCW 7 -0.0052%
and +9.5 ps (commit 2513dfa), and -0.0019% and +8.5 ps and -0.0042% and +8.2 ps with the carry through
each side's slope (commit 79d62e2). Without the drift carry the first read +0.36% and -23.7 ps and was a
listed miss.

The wander case runs `wander` at FCW 12 on the ss parameter case, which must stay under 3 ps rms. It read
4.82 ps rms with the fine term on the integral word alone and reads 1.58 ps with the one-cycle kick of
the integral dither (doc/failures/fine_term_proportional_kick.md).

The change from FCW 12 to 6 with the codes on the edge read -1.06 steps from the longer bias wait on
and was a listed miss up to commit 9b8e64f. With the fine term's kick of the integral dither it reads
-0.06 steps and passes (commit 7397c04).

## Open points

- Only the settled bands and their neighbours run on the real bias and DACs. The bands that no level
  locks are read at I = 64 alone on sources and held flat in the model, which the 0.75 ns between a
  band switch and its weights sees at the first step of a level's band search. A calibration that lands
  on such a band ends in `cal_fail` (doc/failures/level_step_flat_band.md).
- clock_delay, switch_delay and code_delay are estimates, not measured by the bench: it writes 40 ps,
  50 ps and 0.8 ns at every corner (benches/bench_model.py). The relock depends on them little since
  commit 724eb32. With all three doubled (code_delay 1.4 ns, the largest the parameter file takes) or
  halved, the relock reads 8 to 20 ps at every corner on the block runs of the signoff run of 0baeaad,
  while the first compared P moves with them, from 1 to 7.5 steps.
- The vbp settling is taken in the FCW 12 band and applied to every band. The load gates' drains sit at
  mid-supply in the bias run, and the running ring's own average leakage is not simulated.
- The range input gives 1.6 to 1.7 and 2.4 to 3.1 times the x1 unit over the corners, where its ports'
  description promises 3 and 9.
- The sampler replay drives each flop through 100 ohm, so the ring node's own kick-back is left out.
- Mismatch is not in the model, and its noise enters only through the `jitter` command's sum, not the
  event loop.
