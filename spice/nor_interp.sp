.subckt nor_interp in out vbp vdd vss
Nload out vbp vdd vdd pmos_lvt l=40n nfin=24 $ half the main load: it drives one 14-fin gate
Nin out in vss vss nmos_lvt l=40n nfin=24 $ equal to the load, as in the main stage
Noff out vss vss vss nmos_lvt l=40n nfin=24 $ second input tied off, keeps the NOR output capacitance
.ends
