# Proportional unit read across a drifting bias

The band run first took the proportional unit from 7 and 14 loads at the middle code, in the two
settings after the ring's release, and gave 4.87 MHz at tt and 9.66 MHz at ss. Taken from 7 and 9 loads
the same way it gave 6.62 and 12.19 MHz (loop bench, standalone, working state just before 538d3a6).
The model bench's block runs give 9.54 MHz at ss for one load at range x1 (standalone, after the
benchtime merge). The ring's frequency still drifts in the first few nanoseconds after the release:
its period fell from 336.7 to 335.5 ps over the first setting and stood at 335.2 ps five nanoseconds
later, at the same codes (band run, tt). Over two loads that drift counts 3.5 times as much as over
seven.

The unit is taken from 7 and 9 loads, the loads that the loop moves near lock, and is not mended. A
loaded setting between two unloaded ones, with the first setting measured later after the release,
was tried once at tt: it moved the fitted code by 0.6 LSB and the transistor run then stood 3 steps off
in lock (standalone, after the benchtime merge), so the band run's settings must be measured where the
transistor run's ring stands, which is open.
