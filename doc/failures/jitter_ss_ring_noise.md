# Random jitter over the limit at ss

The model bench's estimate at ss is 7.22 ps with the ring's flicker bound and 6.80 ps without it,
against the specification's 5 ps and the 4 ps stretch row. tt gives 3.91 ps (3.61 ps without the ring's
flicker). Both come from `signoff sim signoff/caiven.toml model` at 5206a4a, the model fed by the
schematic block runs of the corner (doc/jitter.md).

The ring's thermal noise alone gives 5.65 ps at ss against 2.92 ps at tt. Its main nodes' ISF is twice
as large: 1986 s/C rms and 4990 s/C at the peak, against 917 and 2519 s/C at tt. The peak of the ISF
is about the inverse of the net current that charges a node through its crossing, so at ss the 3.0 GHz
setting (band 30, bank word 49) switches its nodes with about 0.2 mA where tt (band 23, word 72) has
about 0.4 mA. The noise current into a node is about the same at both corners (0.8 times tt, weighted
by the ISF), so the jitter follows the ISF. The ss ring reaches 3.0 GHz by carrying less bank
capacitance, not by carrying more current.

The next shares at ss are the proportional dither (3.17 ps, from a unit of 9.00 MHz where the plan
asks about 1 MHz), the ring's flicker bound (2.43 ps), the integral dither (1.30 ps from an LSB of
3.67 MHz), the TDC (1.17 ps) and vw_int (1.03 ps). Without the proportional dither the estimate would
still be 6.5 ps, so a smaller unit alone can not close it.

Tried: the ring scaled by three at the same frequency, with every stage, interpolating gate, input
dummy, bank gate, bank capacitor, bank complement and hold device three times as large, and the
proportional loads and wire caps unchanged (doc/ring.md). Power at 3.0 GHz at tt went from 3.13 to
8.75 mW (power bench at 0cc8abf). The larger gate leakage on vbp then needed a third of the filter
resistor (doc/failures/bias_leakage_drop_scaled_ring.md).

Result: the model bench at ss (0cc8abf, model fed by schematic block runs) gives 4.74 ps with the
ring's flicker bound and 4.46 ps without it. The ring's thermal share fell from 5.65 to 3.69 ps and the
proportional dither from 3.17 to 1.18 ps, with a unit of 3.35 MHz. This meets the 5 ps row at ss but
still misses the 4 ps stretch row by 0.74 ps. At tt the scaled ring gives 2.64 ps (model bench at 3351b44), and ff was not run.

The remaining shares at ss are the ring's thermal noise (3.69 ps), its flicker bound (1.59 ps), the
integral dither (1.43 ps), the TDC (1.17 ps), the proportional dither (1.18 ps) and vw_int (1.08 ps).
Without the ring's thermal share they add to about 2.9 ps, so the stretch row needs both a quieter ring
and smaller integral and proportional steps.
