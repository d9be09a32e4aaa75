# Bias kick at a code change

With every switch at 24 fins and 200 fF on vtop and vfloor, a change of the top bit (code 63 to 64 on one DAC and 64 to 63 on the other) lifted vfloor by 19 mV. The kick comes from the gate charge of the switches that turn on and off, most of it from the 128 tap switches. vw_int then took 2.6 ns to come within half an LSB at tt, against under 1 ns expected from its own path.

We tapered the tree from 6 fins at the taps to 64 fins at the output, since the output load is seen through every level alike and the tap level holds most of the gate area. We raised the decoupling to 500 fF. The kick fell to about 5 mV and both outputs settle in 1.2 ns at tt (dac bench, step deck).
