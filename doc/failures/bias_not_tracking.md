# Load bias that did not follow the pull-down

The first bias_mirror set the ring's load current from an 11 kohm resistor and vdd. At ss that current fell by about a third against tt while the weight devices at vtop did not, so the interpolating branch outran the load and switched the fast stages on its own. Bands 22 to 31 left their interpolating mode (band 31 ran from 4.17 to 7.58 GHz over I) and no band in its mode reached 3.0 GHz (dco bench, ss, standalone at 53a33e7, schematic).

The load is now mirrored from a replica of the main pull-down (input at vdd, weight at vtop), so the load current is a fixed share of the pull-down at every corner. From the operating point at vdd/2, the interpolating branch at vtop carries 0.51 to 0.52 of the load current and the main branch at vfloor 2.14 to 2.15 times it at tt, ss and ff.
