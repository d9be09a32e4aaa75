# Bias kick at a coarse carry of the segmented DAC

In the first segmented weight DAC the even switches of each coarse tree took their gate straight from the logic driver and the odd switches from one local inverter. At a carry (wint 63 to 64, wmain 64 to 63) vfloor rose by 45 mV and vtop fell by 31 mV, and both outputs took about 2.5 ns to come within a quarter LSB (dac bench step run, tt, schematic). The level run read boundary steps of -0.44 LSB at the end of the reference cycle, from settling that was not complete.

The coarse switches are wide (256 to 512 fins) because they carry the fine string current. Their gate charge cancels only when the edge that turns one switch of a pair on and the edge that turns its partner off arrive together, and the two polarities had different drivers and delays. We first skewed the local inverters so that each pair breaks before it makes, with a strong pull-up and then with a strong pull-down. Both made the kick worse (44 and 47 mV), which shows that the kick is coupled gate charge and not a short through a pair.

We now drive both polarities of each coarse bit from matched 24-fin inverters (code_b from the input, code_t from code_b). The kick fell to about 19 mV and decays within 0.5 ns, and carries settle in 1.2 to 2.2 ns over the three corners.
