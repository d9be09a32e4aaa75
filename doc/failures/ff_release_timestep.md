# dco bench at ff: runs that stopped at the release

With the transmission-gate bank, ring runs at ff with a 4 to 5 ps step limit stopped with "Timestep too small" about 6 ps into the 10 ps release edge of ring_en (bands 1, 3, 4 and 31 among others), while tt and ss ran at 8 ps. Two changes made them pass at 4 ps:

- each bank capacitor is held at ground while its bit is off, so no bank node floats, and
- ring_en is released with a 50 ps edge at ff, which only delays the first edge of the ring. The same edge at tt stopped band 0 at 8 ps steps, so tt and ss keep the 10 ps edge.

An operating point found by source stepping alone (gminsteps=0), which took a fifth of the iterations of gmin stepping, also stopped the first time step at ff, so the bench keeps ngspice's default.
