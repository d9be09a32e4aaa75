.subckt logic_input in vdd vss route=1
Nfirst out in vss vss nmos_lvt l=20n nfin=3 $ the kit's INVx1, first gate of the logic behind each input
Npfirst out in vdd vdd pmos_lvt l=20n nfin=3
Cwin in vss {wire_cap*route} $ route from the analog top to the logic; route={wire_scale} on the TDC outputs
Cwout out vss {wire_cap}
.ends
