.subckt nor_interp in out vbp vdd vss
Nload out vbp vdd vdd pmos_lvt l=40n nfin=72 $ half the main load: it drives one 42-fin gate
Nin out in vss vss nmos_lvt l=40n nfin=72 $ equal to the load, as in the main stage
Noff out vss vss vss nmos_lvt l=40n nfin=72 $ second input tied off, keeps the NOR output capacitance
.ends
