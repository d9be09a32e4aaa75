# Fine phase term on the proportional loads

The fine phase term gave the filter ±8 sixteenths of a step inside the fine window, in place of P, and the
filter passed it to both paths. At g_P = 1 that is a proportional value of 4 eighths, half a load. The
3-fraction-bit sigma-delta turns half a load into one load switched every other cycle, a 125 MHz pattern
of about 0.3 step (6 ps) at 3.0 GHz. The logic note said the value rounds to zero, which holds only for
g_P under 1/8. The sequencer test's ring, whose g_P lies between 0.66 and 1.5, moved the dithered
proportional code on 2,132 of 3,927 edges with the window open (rotate 0, the logic of 95c11c3 with the
test of f8d6518).

The proportional path now has its own input, which is zero inside the fine window, and the fine term goes
to the integral path alone. The same test now sees no proportional code on any edge with the window
open, at both rotations.

On the model bench's real units the kick was small, because g_P is far below 1 where the unit is 4 to
10 times the plan's 1 MHz. On the committed ss parameter file the wander at FCW 12 is the same with and
without the change (4.82 ps rms about 17.09 ps, `caiven_model wander fcw=12 cycles=8000`, logic of 95c11c3
and f8d6518), so the slow cycle at ss is not this kick. At FCW 6 it fell from 2.59 to 2.08 ps rms.
