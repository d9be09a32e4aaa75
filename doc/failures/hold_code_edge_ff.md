# Code edges under the held ring at ff

The hold run of the dco bench changes codes under the held ring through their logic drivers. At ff a 20 ps ramp at a driver input stopped the run with "Timestep too small" 6 ps into the edge (range 1 to 0 with all loads on, band 0, I = 0), at 200 and 400 ps step limits and with Gear alike. Ramps of 50 and 100 ps stopped 15 and 30 ps into the first edge (range 0 to 1 with the loads off). Newton did not recover at any step down to 5e-22 s, so a step that spans too much of an edge seems to throw the first iteration off, as at the release of the band runs (doc/failures/ff_release_timestep.md). tt and ss ran through with the single ramp.

Each code edge is now written as five ramps of 4 ps. Every ramp end is a breakpoint, so no step spans more than 4 ps of an edge while the run still takes 400 ps steps where nothing moves. All three corners run through with it, at about 30 time points an edge. Ten ramps of 2 ps also ran at ff, for 1.5 times the CPU.
