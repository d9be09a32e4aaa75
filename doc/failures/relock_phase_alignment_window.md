# Relock phase at ss set by a short alignment window

The relock at ss from FCW 6 to 12 read 33.8 ps on the worst of its 64 switches against the limit of 30 ps, with a mean of 22.7 ps (model on the committed ss parameter file, block runs of the model bench at 40b0ea5, model at ada104f). tt and ff read 18.2 and 13.2 ps.

## Cause

Half a microsecond after the switch the loop is back in lock, and the window reads the level's settled phase. At ss the fine phase term holds clk_out near the alignment flop's decision instant (17.1 ps after fref) in a slow sawtooth that repeats every 20 to 30 reference cycles. How far that sawtooth strays depends on the offset that phase alignment stored for the level. In the worst starts the offset was half a TDC step, so P toggled between -1/2 and +1/2 and only one of the two readings was inside the fine window.

Phase alignment counted the ones of `align` over 32 cycles after 64 cycles of settling. That window is about one period of the sawtooth, so the count, and with it the stored offset, followed where the window fell in the cycle rather than where the lock point was.

## Attempts

All on the committed ss parameter file, worst and mean of the 64 switches from FCW 6 to 12 (12 to 6 stayed between 18.2 and 18.8 ps).

| Change | Worst (ps) | Mean (ps) |
|---|---|---|
| none | 33.8 | 22.7 |
| integral word held while the fine term acts, so it acts through the proportional path only | 35.2 | 26.0 |
| fine term on from the load of stored codes instead of from the lock flag | 32.0 | 22.5 |
| integral path takes one fine decision in four | 34.2 | 25.0 |
| fine window widened to 3 TDC steps | 62.0 | 29.6 |
| ALIGN_SETTLE 128 and ALIGN_WINDOW 63 | 28.0 | 21.1 |

Without the lock flag, the fine term ran while the integral word was still held through the gear, so the proportional path alone pulled the phase past the decision instant, and the integral then moved the wrong way. The switch trace also showed the stored integral word about 0.06 LSB below the one the level settles to, because vbp still settles after the bias wait. The phase therefore drifts by about 0.4 ps a cycle until the fine term's slow integral steps catch up. Writing the integral word back into the level register while the level runs in lock removed that drift (mean 17.4 ps), but the worst switch still read 32.3 ps, from the starts whose offset was half a step. That write-back is not part of the design.

## Fix

Phase alignment now settles for 128 cycles and counts over 63 (commit 0de3e3b). The relock at ss from FCW 6 to 12 reads 28.0 ps worst and 21.1 ps mean, and 27.5 to 28.7 ps over 10 files with the band points shifted at random by 1e-7 (tools/model_spread.py, seed 1), against 28.0 to 36.0 ps before. tt and ff read 18.7 and 12.7 ps on the parameter files of `signoff sim model` at ada104f. Cold starts take longer, by 95 cycles for each alignment step.

In the Verilator sequencer test, with its behavioural ring, the one reference cycle read at 0.5 us moved with the new offsets. FCW 11 to 12 now reads 0.0366% and passes. FCW 6 to 12 reads 0.1645% and the cold start at FCW 6 with range x9 (rotate 0) 0.1084%, against 0.1%, and both stand as listed misses beside FCW 12 to 6 (signoff/pending sequencer_cycle_frequency).
