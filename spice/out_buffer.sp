.subckt out_buffer n0 n1 n7 n8 out vdd vss

* FIRST INVERTER ON N0
* The ring nodes swing from about 0.11 V to vdd, so their mid-swing (0.399 V at tt, 0.377 V at ss, 0.421 V
* at ff) follows vdd across corners. The 2:9 lvt pair trips at 0.394, 0.396 and 0.402 V, which splits its
* 19 mV miss evenly between ss (high) and ff (low). Its trip falls 37 mV from 125 to -40 C at ss while the
* mid-swing stays put, so the slow cold crossing runs about 1% high.
Nfirst b1 n0 vss vss nmos_lvt l=20n nfin=2 $ 2 and 9 fins set the trip and keep the node load at 11 fins
Npfirst b1 n0 vdd vdd pmos_lvt l=20n nfin=9

* DUMMY INPUTS
* n1, n7 and n8 carry the same input pair as n0 and the ring's dummies on n2 to n6.
Ndummy_n1 dummy1 n1 vss vss nmos_lvt l=20n nfin=2 $ same pair as the first inverter
Npdummy_n1 dummy1 n1 vdd vdd pmos_lvt l=20n nfin=9
Ndummy_load1 vss dummy1 vss vss nmos_lvt l=20n nfin=12 $ about the gate of the second inverter, as in the ring
Ndummy_n7 dummy7 n7 vss vss nmos_lvt l=20n nfin=2
Npdummy_n7 dummy7 n7 vdd vdd pmos_lvt l=20n nfin=9
Ndummy_load7 vss dummy7 vss vss nmos_lvt l=20n nfin=12
Ndummy_n8 dummy8 n8 vss vss nmos_lvt l=20n nfin=2
Npdummy_n8 dummy8 n8 vdd vdd pmos_lvt l=20n nfin=9
Ndummy_load8 vss dummy8 vss vss nmos_lvt l=20n nfin=12

* INVERTER CHAIN
* The first inverter's 2-fin pull-down makes the b1 fall slow, and a weak pull-down here would stretch the
* high phase again. 3:8 centres the duty between ss and ff on the ring's records.
Nsecond b2 b1 vss vss nmos_lvt l=20n nfin=3
Npsecond b2 b1 vdd vdd pmos_lvt l=20n nfin=8
Nthird b3 b2 vss vss nmos_lvt l=20n nfin=18 $ fanout three
Npthird b3 b2 vdd vdd pmos_lvt l=20n nfin=18
Nlast out b3 vss vss nmos_lvt l=20n nfin=54 $ about 22 fF of clock root
Nplast out b3 vdd vdd pmos_lvt l=20n nfin=54

* WIRE LOAD
Cwb1 b1 vss {wire_cap}
Cwb2 b2 vss {wire_cap}
Cwb3 b3 vss {wire_cap}
Cwdummy1 dummy1 vss {wire_cap}
Cwdummy7 dummy7 vss {wire_cap}
Cwdummy8 dummy8 vss {wire_cap}
.ends
