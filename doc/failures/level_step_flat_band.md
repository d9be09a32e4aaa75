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
