.subckt out_buffer in out vdd vss

* INVERTER CHAIN
Nfirst b1 in vss vss nmos_lvt l=20n nfin=2 $ same as the node dummies in the ring
Npfirst b1 in vdd vdd pmos_lvt l=20n nfin=2
Nsecond b2 b1 vss vss nmos_lvt l=20n nfin=6 $ fanout three
Npsecond b2 b1 vdd vdd pmos_lvt l=20n nfin=6
Nthird b3 b2 vss vss nmos_lvt l=20n nfin=18 $ fanout three
Npthird b3 b2 vdd vdd pmos_lvt l=20n nfin=18
Nlast out b3 vss vss nmos_lvt l=20n nfin=54 $ about 22 fF of clock root
Nplast out b3 vdd vdd pmos_lvt l=20n nfin=54

* WIRE LOAD
Cwb1 b1 vss {wire_cap}
Cwb2 b2 vss {wire_cap}
Cwb3 b3 vss {wire_cap}
.ends
