# Top bands leave the interpolating mode at the slow cold crossing

At ss with 0.665 V and -40 °C the dco bench finds bands 29, 30 and 31 with f(127)/f(0) of 1.44, 1.40 and 1.45, against 1.4 above which the bench takes the ring to have left the interpolating mode (dco bench, signoff sim at ad1ea6e, schematic). Those bands are left out of the coverage, and the overlap row gets no figure. The other pairs overlap by at least 78.0%, and the in-mode bands still span 0.535 to 4.155 GHz with 3.0 GHz in band 26 at I = 44.

## Cause

The fine range grows towards the fast bands as the ring gets cold at the slow process. It reads 21.6% in band 25, 23.8% in band 26, 27.6% in band 27 and 31.3% in band 28, against 9 to 13% at the three corners. With less bank load the interpolating input, which leads the main input by about two stage delays, pulls the stage further before the main input arrives, the effect that doc/failures/interpolation_mode_jump.md describes at full strength.

## Fix

None yet. The bands above 3.0 GHz are not needed at this crossing, but the row judges every band. A weaker interpolating branch at the top bands, or a band table that limits the interpolating weight where the bank is light, would need the ring and every bench run again.
