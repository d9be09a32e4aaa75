.subckt caiven_analog a y vdd vss
xdrive_a a b vdd vss inverter
xring b c vdd vss pair
Xbuffer c y vdd vss pair
cwire c vss 1f
.ends
