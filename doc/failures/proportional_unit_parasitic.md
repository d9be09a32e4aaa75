# Proportional unit set by its switch's parasitics

The product's proportional unit is an NMOS switch in series with a 0.19 fF capacitor, which drops out above about 0.6 V on the node (the bank's dropout of doc/failures/bank_nmos_dropout.md). On the scaled ring one unit at range x1 moves the ring by 1.43, 3.37 and 0.84 MHz near 3.0 GHz at tt, ss and ff, against a design target of about 1.0 MHz. Ranges x3 and x9 give 1.79 and 3.16 times the x1 unit at tt, 1.60 and 2.50 at ss, and 1.75 and 3.20 at ff, against 3 and 9 (the model bench's block runs in the CI run of ece42a6, schematic).

## Attempt

A complementary MOS varactor unit of 3 fins a type was built and run: 1.31 MHz at tt in the ring, with a 289 aF mean step in its probe and ratios of 3.000 and 9.00 in the probe and 2.85 and 8.20 in the ring at tt (schematic, fbea82c and fc4ec4f). It is not in the product. It adds 23 to 40% to a ring run's CPU and moves the tt preset from I = 57 to 93, so every preset, the loop and model benches and the wire-load study would have to be rerun with it.

## Fix

None in the product yet. The varactor unit is the planned fix, taken once the run time allows the reruns.
