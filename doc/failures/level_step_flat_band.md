# Level run calibrating in a flat band

With the filter fix in (b7ee738), the model bench at ss on the scaled ring passed its bandwidth and
start-phase runs and then stopped in `caiven_model levels`: no lock again after the ring step at a
change. The case slows the ring by 8.5% in all (the drift of 0.5% and the step of 8%) and requests
level 0 (FCW 6), which must calibrate again.

On the slowed ring FCW 6 needs about 1.64 GHz at mid code, nearest to band 21 (1.68 GHz at ss). The
bench ran band 21 at mid code alone, and the model holds such a band flat, so the integral step count
of the calibration read no change and the sequencer gave up on every retry. With band 21's ends added
by hand to the run's parameter file (band 22's shape), the case locked again after 24.1 us through
calibration.

Fix: the bench runs the ends of the band nearest FCW 6 on a ring slowed by the levels command's drift
and step (LEVEL_RING_STEP, benches/bench_model.py), as it does for the bands of FCW 7 to 11. The rerun
at 0cc8abf locked again after 19.0 us through calibration. Whether the first ring's bench at ss met
the same case was not checked.

The model bench at tt (35239be) then stopped at level 3 of the same run: FCW 9 ended in cal_fail from
every start phase. Its target of 2.25 GHz lies between band 17 (2.206 GHz at mid code, which the bench
ran at its ends) and band 18 (2.307 GHz, mid code alone). The bench picks the band nearest at mid code
from runs with the bypass closed, but the model applies the vbp settling (-0.33% at tt) to every band,
which makes band 18 the nearer for band search. With band 18's ends added by hand FCW 9 locked, and it
also locked with band 18's mid point moved to 2.35 GHz. The bench now runs both bands around each
level's target and around the slowed target of the ring step (3351b44).

## The same case on the tt file of the first ring

Band search after the step picked band 12, the band nearest 1.5 GHz at mid code once the ring is 8.5% slower. The bench of that run ran band 12 at I = 64 alone, and the model holds such a band flat over its codes. The integral count at I = 80 then read 27230 steps and the count at I = 48 read 27231, so the sequencer saw no gain and gave up through the band's tuning check, as it must for a ring without fine range. No ring behaves like this, and band 13 (1.468 to 1.629 GHz after the step) reaches the target. The same holds for steps of -6% (band 12) and +8% (band 9). Steps of -2%, -4% and +4% stay within band 11 and relock without calibration.

The logic is not at fault. In the Verilator sequencer test, with a behavioural ring whose bands all tune, the same step at the same change times out, searches again and locks on band 12.

## Fix

- The model bench passes the drift and step to the model (RING_DRIFT and RING_STEP), and runs both bands around the slowed target at the ends of their codes, as above.
- The ring step case no longer throws. It prints `level_lost_band`, `level_lost_band_tuned`, `level_lost_locked` and `level_lost_cal_fail`, and the lock time and frequency error only when it locked. The bench emits them and goes on.
- The model test keeps the step onto a band cut to mid code (nominal figures, band 12 as at tt). That it ends in `cal_fail` on the flat band is checked, and its relock is a listed miss.

## Results

| Run (model, 16 starts) | Gain count band | Tuned | Locked again | cal_fail | Lock time | Frequency error |
|---|---|---|---|---|---|---|
| tt bench file, rotate 3 | 12 | 0 | 0 | 1 | | |
| tt bench file with band 12 given ends, rotate 3 | 12 | 1 | 1 | 0 | 21.62 us | +0.0071% |
| committed ss file, rotate 12 | 21 | 1 | 1 | 0 | 21.76 us | +0.0034% |

The second row is a check of the cause and not a bench figure. It gives band 12 ends at 0.9356 and 1.0371 of its mid-code frequency, the mean of the ends of bands 11 and 13 in the same file. All rows are from `caiven_model levels` at 7143e23 (parameter files from schematic block runs).

With the case reported, the tt run gives every other figure. Its relock reads 0.0148% and 134.0 ps. The phase comes from one start phase (start 4), where every change into level 7 (FCW 12) reads +132.6 to +134.0 ps at 0.5 us. In that start level 7 stored a phase offset of 0, against 209 to 215 (units of T_ref / 4608) for levels 6 and 7 in every other start. This was a separate fault of phase alignment, which stopped on the falling edge of clk_out, and with it fixed the run reads -4.1 ps (doc/failures/alignment_falling_edge.md).

## The settled band's neighbour at ss

With the static out_buffer the ring at ss runs about 1% slower, and FCW 12 settles in band 29 (2.922 GHz
at mid code) with band 30 (3.081 GHz) measured at mid code alone. The model applies the vbp settling to
every band, which makes band 30 the nearer one for band search, and every cold start at FCW 12 ended in
cal_fail (`signoff sim model --corner ss` at a59433a, schematic block runs; the same with the logic of
8524501). Given ends in band 29's shape by hand, band 30 locked from start phases 0 and 9. The bench now
runs both bands around every level's target at the ends of their codes, FCW 6 and 12 included.
