# Proportional unit read from a ring still speeding up

At ss the transistor loop corrected the 5-step reference step about 1.4 times faster than the model
from the same start. In the CI run of ece42a6 the deck corrected 56.6 ps in ten samples and the model
39.6 ps, and model_agreement read 75.3% (loop bench, schematic). The weight DAC's steps at the preset
read 8.29 MHz from code 51 to 52 and 5.04 MHz from 52 to 53, against a trimmed K of 4.6 MHz, so a local
integral gain of about 1.8 times the trim was suspected.

## Cause

The local K was not the cause. The model's tuning curve carries the measured codes around the preset,
so the model's integral path saw the same 8.29 and 5.04 MHz steps and the same g_I trim as the deck.

The proportional unit was. The band run took it from 7 loads measured 1 to 5 ns after the ring's
release and 9 loads measured 5.5 to 9.5 ns after it. Over that time the ring still sped up by about
0.1% (doc/failures/loop_start_placement.md), which took about 1.5 MHz off each unit. The bench read
2.41 MHz at ss, while the model bench's block runs read 3.37 MHz near 3.0 GHz. The model, fed the low
unit, ran its proportional path at about 0.7 times the deck's, and the deck's logic got a g_P trim 1.4
times too high. At 7002b45 the proportional kick of P = -1.94 steps at the seed moved the deck's clk_out
4.7 ps in one cycle and the model's 2.1 ps (signoff sim loop at ss, schematic). The model with its unit
scaled by 1.4 corrects 54.2 ps of the step in ten samples in place of 39.6 ps, from a start in lock
(caiven_model on the ss parameter file of that run).

The same speed-up made the DAC's steps look uneven, because codes 51, 52 and 53 were measured 1 to 5,
6.5 to 10.5 and 12 to 16 ns after the release.

## Fix

The first setting of both open-loop runs is now measured from 9 ns after the release. At 873b519 the
band run reads a unit of 1.51, 3.45 and 0.86 MHz at tt, ss and ff (against 2.41 MHz at ss before), and
the codes around the ss preset step by 4.36 and 4.51 MHz against a K of 4.65 MHz (loop bench, signoff
sim, schematic). The g_P trim at ss fell from 27 to 19 sixty-fourths.
model_agreement at ss then read 17.2% at 873b519 and 7.8% at 5dba4d2, from a start nearer the lock
point, with 7.1% at tt and 11.1% at ff.
