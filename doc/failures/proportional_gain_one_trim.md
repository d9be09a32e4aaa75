# Bandwidth at FCW 12 with one trim for both paths

The first model bench at tt gave 10.6 MHz at FCW 12 and 5.6 MHz at FCW 6, against at most 5 MHz (model bench, tt, signoff sim at commit 261d8e1, model). The ring's proportional unit measures 3.46 MHz a load at 3.04 GHz, where the plan assumed about 1 MHz. The core in place then had a single gain g for both paths, taken as K_nominal/K from the integral path (0.58 at FCW 12), and its range code was a digital multiplier of 1, 3 or 9. The proportional gain therefore came out at 0.58 x 3.46 = 2.0 times its design value at FCW 12, and no range code could bring it lower.

The fix is the calibration's own proportional trim g_P = U_nominal/U, stored per level beside g_I, with the range input of the ring for the unit size.
