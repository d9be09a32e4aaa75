# Level codes never written back

A level's codes were stored once, at the end of its calibration. Each later visit loaded the
calibration-time integral word and held it through the 32 updates of the acquisition gear, whatever the
ring had done since. In the sequencer test, with the ring slowed by 0.5% over 12 us while level 0 (FCW 12)
ran, the running word moved 3.93 LSB, and the return to level 0 after a visit to level 1 still loaded the
old word. At 0.5 us the frequency was 0.43% off and |P| read 5.06 steps (rotate 0, the logic of 95c11c3
with the test of f8d6518).

When the sequencer takes a request in RUN with the level in lock, it now stores the level's codes as
they run, with the integral word and phase offset, before it loads the next level. The store goes
through write_level, which still names the old level on the edge after the request is taken. A level left
out of lock, for example during the gear of a change, keeps what it had. A request for the level that is
running is only acknowledged, because the load would read the codes from before that store. The same
case now loads the written-back word and reads -0.025% and |P| of 0.94 steps at 0.5 us (7397c04).

The write-back helps only the level that ran during the drift. A level at the same FCW that was not
visited since still loads a word 0.5% off (doc/failures/level_drift_stale.md).
