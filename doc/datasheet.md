# Caiven datasheet

Caiven is a clock generator IP for one compute tile on ASAP7. It is an all-digital PLL that multiplies a
shared 250 MHz reference by an integer FCW from 6 to 12, so the tile clock runs from 1.5 to 3.0 GHz with
no divider. The oscillator is an interpolative ring of nine main NOR stages and seven interpolating NOR
gates, after Portable design of ADPLL for TV applications (W. Altabban, 2009). Its sampled state is the
TDC, with a step of 1/18 of the period (18.5 ps at 3.0 GHz, 37 ps at 1.5 GHz), so the TDC needs no gain
calibration. Eight level registers hold the calibrated codes of eight voltage-frequency levels, and a
tile moves between them by a request and acknowledge handshake.

The analog blocks are hand-written SPICE on the kit's low-threshold FinFETs, and the loop logic is
synthesisable SystemVerilog. The design is pre-layout. Every figure below is from the schematic, from the
C++ loop model fed by block runs of the schematic at the same corner, or from a hand calculation, and
says which.

| Condition | Range |
|---|---|
| Supply | 0.665 to 0.735 V (ss at 0.665 V and 125 °C, tt at 0.70 V and 25 °C, ff at 0.735 V and -40 °C) |
| Junction temperature | -40 to 125 °C (a calibrated level follows part of it, see Level changes) |
| Reference | 250 MHz |
| Output | FCW x 250 MHz, FCW 6 to 12 |
| Load on clk_out | 20 fF of tile clock root |

## Block diagram

```
 ref_in ──► ref_retime ──fref_s──► tdc_sampler ──state[8:0]──┐
 250 MHz        │  └──ckr──► phase_counter ──count[4:0]──────┤
                │                 ▲ ckv                      ▼
                └──clk_ref──────────────────────────► caiven_core (SystemVerilog, clk_ref)
                                  │                          │ cap[7:0] wint/wmain[6:0] prop range ring_en
   bias_mirror ──vbp, vtop, vfloor──► weight_dac ×2 ──vw_int, vw_main─┤
                                  │                          ▼
                                  └────────────── dco_ring (9 main + 7 interpolating NOR) ──► out_buffer ──► clk_out
```

The analog top (spice/caiven_analog.sp) holds the bias mirror, both weight DACs, the ring, the nine
samplers, the phase counter, the reference retiming, the output buffer, the phase alignment flop and one
kit inverter for each logic output. The loop is a type-II dual-path filter. The proportional path
switches small loads on the ring nodes every reference cycle, and the integral path moves the two
interpolation weights. New codes reach the ring two reference cycles after the fref_s edge that measured
them. The design loop has a bandwidth of 4.0 MHz with 0.8 dB of peaking, and two calibrations (integral
gain and proportional unit) normalise its gain over bands and corners.

## Ports

The IP's ports to the tile are those of the analog top and of caiven_core. `clk_ref` is the buffered
reference out of ref_retime, and every port of the logic is synchronous to it unless stated.

| Port | Dir | Width | Timing | Meaning |
|---|---|---|---|---|
| ref_in | in | 1 | 250 MHz | shared reference, driven by a kit-size inverter (the benches use 20 ps edges through 100 ohm) |
| clk_out | out | 1 | FCW x 250 MHz | tile clock into 20 fF of clock root |
| clk_ref | out | 1 | 250 MHz | clock of the logic and of the configuration port |
| vdd, vss | | | | one supply for the whole IP (see Supply sensitivity) |
| rst_n | in | 1 | asynchronous assertion, released on a rising clk_ref edge | reset, active low |
| level_request | in | 1 | asynchronous, two-flop synchroniser | request for the level on `level` |
| level | in | 3 | stable from before the request until level_ack rises | requested level |
| level_ack | out | 1 | registered | the level was read; falls after the request has fallen |
| config_write | in | 1 | synchronous | writes config_fcw to level config_level |
| config_level | in | 3 | synchronous | level written |
| config_fcw | in | 4 | synchronous | FCW of that level, 6 to 12 |
| locked, cal_fail, fcw_error, rail, clamp, bubble | out | 1 each | registered | status bits (below) |
| integral | out | 19 | registered | integral word I, unsigned 7.12 |
| phase_error | out | 14 | registered | P, signed, 4 fractional bits, in TDC steps |
| override_* | in | | static | start from given codes instead of calibrating, for test; tied low in use |

Inside the IP the logic reads `state[8:0]`, `count[4:0]` and `align` on the falling clk_ref edge, 2 ns
after fref_s, which is the one timing exception of the logic. It drives `cap[7:0]`, `wint[6:0]`,
`wmain[6:0]`, `prop[14:0]`, `range[1:0]`, `ring_en` and `bias_bypass` high for on. Each code input of
the analog top (`cap_b*`, `wint_b*`, `wmain_b*`, `prop_b*`, `range_b0`, `range_b1`, `ring_en_b` and
`bypass_b`) passes one kit inverter before its block and takes the complement of caiven_core's bit, so
the tile inverts every code line, as the cosim wrapper (rtl/caiven_cosim.sv) does for the benches.

### Status bits

| Bit | High when |
|---|---|
| locked | \|P\| stayed within 2 TDC steps for 32 compared cycles, the sequencer runs the level and no load settles |
| cal_fail | a calibration failed or a wait ran past its bound; the ring is held and level requests are still taken |
| fcw_error | the last FCW written was outside 6 to 12 and was refused |
| rail | the integral sigma-delta clipped on its last update |
| clamp | the integral word sits at a limit of its span |
| bubble | the last TDC word was repaired or invalid |

Lock is lost when \|P\| exceeds 6 steps for 4 compared cycles, when the integral word reaches a clamp,
or after three invalid TDC words without 32 valid ones between them.

## Level registers

Each of the eight levels holds the fields below. Reset leaves every level at FCW 6 without codes.

| Field | Width | Format | Written by |
|---|---|---|---|
| FCW | 4 | 6 to 12 | config_write; clears the valid bit |
| band | 5 | 0 to 31 | calibration |
| integral word | 19 | unsigned 7.12 | calibration, and the running word when the level is left in lock |
| g_I | 8 | unsigned 2.6 | integral gain normalisation |
| g_P | 8 | unsigned 2.6 | proportional unit normalisation |
| range | 2 | 0 is x1, 1 is x3, 2 and 3 are x9 | proportional unit normalisation |
| phase offset | 11 | signed, units of T_ref/4608 (0.868 ps) | phase alignment, and the running offset when the level is left in lock |
| valid | 1 | | set when the codes are stored; cleared by a new FCW or by loss of lock |

## Start-up

After reset the sequencer brings up level 0 (FCW 6) in these steps:

1. The ring is held by ring_en with the preset codes (band 16, I = 64, 7 loads at x1) and the vbp filter's bypass closed, for 16 cycles.
2. The bypass opens and the sequencer waits 65,536 reference cycles (262 us), about 11 time constants of the vbp filter at ss, so calibration sees a settled ring.
3. Band search counts the ring over 64 reference cycles at each step of a binary search and picks the band nearest the target.
4. Gain normalisation steps I by ±16 LSB and counts 256 cycles at each end, which gives g_I. The proportional unit is counted the same way with 0 and 14 loads and picks the range and g_P.
5. The loop closes in the acquisition gear for 32 cycles, then waits for lock.
6. Phase alignment steps the level's phase offset until the alignment flop reads clk_out on the fref_s rise.
7. The codes are stored for the level, and the sequencer runs it.

Every wait has a bound in reference cycles, and each level has three retries. A level that can not
lock ends in FAIL with `cal_fail` high after about 60 us of tries, and a request still brings it back to
step 1. In the model on the ss parameter file a level without codes locks 12.2 us after its request (model
at 7397c04), so a cold start takes about 275 us, most of it the bias wait.

## Level changes

1. The tile sets `level`, then raises `level_request`.
2. The sequencer takes the request in RUN or FAIL, at the earliest two cycles later, and raises `level_ack`. The tile may change `level` once it sees the acknowledge.
3. The level left in lock writes back its running integral word and phase offset.
4. The new level's stored codes are loaded. They reach the ring on the second clk_ref edge after the load (D + 2), R_R takes the new FCW on edge D + 4, and the first compared update is on edge D + 5.
5. A level without stored codes goes through steps 3 to 7 of the start-up instead.

The specification asks for 0.1% in frequency and 30 ps of mean phase error 0.5 us after a change between
FCW 6 and 12 (rows relock_frequency and relock_phase below). In the model's level run on the ss
parameter file, the worst of 896 changes between all pairs of eight levels was 0.0181% and 19.1 ps, and
every change was within 0.1% by 120 ns (model at 7397c04).

A level not visited while the ring drifted takes the drift carried from the running level when it is
loaded (doc/logic.md). A calibrated level follows a drift of about 24 integral LSB, about 3% of the
frequency near 3.0 GHz (integral LSB of 3.33 and 4.06 MHz at tt and ss, model bench at 3351b44 and
0cc8abf, model fed by schematic block runs), and a larger drift clamps the integral word, drops lock
and calibrates the level again. At ss the bands run 13 to 15% slower at 125 °C than at -40 °C (dco
bench, CI run of 591c485 and `make crossings` at ad1ea6e, schematic), so lock is not held while the die
warms across the whole range.

## Performance

The rows of the specification, at the three corners, with the margin of each figure. A row open in
signoff/pending is listed under Known limits with what it needs.

<!-- generated part specification -->
Figures of the run of 591c485 (`signoff run signoff/caiven.toml`, build/ci/caiven/report.json), generated by tools/datasheet.py. Each cell is the figure with its margin to the limit in brackets, negative where the row is not met.

| Row | Limit | Unit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|---|
| band_low | at most 1.5 | GHz | 0.7849 (+0.7151) | 0.4559 (+1.044) | 1.378 (+0.1218) | schematic | met |
| band_high | at least 3 | GHz | 4.996 (+1.996) | 3.62 (+0.6196) | 6.851 (+3.851) | schematic | met |
| band_overlap | at least 20 | % | 48.93 (+28.93) | 47.14 (+27.14) | 44.65 (+24.65) | schematic | met |
| tdc_dnl | at most 0.3 | LSB | 0.9164 (-0.6164) | 0.9176 (-0.6176) | 0.8492 (-0.5492) | schematic | not met, open |
| duty | at most 3 | % | 1.759 (+1.241) | 2.056 (+0.9442) | 2.052 (+0.9482) | schematic | met |
| power | at most 30 | mW | 8.765 (+21.23) | not judged | not judged | schematic | met |
| lock_typical | at least 1 | - | 1 (+0) | not judged | not judged | schematic | met |
| lock | at least 1 | - | 1 (+0) | 1 (+0) | 1 (+0) | schematic | met |
| static_phase_error | at most 20 | ps | not measured | not measured | not measured |  | not met, open |
| model_agreement | at most 20 | % | 10.92 (+9.085) | 16.79 (+3.211) | 4.695 (+15.31) | schematic | met |
| bandwidth_low | at least 3 | MHz | 4.038 (+1.038) | 3.919 (+0.9188) | 3.117 (+0.1165) | model, from block runs on the schematic | met |
| bandwidth_high | at most 5 | MHz | 4.122 (+0.8782) | 4.207 (+0.7934) | 4.114 (+0.886) | model, from block runs on the schematic | met |
| peaking | at most 2 | dB | 0.6129 (+1.387) | 0.5391 (+1.461) | 0.5108 (+1.489) | model, from block runs on the schematic | met |
| relock_frequency | at most 0.1 | % | 0.01571 (+0.08429) | 0.01601 (+0.08399) | 0.0165 (+0.0835) | model, from block runs on the schematic | met |
| relock_phase | at most 30 | ps | 3.682 (+26.32) | 2.478 (+27.52) | 3.174 (+26.83) | model, from block runs on the schematic | met |
| cold_start | at least 1 | - | 1 (+0) | 1 (+0) | 1 (+0) | model, from block runs on the schematic | met |
| jitter | at most 5 | ps | 2.965 (+2.035) | 4.694 (+0.3055) | 2.447 (+2.553) | model, from block runs on the schematic | met |
| logic_bench | at most 0 | - | 2 (-2) | not judged | not judged | model, typed-in nominal figures | not met, open |
| logic_reset | at most 0 | - | 0 (+0) | not judged | not judged | RTL | met |
| flow_setup_slack | at least 0 | ns | not measured | not judged | not judged |  | not met, open |
| flow_hold_slack | at least 0 | ns | not measured | not judged | not judged |  | not met, open |
| flow_violations | at most 0 | - | not measured | not judged | not judged |  | not met, open |

The stretch rows are printed and gate nothing.

| Row | Limit | Unit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|---|
| duty_stretch | at most 1.5 | % | 1.759 (-0.2588) | 2.056 (-0.5558) | 2.052 (-0.5518) | schematic | missed |
| jitter_stretch | at most 4 | ps | 2.965 (+1.035) | 4.694 (-0.6945) | 2.447 (+1.553) | model, from block runs on the schematic | missed |

Rows judged at some corners only: power at tt, lock_typical at tt, logic_bench at tt, logic_reset at tt, flow_setup_slack at tt, flow_hold_slack at tt, flow_violations at tt.
<!-- end of generated part specification -->

The transistor loop rows (lock, static_phase_error, model_agreement) come from the specification's
two-run scheme at FCW 12: the model's cold start at the corner places a transistor deck of the whole
analog top in lock, which holds eight samples and then follows a reference phase step. The jitter rows
are estimates of the model from the ISF and .noise runs of the schematic blocks, because ngspice has no
periodic noise analysis.

### Doubled wire loads

Nothing is drawn yet, so every net carries the estimated 0.15 fF. The study below reruns every row with
the ring and TDC wire loads doubled.

<!-- generated part wire-loads -->
From doc/wire_loads.md (generated by `make wire-study`, which lists its runs), margins in the row's unit, negative where the row is not met:

| Row | Corner | Limit | Unit | wire_scale 1 | Margin | wire_scale 2 | Margin | Move | Source | Note |
|---|---|---|---|---|---|---|---|---|---|---|
| band_low | tt | at most 1.5 | GHz | 0.78486 | 0.71514 | 0.78319 | 0.71681 | -0.001673 | schematic |  |
| band_low | ss | at most 1.5 | GHz | 0.45587 | 1.0441 | 0.45503 | 1.045 | -0.000838 | schematic |  |
| band_low | ff | at most 1.5 | GHz | 1.3782 | 0.12177 | 1.3748 | 0.12515 | -0.00338 | schematic |  |
| band_high | tt | at least 3 | GHz | 4.9956 | 1.9956 | 4.9698 | 1.9698 | -0.02583 | schematic |  |
| band_high | ss | at least 3 | GHz | 3.6196 | 0.61964 | 3.5943 | 0.59431 | -0.02533 | schematic |  |
| band_high | ff | at least 3 | GHz | 6.851 | 3.851 | 6.8109 | 3.8109 | -0.04013 | schematic |  |
| band_overlap | tt | at least 20 | % | 48.927 | 28.927 | 50.151 | 30.151 | +1.2238 | schematic |  |
| band_overlap | ss | at least 20 | % | 47.138 | 27.138 | 48.178 | 28.178 | +1.0402 | schematic |  |
| band_overlap | ff | at least 20 | % | 44.651 | 24.651 | 45.934 | 25.934 | +1.2832 | schematic |  |
| tdc_dnl | tt | at most 0.3 | LSB | 0.91639 | -0.61639 | 0.98484 | -0.68484 | +0.068449 | schematic |  |
| tdc_dnl | ss | at most 0.3 | LSB | 0.91761 | -0.61761 | 0.94598 | -0.64598 | +0.028372 | schematic |  |
| tdc_dnl | ff | at most 0.3 | LSB | 0.84919 | -0.54919 | 0.95116 | -0.65116 | +0.10197 | schematic |  |
| duty | tt | at most 3 | % | 1.7588 | 1.2412 | 1.7159 | 1.2841 | -0.04296 | schematic |  |
| duty | ss | at most 3 | % | 2.0558 | 0.9442 | 2.1274 | 0.8726 | +0.0716 | schematic |  |
| duty | ff | at most 3 | % | 2.0518 | 0.94815 | 2.0194 | 0.98061 | -0.03246 | schematic |  |
| duty_stretch | tt | at most 1.5 | % | 1.7588 | -0.25884 | 1.7159 | -0.21588 | -0.04296 | schematic | stretch row |
| duty_stretch | ss | at most 1.5 | % | 2.0558 | -0.5558 | 2.1274 | -0.6274 | +0.0716 | schematic | stretch row |
| duty_stretch | ff | at most 1.5 | % | 2.0518 | -0.55185 | 2.0194 | -0.51939 | -0.03246 | schematic | stretch row |
| power | tt | at most 30 | mW | 8.7652 | 21.235 | 8.7637 | 21.236 | -0.00158 | schematic |  |
| lock_typical | tt | at least 1 |  | 1 | 0 | 1 | 0 | +0 | schematic |  |
| lock | tt | at least 1 |  | 1 | 0 | 1 | 0 | +0 | schematic |  |
| lock | ss | at least 1 |  | 1 | 0 | 1 | 0 | +0 | schematic |  |
| lock | ff | at least 1 |  | 1 | 0 | 1 | 0 | +0 | schematic |  |
| static_phase_error | tt | at most 20 | ps | not measured |  | not measured |  | | not stated | no figure at wire_scale 1: signoff keeps no value of a row that gave none at ss, no figure at wire_scale 2: signoff keeps no value of a row that gave none at ss |
| static_phase_error | ss | at most 20 | ps | not measured |  | not measured |  | | not stated | no figure at wire_scale 1: no line 'phase_error_ps = number' was printed, no figure at wire_scale 2: no line 'phase_error_ps = number' was printed |
| static_phase_error | ff | at most 20 | ps | not measured |  | not measured |  | | not stated | no figure at wire_scale 1: signoff keeps no value of a row that gave none at ss, no figure at wire_scale 2: signoff keeps no value of a row that gave none at ss |
| model_agreement | tt | at most 20 | % | 10.915 | 9.0846 | 7.9593 | 12.041 | -2.9561 | schematic |  |
| model_agreement | ss | at most 20 | % | 16.789 | 3.2113 | 13.039 | 6.9607 | -3.7494 | schematic |  |
| model_agreement | ff | at most 20 | % | 4.6946 | 15.305 | 7.7409 | 12.259 | +3.0463 | schematic |  |
| bandwidth_low | tt | at least 3 | MHz | 4.0384 | 1.0384 | 4.0435 | 1.0435 | +0.00514 | model, from block runs on the schematic |  |
| bandwidth_low | ss | at least 3 | MHz | 3.9188 | 0.91879 | 3.8361 | 0.8361 | -0.08269 | model, from block runs on the schematic |  |
| bandwidth_low | ff | at least 3 | MHz | 3.1165 | 0.11653 | 3.6552 | 0.65518 | +0.53865 | model, from block runs on the schematic |  |
| bandwidth_high | tt | at most 5 | MHz | 4.1218 | 0.87817 | 4.1312 | 0.86875 | +0.00942 | model, from block runs on the schematic |  |
| bandwidth_high | ss | at most 5 | MHz | 4.2066 | 0.79339 | 4.1212 | 0.87876 | -0.08537 | model, from block runs on the schematic |  |
| bandwidth_high | ff | at most 5 | MHz | 4.114 | 0.88602 | 4.171 | 0.82897 | +0.05705 | model, from block runs on the schematic |  |
| peaking | tt | at most 2 | dB | 0.61295 | 1.387 | 0.53279 | 1.4672 | -0.080159 | model, from block runs on the schematic |  |
| peaking | ss | at most 2 | dB | 0.53908 | 1.4609 | 0.51223 | 1.4878 | -0.026851 | model, from block runs on the schematic |  |
| peaking | ff | at most 2 | dB | 0.51075 | 1.4892 | 0.51782 | 1.4822 | +0.007069 | model, from block runs on the schematic |  |
| relock_frequency | tt | at most 0.1 | % | 0.01571 | 0.08429 | 0.013337 | 0.086663 | -0.0023728 | model, from block runs on the schematic |  |
| relock_frequency | ss | at most 0.1 | % | 0.016006 | 0.083994 | 0.017449 | 0.082551 | +0.0014432 | model, from block runs on the schematic |  |
| relock_frequency | ff | at most 0.1 | % | 0.016498 | 0.083502 | 0.015716 | 0.084284 | -0.0007823 | model, from block runs on the schematic |  |
| relock_phase | tt | at most 30 | ps | 3.6819 | 26.318 | 9.1948 | 20.805 | +5.5129 | model, from block runs on the schematic |  |
| relock_phase | ss | at most 30 | ps | 2.4781 | 27.522 | 10.441 | 19.559 | +7.9626 | model, from block runs on the schematic |  |
| relock_phase | ff | at most 30 | ps | 3.1742 | 26.826 | 9.8123 | 20.188 | +6.6381 | model, from block runs on the schematic |  |
| cold_start | tt | at least 1 |  | 1 | 0 | 1 | 0 | +0 | model, from block runs on the schematic |  |
| cold_start | ss | at least 1 |  | 1 | 0 | 1 | 0 | +0 | model, from block runs on the schematic |  |
| cold_start | ff | at least 1 |  | 1 | 0 | 1 | 0 | +0 | model, from block runs on the schematic |  |
| jitter | tt | at most 5 | ps | 2.9654 | 2.0346 | 3.0375 | 1.9625 | +0.07214 | model, from block runs on the schematic |  |
| jitter | ss | at most 5 | ps | 4.6945 | 0.30551 | 4.8336 | 0.1664 | +0.13911 | model, from block runs on the schematic |  |
| jitter | ff | at most 5 | ps | 2.4472 | 2.5528 | 2.4788 | 2.5212 | +0.03157 | model, from block runs on the schematic |  |
| jitter_stretch | tt | at most 4 | ps | 2.9654 | 1.0346 | 3.0375 | 0.96249 | +0.07214 | model, from block runs on the schematic | stretch row |
| jitter_stretch | ss | at most 4 | ps | 4.6945 | -0.69449 | 4.8336 | -0.8336 | +0.13911 | model, from block runs on the schematic | stretch row |
| jitter_stretch | ff | at most 4 | ps | 2.4472 | 1.5528 | 2.4788 | 1.5212 | +0.03157 | model, from block runs on the schematic | stretch row |
| logic_bench | tt | at most 0 |  | 2 | -2 | 2 | -2 | +0 | model, typed-in nominal figures | the bench does not see wire_scale |
| logic_reset | tt | at most 0 |  | 0 | 0 | 0 | 0 | +0 | RTL | the bench does not see wire_scale |
<!-- end of generated part wire-loads -->

### Corner crossings

The dco, tdc and duty benches ran once at six crossings of the specification's ranges, outside CI
(`make crossings`, schematic, doc/crossings.md). The bands reach 3.0 GHz with margin at every crossing
and overlap by at least 31.3% wherever measured. At ss and -40 °C bands 29 to 31 leave their mode and
the duty error reaches 3.82%, and the TDC DNL misses at every crossing, as at the corners. phase_counter
and ref_retime are judged in the loop bench alone.

## Supply sensitivity

The ring, the bias mirror and the weight DACs run from the IP's own supply. The vbp filter capacitor
goes to vdd, so vbp moves with a fast supply step and the loads' source-gate voltage holds across it.

The model bench reads 4998 ppm/mV at ss (CI run of 7002b45) and 3185 ppm/mV at tt (signoff sim at
3351b44) from two ring runs at vdd ± 5 mV (schematic). Those runs hold the ring's code drives at the
nominal supply while vdd moves, which overstates the IP's sensitivity, and the analog top's own figure,
with its logic drivers on vdd, is not measured.

Supply noise reaches the ring as frequency modulation, and the loop removes it below its bandwidth.
With K_s/f_0 the relative sensitivity and S_v the supply noise density, the output's time jitter is

    sigma_t^2 = (K_s / f_0)^2 * integral of |1 - H(f)|^2 S_v(f) / (2 pi f)^2 df, from 100 kHz to 100 MHz

with H the design loop (a = 0.072, r = a^2/8, two cycles of latency, the transfer of the model's
analysis). For white supply noise over 100 kHz to 100 MHz the integral of |1 - H|^2/(2 pi f)^2 is
1.67e-8 s^2 Hz, 6.6% of that of the open ring (hand calculation).

## Power by block

The power bench runs the analog top at 3.0 GHz with the samplers, counter and retiming running on the
reference and clk_out, static codes in place of the logic and 7 proportional loads at x1. Each group takes its
supply from vdd through its own 0 V ammeter, so the groups add up to the supply current that the power
row reads. The logic drivers group also holds the logic's 16 input pins and the reference driver.

<!-- generated part power -->
Power bench at tt, 3.003 GHz (band 23, I = 41), run of 591c485 (`signoff run signoff/caiven.toml`), schematic, generated by tools/datasheet.py.

| Group | Blocks | mW | Share |
|---|---|---|---|
| ring, bias and weight DACs | dco_ring, bias_mirror, both weight_dac | 8.689 | 99.12% |
| samplers, counter and retiming | tdc_sampler, phase_counter, ref_retime, align_path | 0.01819 | 0.21% |
| output buffer | out_buffer into the 20 fF tile clock root | 0.05798 | 0.66% |
| logic drivers | 41 logic_driver, 16 logic_input pins and the reference driver | 0.0005589 | 0.01% |
| total (power_mw) | | 8.765 | 100% |
<!-- end of generated part power -->

The ring group's 8.69 mW is almost all ring. Each of the 16 stages and gates draws a static current
through its current-source load while its pull-down is on, and the ring was scaled to three times its
first fins for the jitter row at ss. The bias mirror and the two weight strings take about 300 uA
(0.2 mW, hand operating point of the first ring's bias, doc/bias_dac.md). The codes are static in this
bench, so the drivers show only their leakage, and a running loop adds the switching of the
proportional loads once a reference cycle.

## Device count

tools/device_count.py counts the kit transistors of the analog top by expanding spice/ from
caiven_analog down to the devices. Dummies (input loads and buffer dummies, with source and drain tied)
are kit transistors and are counted. Ideal resistors and capacitors are not. Count of the netlists at
a0eb587:

| Group | Blocks | Transistors | Of them dummies |
|---|---|---|---|
| ring | dco_ring, bias_mirror, 2 weight_dac | 547 | 18 |
| samplers, counter and retiming | tdc_sampler, ref_retime, phase_counter, align_path | 365 | 0 |
| output buffer | out_buffer | 17 | 9 |
| logic drivers | 41 logic_driver | 82 | 0 |
| caiven_analog | | 1,011 | 27 |

| Block | Instances | Transistors each |
|---|---|---|
| dco_ring | 1 | 387 (nine nor_stage of 5, seven nor_interp of 3, banks, switches, hold and dummies) |
| weight_dac | 2 | 78 |
| bias_mirror | 1 | 4 |
| tdc_sampler | 1 | 171 (nine sample_flop of 19) |
| phase_counter | 1 | 132 |
| ref_retime | 1 | 30 |
| align_path | 1 | 32 (one sample_flop and its matched delay) |
| out_buffer | 1 | 17 |
| logic_driver | 41 | 2 |

By model the top holds 547 nmos_lvt and 464 pmos_lvt (tools/device_count.py at the lvt buffer), and the
loop bench's deck adds the 16 logic input pins (2 each) and the reference driver (2). The logic is placed
and routed as 16,487 cells of the stock ASAP7 library, fillers left out (flow bench, signoff sim at
e3ebbb6, doc/flow.md).

## Plots

Tuning curves f(I) of every band at tt (dco bench, tt, 88cf0b6, first ring, schematic; not redrawn on
the scaled ring):

![Tuning curves at tt](tuning_tt.png)

Lock transient of the whole loop on transistors at tt for 48 cycles (`make loop` at 189bcd8, first ring,
schematic, 1,045 devices), locked from 9 steps off:

![Lock transient at tt](lock_tt.png)

Phase noise at 3.0 GHz by source at ss (model bench at acbacd1, estimate of the model fed by schematic
block runs, 4.53 ps):

![Phase noise by source at ss](phase_noise_ss.png)

The logic's routed layout, from the stock ASAP7 OpenROAD flow (flow bench, signoff sim at e3ebbb6,
routed layout, doc/flow.md):

![Layout of the logic](flow_layout.png)

## Known limits

Every open item of signoff/pending, in one line each.

| Item | Limit |
|---|---|
| `caiven:spec:tdc_dnl` | TDC DNL of 0.85 to 0.92 step against 0.3 at every corner; needs a sampler whose decision instant holds over common mode and corners |
| `caiven:spec:logic_bench` | the logic bench fails the level changes 6 to 12 and 12 to 6, which read 3.9 and 3.1 steps on the first compared cycle against 1 |
| `caiven:spec:static_phase_error` | at ss the transistor run still creeps within a TDC step over the loop bench's 3 ps drift bound, so it gives no static phase error there |
| `caiven:spec:flow_*` | the routed logic misses 250 MHz by 4.26 ns at the slow corner and 1.21 ns at fast, so the datapath needs restructuring |
| `jitter_stretch` | the jitter estimate of 4.69 ps at ss misses the 4 ps stretch row |
| `sequencer_cycle_frequency` | one dithered cycle after a cold start at FCW 6 reads 0.114% against 0.1% in the sequencer test |
| `model_code_delays` | the model's clock, switch and code delays are typed-in estimates, not block runs |
| `junction_areas` | no device carries junction areas, about 3.4 fF a ring node by hand estimate |
| `integral_lsb` | the integral LSB at 3.0 GHz is 4.10 MHz at ss against about 3 MHz |
| `proportional_unit` | one proportional unit moves the ring by 0.84 to 3.37 MHz against about 1.0 MHz |
| `dco_monotonic_codes` | the dco bench checks monotonic tuning at a few codes, not all 128 |
| `corner_crossings` | phase_counter and ref_retime have no short bench at the crossings |
| `duty_cold_crossing` | the duty error reaches 3.82% at ss and -40 °C against 3% |
| `band_overlap_slow_cold` | at ss and -40 °C bands 29 to 31 leave the interpolating mode, so their overlap has no figure |
| `tdc_dnl_crossings` | the TDC DNL misses 0.3 step at every crossing, as at the corners |
| `supply_sensitivity` | the model bench's 4998 ppm/mV at ss holds the ring's code drives at the nominal supply, which overstates the sensitivity, and the analog top's own figure is not measured |
| `datasheet` | the specification table of this datasheet is not generated from a signoff run yet |
| `fault_layout` | the layout fault is not built yet |
| `model_bench_sources` | the model bench runs bands away from the settled ones on sources held at the blocks' levels |
| `proportional_range` | ranges x3 and x9 give 1.6 to 1.8 and 2.5 to 3.2 times the unit against 3 and 9 |
| `model_ring_step` | the dco and model benches run the ring at 8 ps steps, which reads band 30 at ss 0.49% low |
| `model_figure_spread` | relock and bandwidth at ss move with a scaling of the band points by 0.13% |
| `bench_run_times` | the model, duty and power benches run over their CPU budgets |
| `flow_run_time` | the flow bench takes 2,683 CPU s against the 20 CPU minutes of the logic benches |
| `ci_time` | CI took 64.4 minutes on eight cores and 270.6 CPU minutes against 60 minutes |

Further limits of the design as it stands:

- Fractional FCW is not supported.
- Nothing is drawn, so wire loads are estimates and every figure is pre-layout.
