# Proportional unit read across a drifting bias

The band run first took the proportional unit from 7 and 14 loads at the middle code, in the two
settings after the ring's release, and gave 4.87 MHz at tt and 9.66 MHz at ss. Taken from 7 and 9 loads
the same way it gave 6.62 and 12.19 MHz (loop bench, standalone, working state just before 538d3a6).
The model bench's block runs give 9.54 MHz at ss for one load at range x1 (standalone, after the
benchtime merge). The bias is still recovering from the start of the run in those settings, so the
frequency drifts by a few MHz between the two, and over two loads that drift counts 3.5 times as much
as over seven.

The loaded setting now stands between two unloaded ones at the same code, and the unit is the loaded
frequency against their mean, over the two loads next to the seventh that the loop moves near lock.
