# Ring ripple on vw_int

The first step run of the segmented DAC with the real ring as its load could not read a settling time at all. vw_int carried 5.3 LSB of ripple at the ring frequency, and the error never stayed within a quarter LSB (dac bench step run, tt, schematic). vw_int holds only the 144 fins of the interpolating weight devices, about 15 fF, and the drains of those devices swing with every stage edge. The old tree DAC, with a 5 kohm output, had never been run with the ring running.

We added 150 fF of decoupling on the DAC output, which leaves 0.7 to 1.0 LSB of ripple on vw_int and 0.3 LSB on vw_main. The bench now judges the settling on the mean over one ring period, since the ripple repeats every cycle and the ring follows the cycle mean. The decoupling costs vw_main about 0.4 ns of settling.
