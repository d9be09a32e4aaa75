# Bank capacitors that dropped out above vdd - Vth

With an NMOS alone between the ring node and each bank capacitor, the capacitor could only charge to about vdd - Vth, so it left the node for the top of every swing. How much of the swing it saw moved with the corner and with the low level, and the low level moves with the integral code. At ss the fine range over the cap words ran from 4.8% (word 8) to 29% (word 48), against 3.7% to 6.2% at ff, with the same stage (sizing runs of the ring with the new bias, schematic). Bit 7 behind a switch with twice the RC of the other bits made f(word) jump around word 128, and at ff the least band overlap, 0.58%, fell exactly where the band table left bit 7.

Each bank capacitor now sits behind a transmission gate, which passes the whole swing. The fine range then stayed between 3.4% and 5.3% over the words and corners in the same runs, and 1/f became close to linear in the word. The PMOS gates take the inverted bits from eight static inverters inside dco_ring, and every bit from 2 up has the same RC, so the binary steps stay even at every corner.
