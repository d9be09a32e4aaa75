# Capacitor bank switches too small for the low bits

With switch fins of 1, 1, 1, 2, 4, 8, 16 and 32 for bits 0 to 7, word 21 ran at 7.8 GHz at tt instead of about 6 GHz. Bit 4 behind a 4-fin switch had an RC of about 14 ps, longer than a stage delay in the fast bands, so the capacitor was only partly seen.

Bits 2 to 6 now have switch fins of half the capacitor's weight (2 to 32), so every bit up to 6 has about the same RC. Bit 7 stays at 32 fins because only the slowest bands use it, and its off-state drain capacitance loads every band. The band table is taken from the measured frequency of each word, so the remaining RC only bends f(word) and does not need to be exact.
