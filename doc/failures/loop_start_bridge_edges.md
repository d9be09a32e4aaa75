# Loop run at ff stopped while the supply ramped

The first loop run at ff stopped at 15 ps with "Timestep too small ... cause unrecorded" (loop bench,
ff, schematic, standalone run with the slimmer weight DAC). The band runs of the same analog top, with
the codes from PWL sources, started without trouble. At t = 0 the cosim outputs settle and every
dac_bridge ramps its code in 10 ps onto the logic drivers while the supply is still near 0 V. Holding
the supply ramp back by 0.1 ns, or starting at full supply, stopped the run at the same point.

The bridges now ramp in 20 ps. With 20 ps or 30 ps ramps the same deck ran through the first
nanosecond at ff. Each code still reaches its block through the 32-fin logic driver, which gives the
block its 8 to 15 ps edge, so the block inputs are unchanged.
