# Band run measured on half a reference cycle

With the step limit at 2.5 ps both runs of the loop bench reached their end at ff, but the transistor
run stood 2.62 steps off in lock, outside the 2-step window (loop bench, ff, signoff sim at 285d7df,
schematic). clk_out moved 3.8 ps a cycle later against fref_s from the first cycle after the release,
before the seed, so the ring ran about 0.08% slower than the band run's fit at the preset code.

The period of every ring cycle shows why. The ring runs slower while fref_s is high than while it is
low, by 0.46% at tt (2.9905 against 3.0043 GHz, signoff run of 6018bb2) and 0.37% at ff, with the
step at each fref_s edge. The samplers cause it: their tails conduct while fref_s is high, so each
ring node then carries the gate capacitance of two inverted input pairs. A run of the tt band deck of
644b9b1 with the tdc_sampler's clock tied low, everything else unchanged, showed no step: the ring ran
at a flat 2.9834 GHz at I = 64, against 2.9771 GHz as the mean over a reference cycle with the clock
running. The band run measured each setting over 2 ns, half a reference cycle, and the windows
fell on different halves: the unloaded setting at I = 64 and the one at I = 104 straddled an edge,
the loaded setting lay three quarters in the slow half, and I = 24 lay wholly in it. The parabola and
the unit were therefore bent, while the loop sees the mean over each reference cycle.

Fixed by measuring every setting over one whole reference cycle (4 ns). The modulation itself stays in
the product: it is a periodic phase wobble of a few picoseconds at 250 MHz, which the jitter estimate
must count.
