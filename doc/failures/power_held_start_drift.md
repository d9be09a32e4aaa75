# Power run from the held state saw a ring still speeding up

The first short power run started from the loop deck's held state (the 30 ns run with the ring held and
the supply ramped), released the ring 0.5 ns later and measured one reference cycle from 1.5 ns after the
release. At band 23, I = 73, clk_out ran at 2.932 GHz, 2.25% low (power bench, tt, standalone, working
state of the bench after 9bae629, schematic). The period of every cycle showed the ring starting at
2.52 GHz and speeding up with a time constant of about 1 ns, still 2% slow 4 ns after the release.

The same deck started from its own operating point (the ring held, the bypass closed, `rshunt=1e10` so
that the nodes behind open switches have a DC path) ran at 3.027 and 3.041 GHz in the two halves of the
reference cycle from its first cycle on, and its supply power stayed within 0.1% of 3.13 mW from 1 ns
after the release (hand run of that deck, 9 ns, 119 CPU s). The held state leaves vbp 1.7 mV above its
operating point at tt (0.2104 against 0.2087 V), because the vbp filter settles with about 0.1 us even
with the bypass closed. At -19.4 GHz/V that alone is 1.1% of frequency, about what separates the old
power bench's 2.999 GHz at the loop bench's settled code (73) from the 3.034 GHz of the operating point
at that code.

Fix: the power run starts from the operating point of the held ring and measures from 1 ns after the
release. The held state stays as it is in the loop deck, whose runs release the ring 9 ns later and whose
figures this note does not cover.
