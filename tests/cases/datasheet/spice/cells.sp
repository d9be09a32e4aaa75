.subckt inverter in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
.ends

.subckt pair in out vdd vss
xfirst in mid vdd vss inverter
xsecond mid out vdd vss inverter
Ndummy vss out vss vss nmos_rvt l=20n
+ nfin=4
.ends
