.subckt logic_driver in out vdd vss
Npull_down out in vss vss nmos_lvt l=20n nfin=32 $ 20-80% edges of 8 to 10 ps into 20 fF at tt, 11 to 15 ps at ss
Npull_up out in vdd vdd pmos_lvt l=20n nfin=32
.ends
