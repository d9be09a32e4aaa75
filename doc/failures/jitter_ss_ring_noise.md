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

Not fixed yet. The fix needs more charging current at the slow corner at 3.0 GHz: more load and
pull-down fins with more bank capacitance (ring power from about 3 mW towards 6 to 9 mW), or a bias
that raises the load current at ss. Either change moves the band plan, the TDC steps and the duty, so
the dco, tdc and model benches run again afterwards. The smaller proportional unit takes the next share.
