# Ring step onto a band held flat

The last case of the model's level-switching run steps the ring by -8.5% (a drift of -0.5% and a step of -8%) at the request for level 0 (FCW 6). The stored codes of band 11 can no longer reach 1.5 GHz, so the level times out of lock after 2048 cycles and is calibrated again. On the tt parameter file of a model bench run, with the EDGE_ROTATE 3 core that the bench builds at tt, it never locked again. The tile ended in `cal_fail`, and the exception that the run threw stopped the model bench, so no model row got a figure at tt.

## Cause

Band search after the step picked band 12, the band nearest 1.5 GHz at mid code once the ring is 8.5% slower. The model bench runs the settled bands of FCW 6 and 12 over their codes and the band nearest each other level at the ends of its codes. Band 12 is neither, so it was run at I = 64 alone, and the model holds such a band flat over its codes. The integral count at I = 80 then read 27230 steps and the count at I = 48 read 27231, so the sequencer saw no gain and gave up through the band's tuning check, as it must for a ring without fine range. No ring behaves like this, and band 13 (1.468 to 1.629 GHz after the step) reaches the target. The same holds for steps of -6% (band 12) and +8% (band 9). Steps of -2%, -4% and +4% stay within band 11 and relock without calibration.

The logic is not at fault. In the Verilator sequencer test, with a behavioural ring whose bands all tune, the same step at the same change times out, searches again and locks on band 12.

## Fix

- The model bench also runs the band nearest FCW 6 / (1 + drift + step) at the ends of its codes, and passes the drift and step to the model, so the case runs on a tuned band at every corner. This was not run here, since it needs ngspice.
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
