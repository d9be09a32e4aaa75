# Loop run stopped with a time step too small

The first transistor loop deck failed its operating point at full supply, and with `uic` it stopped with "Timestep too small ... cause unrecorded" at a reference edge when the longest step was 4 or 6 ps. With adc_bridge delays of 10 ps in place of 1 ps it still stopped at the same edge.

The loop deck now ramps the supply from 0 V in 0.5 ns, starts with `uic` and allows at most 3 ps a step. A 24 ns run at 3 ps took 6.0 minutes of CPU against 8.0 minutes at 2 ps (tt, schematic).
