# Peaking read at the lowest tones

At ss the model bench read a peaking of 1.10 dB at FCW 12, from tones at 250 and 500 kHz (+0.53 and +1.10 dB), where the linear loop with the same gains has no peak at all and peaks at 0.79 dB near 1.5 to 2 MHz. The figure moved by 0.5 dB with band points scaled by 0.9987, a change of the inputs far below anything that moves a linear loop's response.

## Cause

The noiseless loop runs a slow cycle of its own in lock (5.4 ps rms at ss, FCW 12, signoff/pending fine_phase_wander), about 7% of a tone 4 TDC steps deep. Below 1 MHz the loop follows the tone, so the output phase at the tone is close to the input, and a part of the slow cycle that falls into the tone's bin would read directly as gain.

Longer windows did not remove it. With every window holding at least four tone periods (4000 cycles at 250 kHz, 2000 at 500 and 750 kHz) the committed ss parameter file still read +0.47 and +1.10 dB. A deeper tone lowered it at ss but raised the same points at tt and ff (see below), so the low-tone points depend on the tone's own depth and the loop's response there is not linear. The cause is not found.

## Fix

Every window holds at least four periods, and tones below 1 MHz are at least 148 ps deep, which is 8 TDC steps at FCW 12 and the usual 4 at FCW 6. P stays within a step or two at those tones, so the deeper tone does not reach the loss window. On the committed ss file the points at 250 and 500 kHz read +0.46 and +0.57 dB and the peaking 0.57 dB at FCW 12, with the bandwidth unchanged at 4.18 MHz (model at 857e711). A depth of 16 steps gave 0.60 dB, so what remains does not shrink with the tone any further. A depth of 8 steps over every tone lost lock after a high tone, as 4.5 steps did before (model_figure_spread.md).

The depth is set in time because 8 steps at FCW 6 (296 ps) raised the gain there instead. On the parameter file of the model bench at ss (signoff sim at 857e711) the FCW 6 point at 750 kHz read +0.81 dB and the peaking 0.81 dB, against +0.35 and 0.43 dB at 4 steps.

With every band point of that file scaled by 0.9987 the peaking now reads 0.51 dB against 0.55 dB before the fix, but the bandwidth still moves from 4.18 to 4.71 MHz on that scaling, with or without the fix (model at 857e711 and at its parent). That move does not come from the low tones, and its cause is not found yet.

On the model bench's parameter files at commit 11a15ac the peaking at FCW 12 reads 0.26, 1.04 and 0.13 dB at tt, ss and ff with 74 ps below 1 MHz, and 0.41, 0.53 and 0.34 dB with 148 ps. The bench takes 148 ps, where the figure spreads least over shifted files, and the model note gives both.
