# Fine phase term on the proportional loads

The fine phase term gave the filter ±8 sixteenths of a step inside the fine window, in place of P, and the
filter passed it to both paths. At g_P = 1 that is a proportional value of 4 eighths, half a load. The
3-fraction-bit sigma-delta turns it into one load switched every other cycle, a 125 MHz pattern of about
0.3 step (6 ps) at 3.0 GHz. At smaller g_P the value is ±1 eighth, and since the quantiser floors, -1
eighth on an empty residue still gives a whole load at once. The logic note said the value rounds to
zero. The sequencer test's ring moved the dithered proportional code on 2,132 of 3,927 edges with the
window open (rotate 0, the logic of 95c11c3 with the test of f8d6518).

We first gave the proportional path zero inside the window and the fine term to the integral word alone
(f8d6518). That leaves a bang-bang detector with integral action only, which runs a slow limit cycle. On
the loop bench's tt parameter file (model core at EDGE_ROTATE 3) the wander at FCW 12 rose from 1.48 to
8.16 ps rms and the relock from FCW 6 to 12 from 5.0 to 15.8 ps (`caiven_model wander fcw=12 cycles=8000`
and `relock`).

The fine term now also adds a/r times its integral step to the input of the integral sigma-delta for
that one cycle, without keeping it in the word. This is the proportional action of the bang-bang
detector, taken through the weight DAC, whose sigma-delta has 12 fraction bits and spreads it as single
LSB moves. The proportional loads stay untouched in the window, and the sequencer test sees no
proportional code on any edge with the window open, at both rotations.

| Model figure | before | integral word alone | with the kick |
|---|---|---|---|
| wander at FCW 12, tt file, rms (ps) | 1.48 | 8.16 | 1.35 |
| largest step from cycle to cycle, tt, FCW 12 (ps) | 7.83 | 7.10 | 1.69 |
| wander at FCW 6, tt file, rms (ps) | 2.39 | 2.22 | 2.69 |
| relock 6 to 12 / 12 to 6, tt file, worst (ps) | 5.0 / 3.6 | 15.8 / 6.2 | 3.0 / 4.1 |
| wander at FCW 12, committed ss file, rms (ps) | 4.82 | 4.82 | 1.58 |
| wander at FCW 6, committed ss file, rms (ps) | 2.59 | 2.08 | 3.30 |

The tt file is the loop bench's own (`signoff sim loop --corner tt` at f8d6518, schematic block runs), with
each logic on a core at EDGE_ROTATE 3, and the ss rows use the default core at EDGE_ROTATE 12. The logic is
that of 95c11c3, f8d6518 and 7397c04.
