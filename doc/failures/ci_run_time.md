# CI over its wall and CPU time

In a fresh clone of ece42a6, .ci/run took 64.4 minutes on eight cores and 270.6 CPU minutes, 0.8 for the set-up and build and 269.8 for the unit suites and signoff, as .ci/run and make test print them. Other benches ran on the same machine for part of that time, which adds 10 to 30% to a bench's CPU. In a fresh clone of 7e4d01c, alone, it took 51.3 minutes and 222 CPU minutes. Two cores would need at least 135 minutes for 270 CPU minutes, against CI's 120.

| Bench | tt | ss | ff | Budget |
|---|---|---|---|---|
| loop | 2,575 | 2,370 | 3,027 | 1,800 |
| model | 840 | 890 | 1,143 | 900 |
| dco | 630 | 860 | 740 | 1,200 |
| tdc | 492 | 490 | 487 | 600 |
| duty | 356 | 347 | 364 | 240 |
| power | 264 | | | 120 |

CPU seconds in the CI run of ece42a6. Alone on the machine the loop bench at 6cde7b5 took 1,939, 1,795 and 2,289 s.

## Attempts

1. The power bench's own search, one ngspice run at a time in the dco and tdc benches, the dco bench's predicted window lengths and the unit suites beside signoff: 228 to 197 CPU minutes (9bae629 to 3a16a5f).
2. A 2.44 ns hold with the uic start (1788595): the band run failed.
3. A 2.44 ns hold from an operating point (95c11c3): 13% fewer iterations in the band run, but the loop failed at tt and ss.

Both holds are described in doc/failures/loop_short_hold.md.

## Cause

The loop bench's transistor run takes about 11 ms of CPU a Newton iteration on 1,025 devices at 3.5 iterations a time point, and its step limit is held by the time-step failures of doc/failures/loop_ff_timestep.md.

## CI run of 591c485

The clean-clone run of 591c485 took 70.3 minutes on eight cores, 0.6 CPU minutes for the set-up and build and 229.3 for the unit suites and signoff. The loop bench took 1,512, 1,418 and 1,782 CPU s at tt, ss and ff, the model bench 432, 459 and 551 s, the duty bench 185, 188 and 158 s and the power bench 140 s. The flow bench ran until its own 3,000 s stop (doc/failures/flow_run_time.md), and the three faults took 769 s after the benches.
