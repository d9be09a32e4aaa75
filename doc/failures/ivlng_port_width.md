# d_cosim with Icarus and ports wider than 32 bits

The first cosim wrapper had one 57-bit output vector. Under ngspice with ivlng the simulation hung at time 0 whenever one of the bits 25 to 31 was high, and with a 64-bit vector no output reached SPICE at all. Small probes showed the same on any output port wider than 32 bits, while a 32-bit port and two ports of 32 and 25 bits worked, in declaration order and most significant bit first.

The wrapper now has two 32-bit output ports (`outputs_high`, `outputs_low`) with the spare bits tied low. tests/rtl/cosim_smoke.cir checks the port order, the inversion and the release edge through d_cosim on every `make rtl-test`.

The same probes showed that d_cosim delays every output by 1 ns unless the model sets `delay`, and that the wrapper needs `timescale 1ps/1ps`, since with the Icarus default of 1 s the outputs did not follow the inputs.
