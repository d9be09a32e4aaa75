# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in transient. The random jitter
of Caiven is therefore an estimate built from simulated sensitivities and device noise, and every
figure on this page is one. The noiseless model's own slow cycle (signoff/pending, fine_phase_wander)
is deterministic and is not counted here as random jitter.

The model bench measures the sources at the settled FCW 12 setting of its corner (band, integral code,
vbp and both weights from its own bias and DAC run) through benches/isf.py, then the loop model adds
them up through the loop and integrates the output phase noise from 100 kHz to 100 MHz at 3.0 GHz.
It prints `jitter_ps`, which the specification's jitter rows read, beside the share of each source,
and its log states that these are estimates of the model fed by schematic block runs.

## Sources

| Source | Run | What the estimate takes from it |
|---|---|---|---|
| Ring devices, ISF | one transient of the ring at 200 steps a cycle with 48 kicks of 0.2 fC, three on each of the 9 main and 7 interpolating nodes | delay added per injected charge, h (s/C), against the kicked node's own phase |
| Ring devices, noise | .noise with all 16 nodes held at their voltages at 4 instants of the cycle | white level and flicker coefficient of the current into each node |
| Bias (vbp) | .noise of bias_mirror with both weight_dac, bypass open, loaded by the ring's gates | vbp noise from 100 kHz to 100 MHz, times df/dvbp of the bench's two ring runs |
| Weight DACs | the same run, vw_int and vw_main | each weight's noise, times df/dvw from two ring runs with the weight moved by ±5 mV |
| Supply | two ring runs at vdd ± 5 mV, the ring's code drives held at the nominal supply | stated as a sensitivity, which overstates the IP's own (the analog top's figure is not measured), no supply noise is assumed |
| TDC quantisation | the model's sampler crossings and decision instants (doc/model.md) | the step widths at the carrier and the step that holds the lock point, once a reference cycle |
| Proportional dither | | one unit of the settled range, uniform over one unit each reference cycle |
| Integral dither | | one integral LSB at the settled code, the same way |

### ISF

The kicks are 2 ps triangular current pulses into the node. The nodes take turns a whole cycle apart,
and each of the three rounds comes a twenty-seventh of a cycle later than the one before, so the main
nodes, which switch a ninth of a cycle apart, together sample their own phase on an even grid. The
delay of each kick comes from one least-squares fit over the 18 edge classes of the main nodes (an
offset for each class, one period, and one step for each kick). Edges within half a cycle after a kick
carry its transient and are left out. The fit leaves a few fs of residual against shifts of 0.1 to
0.5 ps.

Because the ring's stages are alike, the kicks of the main nodes are pooled into one ISF against the
node's own phase, and those of the interpolating nodes into another. The same holds for the noise
points: each of the 4 held instants gives all 16 nodes, and the instants are a thirty-sixth of a cycle
apart.

The kicked run takes vbp and the weights from sources at the levels of the bench's bias and DAC run,
as the bench's far bands do, because the real blocks doubled its CPU time. The noise deck holds the
ring's 9 stages and 7 interpolating gates alone: below 100 MHz the bank and proportional switches
reach the nodes only through open capacitors, and gates add no channel noise. vbp and the weights are
sources there too, since their noise is counted through df/dv, so it is counted once.

### Sum

The excess delay of the ring grows at the rate h(t) i(t) for a noise current i into a node. For white
noise of density S_w(t) the rate has the density ⟨h² S_w⟩, the mean over the cycle, and for flicker
of density F(t)/f it has ⟨h √F⟩² / f. The nodes are independent, so their terms add.

The noise run gives the sum of a node's devices only. Their flicker upconverts through the mean of h
over each device's own share, which the sum can not separate, so we take ⟨|h| √F⟩², an upper bound
for any split of the node's noise among its devices. The flicker figure is therefore a bound, not a
best estimate.

The model takes the linear loop with the design gains, a = 0.072 and r = a²/8 with two cycles of
latency (model/analysis.cpp, the transfer that the z-domain unit test checks), as H(f). Noise at the
ring passes 1 − H, and TDC quantisation passes H. A first-order sigma-delta shapes its error e by
1 − z⁻¹ in frequency, so the phase it leaves is e itself times the step's phase over one reference
cycle: U/(f_ref f0) for the proportional unit U, and the same with the integral LSB.

### TDC steps

Sampler i flips where the n0 phase at the fref_s rise equals its crossing less f0 times its decision
instant for that crossing. The 18 flips of the parameter file, taken at the carrier, bound 18 steps
of unequal width w_i, because the samplers decide later after a falling crossing than after a rising
one. At ss on the scaled ring they decide 8.2 and 18.5 ps after the crossing, so the steps alternate
about 8 and 29 ps.

For a phase spread evenly over the cycle the error of one sample has the variance
Σw_i³/(12 Σw_i). A phase held inside one step by a dither smaller than that step sees w²/12 of the
step that holds it. The loop holds the phase at its lock point, but the ring's own noise (several ps
rms) and the slow cycle of the fine window move it over about a step, so neither case holds alone. We
take the larger of the two. The lock point is the n0 phase at the fref_s rise after a cold start at
FCW 12 in the noiseless model, from the mean time to the next clk_out rise over 1000 cycles and the
buffer delay. The bench prints the lock step, the widest and narrowest steps, the spread figure and
the figure taken (jitter_tdc_lock_step_ps, jitter_tdc_widest_step_ps, jitter_tdc_narrowest_step_ps,
jitter_tdc_uniform_rms_ps and jitter_tdc_sample_rms_ps).

The steps are those of the samplers without mismatch, since the model bench has no mismatch runs.
The tdc bench's worst seed widens a step further (below).

## Assumptions

- The kit's model cards (models/ngspice/7nm_TT.pm, _SS and _FF) have empty noise sections, so .noise
  uses BSIM-CMG's default flicker coefficients. We therefore give the figure with and without the
  ring's flicker: 7.22 and 6.80 ps at ss, 3.91 and 3.61 ps at tt, 2.69 and 2.47 ps at ff. The bias and DAC spectra keep their
  own flicker in both, which is small against their white part above 100 kHz.
- The ring devices are drawn at l = 40n. The kit's own cells use 20 nm only, so the ring's noise and
  speed at 40 nm are a model figure, not a drawn device. Two stacked 20 nm gates carry about a quarter
  less current with a fifth more gate capacitance, and their noise against their own current is the
  same for flicker and up to 11% higher in the white part (benches/stack_noise.sp,
  doc/failures/ring_length_stack.md). A drawn ring resized to the same current would therefore move
  the ring's white share by up to about a tenth.
- Both sigma-delta errors are taken as uniform and white. A first-order modulator with a slow input
  gives tones rather than white noise, at the same power.
- The ring runs 0.46% slower while fref_s is high than while it is low
  (doc/failures/loop_band_run_half_cycle.md). This moves the phase at 250 MHz and its harmonics, above
  the 100 MHz end of the integral, so it shows as a reference spur and is not in the estimate.
- The kick size (0.2 fC, about 2% of a node's swing charge) was not varied, so the ISF's linearity at
  that size is assumed.
- The df/dv runs take the model bench's own 40 steps a cycle and read the frequency over one period.
  We reran the two vw_int decks of the ss run by hand at 200 steps a cycle over six periods, and df/dvw
  came to 3.73 GHz/V against the bench's 3.71 GHz/V. The frequency itself read 0.56% higher at the
  finer step, in both decks alike, so the difference of the two runs is sound while their absolute
  frequency is not.

## Results

The figures below are those of the first ring, before it was scaled by three (next section). They come
from `signoff sim signoff/caiven.toml model --corner CORNER` of the model bench, one run a corner, at 5206a4a for tt and ss and at ae2b903 for ff (the same bench, with one more log
line). They are estimates of the model, fed by the schematic block runs of the same corner, and none
is the jitter of a noisy transient. The setting is FCW 12, in the band that the
model settles to, at the measured integral code nearest its settled code (66.9 at tt, 76.2 at ss, 72.6
at ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps, ring flicker bound included (ps rms) | 3.91 | 7.22 | 2.69 |
| jitter_without_flicker_ps, ring flicker left out (ps rms) | 3.61 | 6.80 | 2.47 |
| Ring devices, thermal (ps) | 2.92 | 5.65 | 1.84 |
| Ring devices, flicker bound (ps) | 1.51 | 2.43 | 1.08 |
| Proportional dither (ps) | 1.43 | 3.17 | 0.87 |
| TDC quantisation (ps) | 1.17 | 1.17 | 1.17 |
| Integral dither (ps) | 0.89 | 1.30 | 0.64 |
| Weight DAC, vw_int (ps) | 0.50 | 1.03 | 0.25 |
| Bias, vbp (ps) | 0.27 | 0.29 | 0.33 |
| Weight DAC, vw_main (ps) | 0.06 | 0.13 | 0.02 |
| Ring frequency at the setting (GHz) | 2.993 | 3.015 | 3.013 |
| Band, bank word, integral code of the runs | 23, 72, 64 | 30, 49, 80 | 14, 114, 80 |
| ISF of the main nodes, rms and peak (s/C) | 917, 2519 | 1986, 4990 | 522, 1390 |
| ISF of the interpolating nodes, rms and peak (s/C) | 69, 212 | 237, 696 | 37, 93 |
| ISF fit residual (fs) | 4.1 | 15.9 | 2.2 |
| Proportional unit, integral LSB (MHz) | 4.05, 2.51 | 9.00, 3.67 | 2.48, 1.81 |
| Supply sensitivity with the code drives at the nominal supply, magnitude (ppm/mV) | 3157 | 4730 | 2274 |
| CPU of the jitter part, of the whole bench (s) | 202, 761 | 211, 890 | 312, 1195 |

The shares add in power to the total. The ring's thermal noise leads at every corner, and at ss the
ISF of the main nodes is twice that of tt, which doubles it. The proportional dither is next at ss,
because its unit there is 9 MHz where the plan asks about 1 MHz. The unit and LSB rows come from the
model's `jitter` command on the run's own parameter and sources files, since the bench does not print
them.

ss is the worst corner. On the first ring its estimate missed the 5 ps row and the 4 ps stretch row
(doc/failures/jitter_ss_ring_noise.md). tt met both, the stretch row by 0.09 ps only, and ff met
both.

The model bench is allowed 15 CPU minutes (900 s) a corner. The jitter part adds 202 s at tt, 211 s at
ss and 312 s at ff, most of it in the kicked ring run (140, 154 and 230 s). tt stays within the budget,
and ss by 10 s only. ff takes 1195 s and misses it. Its block runs alone take 882 s
(doc/failures/model_bench_cpu_ff.md).

## Scaled ring

The ring now has three times the fins and bank capacitance at the same frequency (doc/ring.md), and
the vbp filter resistor is a third of its first value (doc/bias_dac.md). The thermal jitter of a ring
goes about as one over the square root of its power, so this aims at the ring's thermal share, which
led at ss. The figures come from `signoff sim signoff/caiven.toml model` at 0cc8abf for ss and at
3351b44 for tt (the same blocks, the bench running two more bands at their ends), and like those above
they are estimates of the model fed by the schematic block runs of the corner. The setting is FCW 12,
in band 23 (word 72) at I = 48 and 3.029 GHz at tt, and in band 29 (word 52) at I = 80 and 3.023 GHz
at ss.

| Figure | tt, first ring | tt, scaled | ss, first ring | ss, scaled |
|---|---|---|---|---|
| jitter_ps, ring flicker bound included (ps rms) | 3.91 | 2.64 | 7.22 | 4.74 |
| jitter_without_flicker_ps (ps rms) | 3.61 | 2.51 | 6.80 | 4.46 |
| Ring devices, thermal (ps) | 2.92 | 1.61 | 5.65 | 3.69 |
| Ring devices, flicker bound (ps) | 1.51 | 0.82 | 2.43 | 1.59 |
| Integral dither (ps) | 0.89 | 1.17 | 1.30 | 1.43 |
| Proportional dither (ps) | 1.43 | 0.57 | 3.17 | 1.18 |
| TDC quantisation (ps) | 1.17 | 1.17 | 1.17 | 1.17 |
| Weight DAC, vw_int (ps) | 0.50 | 0.63 | 1.03 | 1.08 |
| Bias, vbp (ps) | 0.27 | 0.49 | 0.29 | 0.54 |
| Weight DAC, vw_main (ps) | 0.06 | 0.02 | 0.13 | 0.15 |
| ISF of the main nodes, rms (s/C) | 917 | 311 | 1986 | 771 |
| ISF of the interpolating nodes, rms (s/C) | 69 | 36 | 237 | 142 |
| ISF fit residual (fs) | 4.1 | 3.3 | 15.9 | 3.7 |
| Proportional unit, integral LSB (MHz) | 4.05, 2.51 | 1.61, 3.33 | 9.00, 3.67 | 3.35, 4.06 |
| Supply sensitivity with the code drives at the nominal supply, magnitude (ppm/mV) | 3157 | 3185 | 4730 | 5077 |
| CPU of the jitter part, of the whole bench (s) | 202, 761 | 311, 1044 | 211, 890 | 196, 996 |

The estimate now meets the 5 ps row at both corners run. ss misses the 4 ps stretch row by 0.74 ps, and
tt meets it. The ring's thermal share fell by a factor of 0.55 at tt and 0.65 at ss, near the 0.58 of
the power alone, and the main nodes' ISF by 2.9 and 2.6 times. The setting moved in both corners,
to another code at tt and another band at ss, which accounts for the spread. The proportional unit
fell by about three as expected, and its dither with it, since the proportional loads were not scaled.
The integral LSB grew with the slope of the new setting's band at its code. vbp doubled its share
because the smaller filter resistor puts its pole near 10 kHz, and it remains small. ff was not run
on the scaled ring.

The loop rows moved within their limits. The scaled ring gives bandwidth 3.89 and 4.08 MHz at FCW 6
and 12 at tt and 4.13 and 4.21 MHz at ss, peaking 0.25 and 0.63 dB at tt and 0.21 and 0.40 dB at ss,
relock 0.012% and 3.6 ps at tt and 0.020% and 2.6 ps at ss, and cold_start locked at both. The signoff
run of 7e4d01c on the first ring gave 3.92 and 4.27 MHz, 0.36 and 0.52 dB, 0.0178% and 5.0 ps at tt,
and 3.85 and 3.79 MHz, 0.47 and 0.81 dB, 0.0175% and 18.3 ps at ss, with the relock then taken from 64
switches of one pair rather than the worst pair of the level-switching run.

Two gaps of the bench showed up on the scaled ring and were closed: it held flat the band that the
level-switching run's ring step calibrates into at ss, and the band on the far side of FCW 9's target
at tt, where the vbp settling sent band search (doc/failures/level_step_flat_band.md). The bench now
runs the ends of both bands around each level's target. The ss run repeated with it at 87928ec gave
every figure above to the digits printed. The bench took 1044 CPU s at tt, and 996 s at ss before the
second change and 1357 s after it, against its 900 s, where the first ring took 761 and 890 s.

`make jitter-plot` (JITTER_CORNER=ss for ss) draws the phase noise by source from the spectrum that the
run left in its folder into doc/phase_noise_CORNER.png. doc/phase_noise_ss.png is generated so from the
model bench run at ss of acbacd1 (`signoff sim`, schematic block runs, model, static out_buffer), whose
jitter_ps is 4.53 ps (4.28 ps without the ring's flicker), in 1,254 CPU s.

## Measured TDC steps

Up to commit 7002b45 the estimate took the TDC quantisation as even steps of T/18, 1.17 ps at every
corner in the tables above. With the steps taken from the crossings and decision instants (TDC steps,
above) the bench gave the figures below (`signoff sim signoff/caiven.toml model --corner tt,ss,ff` at
917e0a0, estimates of the model fed by the schematic block runs of each corner). The other sources
are those of the scaled ring.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps, ring flicker bound included (ps rms) | 2.97 | 4.71 | 2.45 |
| jitter_without_flicker_ps (ps rms) | 2.85 | 4.46 | 2.37 |
| TDC quantisation share (ps) | 1.83 | 1.73 | 1.84 |
| Step holding the lock point (ps) | 29.0 | 27.3 | 29.2 |
| Widest and narrowest step (ps) | 33.6, 5.7 | 33.4, 6.7 | 33.1, 5.7 |
| Error of one sample, spread over the cycle and taken (ps rms) | 8.28, 8.37 | 7.88, 7.89 | 8.20, 8.43 |
| Ring devices, thermal and flicker bound (ps) | 1.60, 0.84 | 3.52, 1.50 | 0.99, 0.59 |
| Integral and proportional dither (ps) | 1.14, 0.50 | 1.33, 1.18 | 0.84, 0.29 |
| Weight DAC vw_int, bias vbp (ps) | 0.65, 0.48 | 1.06, 0.51 | 0.36, 0.57 |
| CPU of the jitter part, of the whole bench (s) | 112, 490 | 112, 512 | 122, 605 |

The lock point sits in a wide step at every corner, and the spread figure is within 3% of the lock
step's, so the choice between them moves the share little here. The TDC share is 1.5 to 1.6 times the
even-step figure, and the ss total rose from 4.53 ps (acbacd1) to 4.71 ps. The 5 ps row is met at
every corner, and the 4 ps stretch row is missed at ss by 0.71 ps.

These are the steps without mismatch. The tdc bench's worst seed at ss (seed 5, DNL 0.922, CI run of
ece42a6) would, if that figure is its widest step, give a step of 1.922 T/18, about 35.4 ps. Taken as
the lock step it gives 10.2 ps rms a sample, a TDC share of about 2.24 ps and an ss total of about
4.92 ps, still inside 5 ps by 0.08 ps. The model bench can not run that seed without the tdc bench's
mismatch runs (about 490 CPU s a corner).
