# Model figures that moved with 1e-7 changes of the band points

The model bench printed one reading of each loop figure, and the reading moved far more than its inputs did. With every band point of the ss parameter file shifted at random by up to 1e-7 (tools/model_spread.py, seed 1), bandwidth_mhz at FCW 12 read 3.74 to 4.24 MHz and peaking_db 1.08 to 1.35 dB over 10 files, and relock_phase_error_ps from FCW 6 to 12 read 14.8 to 35.6 ps over 20 files (block runs of the model bench at ss, signoff sim at 40b0ea5, model at 40b0ea5). One of 20 files stopped the bandwidth run with "no lock after a tone".

## Cause

The model has no noise, so the TDC's whole steps and the alignment flop's fine term make the locked loop a limit cycle, and a run reads the limit cycle it happens to fall into. Which one is decided by the offset that phase alignment stores, and a 1e-7 change of the ring is enough to move the alignment search to another code.

- Bandwidth. The trims were the same in every file (g_I 33/64, g_P 7/64, range x1), but the stored offset code differed (units of T_ref/4608, 21.3 to a TDC step at FCW 12). Over the first 10 files it was 16, 20, 23 or 24 in eight, and the bandwidth read 4.11 to 4.25 MHz, and 32, half a step, in two, which read 3.69 and 3.73 MHz (one start each, ramped tones). On the parameter file of an earlier ss run, without the vbp settling, codes 20 and 23 left P at ±1/16 step in 99% of the 1000 cycles before the tones, where the fine term steers the loop, while code 32 made P toggle between -1/2 and +1/2 and the fine term only repeated the TDC. The gain curves fell in those two groups, 0.7 dB apart from 1.5 to 4.5 MHz. The tone cannot be made deep enough to hide the steps, because the loss window is 6 steps and a depth of 4.5 steps already lost lock at the 6.25 MHz tone. A reference jitter of 0.15 step rms did not remove the spread (3.68 to 4.25 MHz), and 0.3 step lost lock (both on that earlier file).
- Relock. The switch's own transient, up to about 105 ps on the ninth cycle, is pulled in within about 25 cycles. The window at 0.5 us then reads the FCW 12 level's settled phase, which at ss rises by about 0.3 ps a cycle and drops back by 12 to 15 ps every 20 to 30 cycles, about a mean that the stored offset sets. Over 20 files the level's phase over the 16 cycles before the loop left it read 10 to 33 ps (`relock-parts`, level_phase_ps).
- The stop. Each tone was cut off at once after its window, which stepped the reference phase by up to the tone's depth. At 37 and 39 MHz, with P already one or two steps out, the step took P to about 6 steps, and P then ran away by about 18 steps a cycle until lock was lost. A real reference has no such step. Whether the logic should survive it was not studied.

## Fix

The measurements now sample the limit cycles instead of reading one (commit c69f645).

- Each tone's depth rises over 200 cycles before its settling ends and falls over 200 cycles of the rest, so the reference phase never steps.
- The bandwidth averages the complex gain of every tone over 16 cold starts, with clk_out placed 18 s/16 TDC steps after fref_s at the ring's start (s = 0 to 15), and takes the -3 dB point and peaking of that average.
- The relock is made from the same 16 start phases, and in each from 4 instants of the sawtooth (2000, 2037, 2074 and 2111 cycles after the return to the first level). The figures are the worst of the 64 switches, and `relock` also prints the mean of |phase| as relock_phase_mean_ps.

Over 10 shifted files (seed 1, the first unshifted) the figures read as follows, one start or switch / the new reading, with the block runs of the model bench at 40b0ea5 and the model of 40b0ea5 and c69f645.

| Figure, range over 10 files | tt | ss |
|---|---|---|
| bandwidth_mhz, FCW 12 | 3.60 to 4.25 / 4.14 to 4.19 | 3.74 to 4.24 / 4.06 to 4.18 |
| bandwidth_mhz, FCW 6 | 4.13 to 4.14 / 4.12 to 4.13 | 3.84 to 3.92 / 3.88 to 3.89 |
| peaking_db, FCW 12 | 0.21 to 0.75 / 0.23 to 0.26 | 1.08 to 1.35 / 1.02 to 1.12 |
| peaking_db, FCW 6 | 0.45 to 0.56 / 0.51 to 0.56 | 0.39 to 0.53 / 0.42 to 0.46 |
| relock_phase_error_ps, 6 to 12 | 12.6 to 16.0 / 16.1 to 19.1 | 14.8 to 24.8 / 28.0 to 36.0 |
| relock_phase_error_ps, 12 to 6 | 12.7 to 15.5 / 16.2 to 16.7 | 16.4 to 18.3 / 18.3 to 18.7 |
| relock_phase_mean_ps, 6 to 12 | 14.3 to 15.2 | 21.5 to 24.3 |

The new bandwidth and relock runs take about 12 s and 7 s of CPU each, against 0.8 s and 0.3 s. The worst still spreads by 8 ps, because a file whose starts never reach the worst stored offset reads lower. At ss it is over 30 ps in most files, so the miss that one switch hid is the design's (fine_phase_wander in signoff/pending).

## Still open

Over five copies of each corner's parameter file shifted by up to 1e-7 (tools/model_spread.py, signoff sim model at 11a15ac) the relock from FCW 6 to 12 reads 17.8 to 18.3, 27.6 to 28.4 and 12.2 to 12.8 ps at tt, ss and ff, and bandwidth and peaking at FCW 12 spread by at most 0.06 MHz and 0.03 dB. Scaling every band point of the committed ss file by 0.9987 still moves the relock from 28.0 to 17.5 ps and the bandwidth at FCW 12 from 4.18 to 4.71 MHz (model at fe8cb43), against real-block differences of 0.02% to 0.13%. Peaking at FCW 12 moves with the depth of the tones below 1 MHz: 0.26, 1.04 and 0.13 dB at 74 ps against 0.41, 0.53 and 0.34 dB at 148 ps (doc/failures/bandwidth_low_tone_gain.md). The cold starts at tt that ended in cal_fail on three shifted files were the count's unwrap, and they lock since 85cea47 (doc/failures/band_search_start_phase_tt.md).
